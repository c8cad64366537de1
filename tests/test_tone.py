import numpy
import pytest

from kelvane import rawfile, tone
from spice import CASES, deck, failed, figures, post, simulate

F0 = 2.44e9
T0 = 1e-9
STEPS = 36
CYCLES = 8
SETTLE = 2
POWERS = -45.0 + numpy.arange(STEPS)
AMPLITUDES = numpy.sqrt(8 * 50 * 1e-3 * 10 ** (POWERS / 10))


def dbm(amplitude2):
    return 10 * numpy.log10(amplitude2 / (8 * 50) / 1e-3)


def cubic(a1, iip3_dbm, sign=-1):
    # y = a1 x + a3 x^3 with A_iip3^2 = 4/3 |a1/a3|
    a3 = sign * 4 / 3 * abs(a1) / (8 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    return lambda x: a1 * x + numpy.sign(a1) * a3 * x ** 3


def ladder(amplifier, points_per_cycle=40, first=0, steps=STEPS):
    # the stepped EMF on a jittered, uneven time grid as a transient gives it
    stop = T0 + steps * CYCLES / F0
    count = int(stop * F0 * points_per_cycle)
    time = numpy.linspace(0, stop, count)
    jitter = 0.3 * (time[1] - time[0]) * numpy.sin(0.7 * numpy.arange(count))
    time[1:-1] += jitter[1:-1]
    step = numpy.clip(numpy.floor((time - T0) * F0 / CYCLES), 0, steps - 1).astype(int)
    emf = AMPLITUDES[first + step] * numpy.sin(2 * numpy.pi * F0 * time + 0.4)
    return time, emf, amplifier(emf)


def fit(amplifier, **options):
    time, emf, port2 = ladder(amplifier, **options)
    return tone.fit_waveform(time, emf, port2, F0, T0, options.get("steps", STEPS),
                             CYCLES, SETTLE)


def test_cubic():
    result = fit(cubic(2.0, -5))
    assert result["iip3_dbm"] == pytest.approx(-5, abs=0.05)
    assert result["iip3_sign"] == -1
    # |1 - A^2/A_iip3^2| = -1 dB at A^2/A_iip3^2 = 1 - 10^(-1/20)
    assert result["p1db_dbm"] == pytest.approx(-5 + 10 * numpy.log10(1 - 10 ** -0.05),
                                               abs=0.1)
    assert result["a1_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)
    assert result["iip3_steps"] == 13


def test_intercept_follows_a3_and_gain_follows_a1():
    base = fit(cubic(2.0, -5))
    double_gain = fit(cubic(4.0, -5))
    assert double_gain["a1_db"] - base["a1_db"] == pytest.approx(6.0206, abs=0.01)
    assert double_gain["iip3_dbm"] == pytest.approx(base["iip3_dbm"], abs=0.01)
    # twice a3 at the same a1 halves A_iip3^2
    double_a3 = fit(cubic(2.0, -5 - 10 * numpy.log10(2)))
    assert base["iip3_dbm"] - double_a3["iip3_dbm"] == pytest.approx(3.0103, abs=0.05)


def test_inverting_amplifier_reads_the_same():
    result = fit(cubic(-2.0, -5))
    assert result["iip3_dbm"] == pytest.approx(-5, abs=0.05)
    assert result["iip3_sign"] == -1
    assert result["a1_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)


def test_cubic_with_hard_clip_above_compression():
    amplifier = cubic(2.0, -5)
    result = fit(lambda x: numpy.clip(amplifier(x), -0.2, 0.2))
    assert result["iip3_dbm"] == pytest.approx(-5, abs=0.3)
    assert result["iip3_sign"] == -1


def test_expansive_cubic_then_clip():
    amplifier = cubic(2.0, -5, sign=+1)
    result = fit(lambda x: numpy.clip(amplifier(x), -0.29, 0.29))
    assert result["iip3_dbm"] == pytest.approx(-5, abs=0.3)
    assert result["iip3_sign"] == 1
    assert result["p1db_dbm"] > -12


@pytest.mark.parametrize("swing", [0.1, 0.2])
def test_tanh(swing):
    # v tanh(x/v) = x - x^3/(3 v^2) + ..., so A_iip3 = 2 v
    result = fit(lambda x: 2.0 * swing * numpy.tanh(x / swing))
    assert result["iip3_dbm"] == pytest.approx(dbm(4 * swing ** 2), abs=0.3)
    assert result["iip3_sign"] == -1


def test_quadrature_a3_counts():
    # G = a1 [1 - (1 + j 1.73) p]: |c| A^2 = 1 at p = 1/|1 + j 1.73|, not at p = 1
    reference = -5.0
    gains = 2.0 * (1 - (1 + 1.73j) * 10 ** ((POWERS - reference) / 10))
    result = tone.fit(POWERS, gains)
    expected = reference - 10 * numpy.log10(abs(1 + 1.73j))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.3)
    assert abs(result["iip3_dbm"] - reference) > 2.5
    assert result["iip3_sign"] == -1


def test_deviation_growing_2_db_per_db_fails():
    gains = 2.0 * (1 - (10 ** ((POWERS + 8) / 10)) ** 2)
    with pytest.raises(tone.FitError, match="per dB"):
        tone.fit(POWERS, gains)


def test_ladder_that_never_compresses_fails():
    with pytest.raises(tone.FitError, match="never falls 1 dB"):
        fit(cubic(2.0, 5))


def test_intercept_alone_needs_no_compression_point():
    # a +2 dBm intercept, whose 1 dB point (-7.6 dBm) lies above a ladder ending at
    # -16 dBm: fit fails, intercept reads it
    gains = 2.0 * (1 - 0.75 * AMPLITUDES ** 2 / (8 * 50 * 1e-3 * 10 ** (2 / 10)) * 4 / 3)
    with pytest.raises(tone.FitError, match="never falls 1 dB"):
        tone.fit(POWERS[:-6], gains[:-6])
    result = tone.intercept(POWERS[:-6], gains[:-6])
    assert result["iip3_dbm"] == pytest.approx(2.0, abs=0.05)
    assert "p1db_dbm" not in result


def test_ladder_that_starts_compressed_fails():
    with pytest.raises(tone.FitError, match="within 0.01 dB"):
        fit(cubic(2.0, -5), first=20, steps=16)


def test_window_with_too_few_time_steps_fails():
    with pytest.raises(ValueError, match="time steps"):
        fit(cubic(2.0, -5), points_per_cycle=8)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate((CASES / "tone_cubic.sp").read_text(), tmp_path_factory.mktemp("tone"))


def arguments(steps=STEPS):
    return ["--f0", F0, "--t0", T0, "--steps", steps, "--cycles", CYCLES, "--settle", SETTLE]


def check_cubic(values):
    # the case decks' cubic: a1 = 2, IIP3 -5 dBm, compressive
    assert list(values) == ["iip3_dbm", "iip3_sign", "p1db_dbm", "a1_db", "iip3_steps"]
    assert values["iip3_dbm"] == pytest.approx(-5, abs=0.05)
    assert values["iip3_sign"] == -1
    assert values["p1db_dbm"] == pytest.approx(-5 + 10 * numpy.log10(1 - 10 ** -0.05),
                                               abs=0.1)
    assert values["a1_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)
    assert values["iip3_steps"] == 13


def test_post_on_cubic_bench(bench):
    check_cubic(figures(post("kelvane.tone", bench, *arguments())))


def test_post_on_expansive_bench(tmp_path):
    text = deck("tone_cubic.sp", iip3_dbm=-10).replace("- alpha*", "+ alpha*")
    # past +1 dB of expansion the amplifier clips at 0.4 V inside its 50 ohm
    text = text.replace("bamplifier inner 0 v = gain*(",
                        "bamplifier inner 0 v = min(max(gain*(")
    text = text.replace("v(port1)*v(port1)*v(port1))",
                        "v(port1)*v(port1)*v(port1)), -0.4), 0.4)")
    values = figures(post("kelvane.tone", simulate(text, tmp_path), *arguments()))
    assert values["iip3_sign"] == 1
    assert values["iip3_dbm"] == pytest.approx(-10, abs=0.1)


def test_cascade_with_a_mixer(bench):
    # a1 = 2 is 12.04 dB; with IIP3 -5 dBm and a -8.7 dBm mixer,
    # 1/(10^0.5 + 10^1.204 10^0.87) mW
    values = figures(post("kelvane.tone", bench, *arguments(), "--mixer-iip3-dbm", "-8.7"))
    assert list(values)[-1] == "cascade_iip3_dbm"
    expected = -10 * numpy.log10(10 ** (-values["iip3_dbm"] / 10)
                                 + 10 ** (values["a1_db"] / 10) * 10 ** 0.87)
    assert values["cascade_iip3_dbm"] == pytest.approx(expected, abs=1e-3)
    assert values["cascade_iip3_dbm"] == pytest.approx(-20.88, abs=0.05)
    # a perfectly linear LNA of 0 dB leaves the mixer alone
    assert tone.cascade_dbm(1000, 0, -8.7) == pytest.approx(-8.7)


def test_post_with_more_steps_than_the_transient_fails(bench):
    assert failed(post("kelvane.tone", bench, *arguments(steps=40)))


@pytest.fixture(scope="module")
def differential(tmp_path_factory):
    return simulate((CASES / "tone_differential.sp").read_text(),
                    tmp_path_factory.mktemp("tone_differential"))


def test_post_on_differential_bench(differential):
    # the intercept in dBm available from the 100 ohm differential source
    check_cubic(figures(post("kelvane.tone", differential, *arguments(), "--differential")))
    # the single-ended reading finds no v(emf) in a differential ladder
    assert failed(post("kelvane.tone", differential, *arguments()))


def test_differential_intercept_follows_its_parameter(tmp_path):
    values = figures(post("kelvane.tone", simulate(deck("tone_differential.sp", iip3_dbm=-11),
                                                   tmp_path), *arguments(), "--differential"))
    assert values["iip3_dbm"] == pytest.approx(-11, abs=0.05)


def test_fifty_ohm_or_one_side_misses_a_factor_of_two(tmp_path):
    # without the common-mode tone, so that one side alone is half the differential EMF
    plot = rawfile.find(rawfile.read(simulate(deck("tone_differential.sp", common=0), tmp_path)
                                     / "tone.raw"), "time")
    time = plot.vector("time")
    emfp, emfn = plot.vector("v(emfp)"), plot.vector("v(emfn)")
    output = plot.vector("v(port3)") - plot.vector("v(port4)")
    ladder = (F0, T0, STEPS, CYCLES, SETTLE)
    right = tone.fit_waveform(time, emfp - emfn, output, *ladder, resistance=100)
    assert right["iip3_dbm"] == pytest.approx(-5, abs=0.05)
    # the same EMF into 50 ohm: twice the available power at every step
    fifty = tone.fit_waveform(time, emfp - emfn, output, *ladder)
    assert fifty["iip3_dbm"] - right["iip3_dbm"] == pytest.approx(10 * numpy.log10(2), abs=1e-6)
    assert fifty["a1_db"] == pytest.approx(right["a1_db"], abs=1e-9)
    # one side alone in 50 ohm: half the EMF, so 6 dB on the gain and 3 dB off the intercept
    side = tone.fit_waveform(time, emfp, output, *ladder)
    assert side["a1_db"] - right["a1_db"] == pytest.approx(20 * numpy.log10(2), abs=1e-3)
    assert side["iip3_dbm"] - right["iip3_dbm"] == pytest.approx(-10 * numpy.log10(2), abs=0.01)


def test_resistance_is_an_argument_of_the_fit():
    # powers of one ladder quoted for 100 ohm instead of 50 ohm are 3 dB lower for the
    # same amplitudes, and so is the intercept
    gains = 2.0 * (1 - 10 ** ((POWERS + 5) / 10))
    at_fifty = tone.intercept(POWERS, gains)
    at_hundred = tone.intercept(POWERS - 10 * numpy.log10(2), gains, resistance=100)
    assert at_hundred["iip3_dbm"] == pytest.approx(at_fifty["iip3_dbm"] - 10 * numpy.log10(2))
    assert at_hundred["a1_db"] == pytest.approx(at_fifty["a1_db"])
