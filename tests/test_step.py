import numpy
import pytest

from kelvane import step
from spice import failed, figures, post, write_raw

F0 = 20e6
STEPS = (10e-6, 40e-6)
HOLD = 25e-6
DELAY = 14e-6
LENGTH = 1e-6
FINAL = 4e-6
BIN = 0.25e-6
TOLERANCE = 0.02
# the code steps 1 to 2 and 2 to 1 after the second step's hold
MIDDLE = (70e-6, 80e-6)
MIDDLE_HOLD = 8e-6
NAMES = ["settle_down_us", "settle_up_us", "im1_high_ma", "im1_low_ma", "itank_high_ma",
         "itank_low_ma", "gain_low_db", "gain_high_db", "step_gain_db", "dip_3to0", "dip_0to3",
         "dip_1to2", "dip_2to1", "dip_min"]
CHANGES = dict(zip(("3to0", "0to3", "1to2", "2to1"), (*STEPS, *MIDDLE)))


def grid():
    # 10 ns apart, and 64 points a cycle of f0 in each tone window
    coarse = numpy.arange(0, MIDDLE[1] + MIDDLE_HOLD + 1e-6, 10e-9)
    fine = [start + DELAY + numpy.arange(round(LENGTH * F0 * 64) + 1) / (64 * F0)
            for start in STEPS]
    return numpy.unique(numpy.round(numpy.concatenate([coarse, *fine]), 15))


def tone_on(time):
    return numpy.any([(time >= start + DELAY) & (time <= start + DELAY + LENGTH)
                      for start in STEPS], axis=0)


def lift(time, height):
    # a tone rectified in the devices lifts their current while it lasts, from 0 at the
    # window's start and back at its end, by height on average
    return height * (1 - numpy.cos(2 * numpy.pi * F0 * (time - STEPS[0]))) * tone_on(time)


def current(time, high, low, tau_down, tau_up):
    # code 3 until the first step, then each step an exponential from where it stood
    first, second = STEPS
    values = numpy.full(len(time), high)
    at_second = low + (high - low) * numpy.exp(-(second - first) / tau_down)
    down = (time >= first) & (time < second)
    values[down] = low + (high - low) * numpy.exp(-(time[down] - first) / tau_down)
    up = time >= second
    values[up] = high + (at_second - high) * numpy.exp(-(time[up] - second) / tau_up)
    return values


def notch(time, at, depth, width=40e-9):
    # a triangle down by depth with its tip on a grid point at time at, width long at its
    # foot: narrower than a bin, so only the unbinned waveform holds its depth
    return -depth * numpy.clip(1 - numpy.abs(time - at) / (width / 2), 0, None)


def bench(folder, tau=(2e-6, 2e-6, 1e-6, 1e-6), ride=1e-3, gains=(1.0, 8.0), drop=None,
          im1=(6e-3, 1.5e-3), notches=()):
    # notches: (time, depth) pairs taken out of im1
    time = grid()
    tone = numpy.sin(2 * numpy.pi * F0 * time + 0.3) * tone_on(time)
    gain = numpy.where(time < STEPS[1], gains[0], gains[1])
    emf = 10e-3 * tone
    dips = sum((notch(time, at, depth) for at, depth in notches), numpy.zeros(len(time)))
    vectors = {"time": time,
               "im1": current(time, *im1, tau[0], tau[1]) + lift(time, ride) + dips,
               "itank": current(time, 6.4e-3, 1.6e-3, tau[2], tau[3]) + lift(time, ride),
               "v(emfp)": 0.2 + emf / 2, "v(emfn)": 0.2 - emf / 2,
               "v(port3)": 0.9 + gain * emf / 2, "v(port4)": 0.9 - gain * emf / 2}
    vectors.pop(drop, None)
    write_raw(folder / "step.raw", vectors)
    return folder


def arguments(tolerance=TOLERANCE):
    return ["--f0", F0, "--steps", *STEPS, "--hold", HOLD, "--middle", *MIDDLE,
            "--middle-hold", MIDDLE_HOLD, "--tone-delay", DELAY, "--tone-length", LENGTH,
            "--final", FINAL, "--bin", BIN, "--tolerance", tolerance]


def flat_bench(folder, depths, after=50e-9):
    # M1's current does not move with the code, as in the circuit: 6 mA throughout with
    # one notch a change, after the change by after
    notches = [(CHANGES[code] + after, depth) for code, depth in depths.items()]
    return bench(folder, im1=(6e-3, 6e-3), ride=0, notches=notches)


def settles(tau, change, final, tolerance=TOLERANCE):
    # where |change| exp(-t/tau) falls to tolerance x final
    return tau * numpy.log(abs(change) / (tolerance * final))


def test_known_exponentials_both_ways(tmp_path):
    values = figures(post("kelvane.step", bench(tmp_path), *arguments()))
    assert list(values) == NAMES
    # down: im1 at 2 us from 6 to 1.5 mA is the slower; up: im1 again, to 6 mA
    down = settles(2e-6, 4.5e-3, 1.5e-3)
    up = settles(2e-6, 4.5e-3, 6e-3)
    assert down > settles(1e-6, 4.8e-3, 1.6e-3)
    assert values["settle_down_us"] == pytest.approx(down * 1e6, abs=BIN * 1e6)
    assert values["settle_up_us"] == pytest.approx(up * 1e6, abs=BIN * 1e6)
    assert values["im1_high_ma"] == pytest.approx(6, abs=1e-3)
    assert values["im1_low_ma"] == pytest.approx(1.5, abs=1e-3)
    assert values["itank_high_ma"] == pytest.approx(6.4, abs=1e-3)
    assert values["itank_low_ma"] == pytest.approx(1.6, abs=1e-3)
    # 4 |Vout/Vemf|^2 with gains of 1 and 8
    assert values["gain_low_db"] == pytest.approx(20 * numpy.log10(2), abs=0.01)
    assert values["gain_high_db"] == pytest.approx(20 * numpy.log10(16), abs=0.01)
    assert values["step_gain_db"] == pytest.approx(20 * numpy.log10(8), abs=0.01)
    # no notch: im1 falls to its final and never under it; rising from 1.5 to 6 mA it
    # starts at a quarter of its final; flat through the middle changes
    assert values["dip_3to0"] == pytest.approx(1, abs=1e-3)
    assert values["dip_0to3"] == pytest.approx(0.25, abs=1e-3)
    assert values["dip_1to2"] == pytest.approx(1, abs=1e-3)
    assert values["dip_2to1"] == pytest.approx(1, abs=1e-3)
    assert values["dip_min"] == values["dip_0to3"]


def test_known_dips(tmp_path):
    # 6 mA less 1.2, 0.6, 3.0 and 1.8 mA at the notches' tips
    depths = {"3to0": 1.2e-3, "0to3": 0.6e-3, "1to2": 3.0e-3, "2to1": 1.8e-3}
    values = figures(post("kelvane.step", flat_bench(tmp_path, depths), *arguments()))
    assert list(values) == NAMES
    for code, depth in depths.items():
        assert values[f"dip_{code}"] == pytest.approx(1 - depth / 6e-3, abs=1e-4)
    assert values["dip_min"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("depths, lowest", [
    ({"3to0": 0.6e-3, "0to3": 0.6e-3, "1to2": 1.8e-3, "2to1": 3.0e-3}, "2to1"),
    ({"3to0": 0.6e-3, "0to3": 0.6e-3, "1to2": 3.0e-3, "2to1": 1.8e-3}, "1to2"),
    ({"3to0": 2.4e-3, "0to3": 1.2e-3, "1to2": 0.6e-3, "2to1": 0.6e-3}, "3to0"),
    ({"3to0": 1.2e-3, "0to3": 2.4e-3, "1to2": 0.6e-3, "2to1": 0.6e-3}, "0to3"),
])
def test_lowest_dip_is_picked_in_either_order(tmp_path, depths, lowest):
    values = figures(post("kelvane.step", flat_bench(tmp_path, depths), *arguments()))
    assert values["dip_min"] == pytest.approx(1 - depths[lowest] / 6e-3, abs=1e-4)
    assert values["dip_min"] == values[f"dip_{lowest}"]
    assert all(values[f"dip_{code}"] > values["dip_min"] for code in CHANGES if code != lowest)


def test_dip_reads_each_change_against_its_own_final():
    # the same 1.5 mA notch reads 0.75 under a 6 mA final and 0.5 under 3 mA
    time = grid()
    for final in (6e-3, 3e-3):
        values = numpy.full(len(time), final) + notch(time, MIDDLE[0] + 1e-6, 1.5e-3)
        assert step.dip(time, values, MIDDLE[0], MIDDLE_HOLD, final) == pytest.approx(
            1 - 1.5e-3 / final, abs=1e-6)


def test_notch_in_a_tone_window_is_not_the_change(tmp_path):
    # a notch inside the 3-to-0 tone window is left out, one before it counts
    folder = bench(tmp_path, im1=(6e-3, 6e-3), ride=0,
                   notches=[(STEPS[0] + DELAY + LENGTH / 2, 3e-3)])
    assert figures(post("kelvane.step", folder, *arguments()))["dip_3to0"] == pytest.approx(
        1, abs=1e-4)
    folder = bench(tmp_path, im1=(6e-3, 6e-3), ride=0, notches=[(STEPS[0] + DELAY / 2, 3e-3)])
    assert figures(post("kelvane.step", folder, *arguments()))["dip_3to0"] == pytest.approx(
        0.5, abs=1e-4)


def test_slower_tank_sets_the_time(tmp_path):
    values = figures(post("kelvane.step", bench(tmp_path, tau=(1e-6, 0.5e-6, 1.5e-6, 2.5e-6)),
                          *arguments()))
    assert values["settle_down_us"] == pytest.approx(
        settles(1.5e-6, 4.8e-3, 1.6e-3) * 1e6, abs=BIN * 1e6)
    assert values["settle_up_us"] == pytest.approx(
        settles(2.5e-6, 4.8e-3, 6.4e-3) * 1e6, abs=BIN * 1e6)


def test_settle_time_against_the_closed_form():
    time = grid()
    for tau in (0.7e-6, 1.3e-6, 2e-6):
        for tolerance in (0.01, 0.05):
            values = current(time, 6e-3, 1.5e-3, tau, tau)
            for start, change, final in ((STEPS[0], 4.5e-3, 1.5e-3), (STEPS[1], -4.5e-3, 6e-3)):
                seconds, settled = step.settle_time(time, values, start, HOLD, FINAL, BIN,
                                                    tolerance)
                assert settled == pytest.approx(final, rel=1e-3)
                assert seconds == pytest.approx(settles(tau, change, final, tolerance),
                                                abs=BIN)


def test_tone_on_the_current_does_not_count(tmp_path):
    # the lift of 1 mA over 14-15 us would read as unsettled if its bins counted
    values = figures(post("kelvane.step", bench(tmp_path), *arguments()))
    assert values["settle_down_us"] < DELAY * 1e6
    time = grid()
    lifted = current(time, 6e-3, 1.5e-3, 2e-6, 2e-6) + lift(time, 1e-3)
    seconds, _ = step.settle_time(time, lifted, STEPS[0], HOLD, FINAL, BIN, TOLERANCE)
    assert seconds == pytest.approx((DELAY + LENGTH), abs=1e-12)
    windows = [(start + DELAY, start + DELAY + LENGTH) for start in STEPS]
    seconds, _ = step.settle_time(time, lifted, STEPS[0], HOLD, FINAL, BIN, TOLERANCE, windows)
    assert seconds == pytest.approx(settles(2e-6, 4.5e-3, 1.5e-3), abs=BIN)


def test_current_that_never_settles_reads_the_hold(tmp_path):
    values = figures(post("kelvane.step", bench(tmp_path, tau=(40e-6, 2e-6, 1e-6, 1e-6)),
                          *arguments()))
    assert HOLD * 1e6 - BIN * 1e6 < values["settle_down_us"] <= HOLD * 1e6
    # its final is the mean of the last 4 us, still far above 1.5 mA
    assert values["im1_low_ma"] > 3


def test_looser_tolerance_settles_sooner(tmp_path):
    folder = bench(tmp_path)
    tight = figures(post("kelvane.step", folder, *arguments(0.01)))
    loose = figures(post("kelvane.step", folder, *arguments(0.05)))
    assert tight["settle_down_us"] - loose["settle_down_us"] == pytest.approx(
        2 * numpy.log(5), abs=2 * BIN * 1e6)


def test_missing_vector_fails(tmp_path):
    result = post("kelvane.step", bench(tmp_path, drop="itank"), *arguments())
    assert failed(result)
    assert "itank" in result.stderr
    result = post("kelvane.step", bench(tmp_path, drop="im1"), *arguments())
    assert failed(result)
    assert "im1" in result.stderr


def test_missing_raw_fails(tmp_path):
    result = post("kelvane.step", tmp_path, *arguments())
    assert failed(result)
    assert "step.raw" in result.stderr


def test_garbled_raw_fails(tmp_path):
    path = bench(tmp_path) / "step.raw"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 13])
    assert failed(post("kelvane.step", tmp_path, *arguments()))
    path.write_bytes(data.replace(b"No. Points", b"No. Pointz"))
    assert failed(post("kelvane.step", tmp_path, *arguments()))


def test_current_that_is_not_finite_fails(tmp_path):
    folder = bench(tmp_path, notches=[(MIDDLE[1] + 1e-6, numpy.nan)])
    result = post("kelvane.step", folder, *arguments())
    assert failed(result)
    assert "finite" in result.stderr


def test_transient_that_ends_inside_the_last_hold_fails(tmp_path):
    changed = arguments()
    changed[changed.index("--middle-hold") + 1] = 10e-6
    changed[changed.index("--middle") + 2] = 82e-6
    result = post("kelvane.step", bench(tmp_path), *changed)
    assert failed(result)
    assert "outside the transient" in result.stderr


def changed(option, value, offset=1):
    # the bench's arguments with one value replaced
    words = arguments()
    words[words.index(option) + offset] = value
    return words


@pytest.mark.parametrize("option, value", [
    ("--middle", 60e-6),        # the first middle change inside the second step's hold
    ("--middle-hold", 12e-6),   # the middle changes closer than their hold
    ("--middle-hold", 3e-6),    # a final window longer than the middle hold
    ("--tone-delay", 20e-6),    # a tone window running into the final window
    ("--hold", 35e-6),          # steps closer than the hold
])
def test_bad_timing_fails(option, value, tmp_path):
    assert failed(post("kelvane.step", bench(tmp_path), *changed(option, value)))


def test_missing_middle_changes_fail(tmp_path):
    words = arguments()
    index = words.index("--middle")
    del words[index:index + 3]
    assert post("kelvane.step", bench(tmp_path), *words).returncode != 0
