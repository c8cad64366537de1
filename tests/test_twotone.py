import numpy
import pytest

from kelvane import twotone
from spice import CASES, deck, failed, figures, post, simulate

LOW = 2.44e9
HIGH = 2.45e9
START = 1e-9
STOP = 101e-9


def cubic_figure(tone_dbm, iip3_dbm):
    # fundamental a1 A + 9/4 a3 A^3 and product 3/4 a3 A^3 of two tones of EMF A
    ratio = 10 ** ((tone_dbm - iip3_dbm) / 10)
    dbc = 20 * numpy.log10(ratio / (1 - 3 * ratio))
    return tone_dbm - dbc / 2, dbc


def tones(levels, amplitude=0.02):
    # port2 built from its four lines, the low product 10 dB under the high one
    time = numpy.linspace(0, STOP, 40000)
    time[1:-1] += 0.2 * (time[1] - time[0]) * numpy.sin(1.3 * numpy.arange(1, 39999))
    emf = amplitude * (numpy.sin(2 * numpy.pi * LOW * time) + numpy.sin(2 * numpy.pi * HIGH * time))
    frequencies = [LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW]
    port2 = sum(level * numpy.cos(2 * numpy.pi * frequency * time + 0.3 * index)
                for index, (level, frequency) in enumerate(zip(levels, frequencies)))
    return time, emf, port2


def test_products_are_told_apart_in_either_order():
    time, emf, port2 = tones([0.1, 0.1, 1e-4, 10 ** -2.5 / 10])
    results = [twotone.intermodulation(time, emf, port2, f1, f2, START, STOP)
               for f1, f2 in ((LOW, HIGH), (HIGH, LOW))]
    power_in = 10 * numpy.log10(0.02 ** 2 / 400 / 1e-3)
    for result in results:
        assert result["im3_low_dbc"] == pytest.approx(-60, abs=0.01)
        assert result["im3_high_dbc"] == pytest.approx(-50, abs=0.01)
        # the larger product sets the intercept
        assert result["iip3_2tone_dbm"] == pytest.approx(power_in + 25, abs=0.02)
    for name in ("iip3_2tone_dbm", "im3_low_dbc", "im3_high_dbc"):
        assert results[0][name] == pytest.approx(results[1][name], abs=1e-9)


def test_twice_the_product_reads_3_db_lower():
    base = twotone.intermodulation(*tones([0.1, 0.1, 1e-4, 1e-4]), LOW, HIGH, START, STOP)
    double = twotone.intermodulation(*tones([0.1, 0.1, 1e-4, 2e-4]), LOW, HIGH, START, STOP)
    assert base["iip3_2tone_dbm"] - double["iip3_2tone_dbm"] == pytest.approx(3.0103, abs=0.01)
    assert double["im3_low_dbc"] == pytest.approx(base["im3_low_dbc"], abs=0.01)


def test_window_off_the_difference_frequency_fails():
    with pytest.raises(ValueError, match="whole cycles"):
        twotone.intermodulation(*tones([0.1, 0.1, 1e-4, 1e-4]), LOW, HIGH, START, 96e-9)
    with pytest.raises(ValueError, match="whole cycles"):
        twotone.intermodulation(*tones([0.1, 0.1, 1e-4, 1e-4]), LOW, LOW + 7.3e6, START, STOP)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate((CASES / "twotone_cubic.sp").read_text(),
                    tmp_path_factory.mktemp("twotone"))


def test_post_on_cubic_bench_in_either_order(bench):
    intercept, dbc = cubic_figure(-30, -5)
    for f1, f2 in ((LOW, HIGH), (HIGH, LOW)):
        values = figures(post("kelvane.twotone", bench, "--f1", f1, "--f2", f2,
                              "--window", START, STOP))
        assert list(values) == ["iip3_2tone_dbm", "im3_low_dbc", "im3_high_dbc"]
        assert values["iip3_2tone_dbm"] == pytest.approx(intercept, abs=0.05)
        assert values["im3_low_dbc"] == pytest.approx(dbc, abs=0.05)
        assert values["im3_high_dbc"] == pytest.approx(dbc, abs=0.05)


def test_post_with_tones_louder_by_6_db(tmp_path):
    folder = simulate(deck("twotone_cubic.sp", tone_dbm=-24), tmp_path)
    values = figures(post("kelvane.twotone", folder, "--f1", LOW, "--f2", HIGH,
                          "--window", START, STOP))
    assert values["im3_low_dbc"] == pytest.approx(cubic_figure(-24, -5)[1], abs=0.05)
    assert values["iip3_2tone_dbm"] == pytest.approx(cubic_figure(-24, -5)[0], abs=0.05)


def test_post_with_window_past_the_transient_fails(bench):
    assert failed(post("kelvane.twotone", bench, "--f1", LOW, "--f2", HIGH,
                       "--window", 11e-9, 111e-9))
