import numpy
import pytest

from kelvane import func
from spice import CASES, deck, failed, figures, post, simulate

F0 = 2.44e9


def arguments(idle=(1e-9, 5e-9), window=(5e-9, 10e-9)):
    return ["--f0", F0, "--idle", *idle, "--tone", *window]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate((CASES / "func_ideal.sp").read_text(), tmp_path_factory.mktemp("func"))


def test_ideal_bench(bench):
    values = figures(post("kelvane.func", bench, *arguments()))
    assert list(values) == ["idd_ma", "gain_db"]
    # 10 mA, and 5 mA more for a quarter of the window
    assert values["idd_ma"] == pytest.approx(11.25, abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)


def test_window_without_the_burst(bench):
    values = figures(post("kelvane.func", bench, *arguments(idle=(3.5e-9, 9e-9))))
    assert values["idd_ma"] == pytest.approx(10, abs=1e-3)


def test_twice_the_gain(tmp_path):
    values = figures(post("kelvane.func", simulate(deck("func_ideal.sp", gain=16), tmp_path),
                          *arguments()))
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(8), abs=0.01)


def test_current_is_time_weighted():
    # 1 mA for 9 ns sampled sparsely, 11 mA for 0.99 ns sampled densely, a 10 ps ramp
    time = numpy.concatenate([numpy.linspace(0, 9e-9, 10), numpy.linspace(9.01e-9, 10e-9, 100)])
    current = numpy.where(time > 9e-9, 11e-3, 1e-3)
    assert func.mean_current(time, current, 0, 10e-9) == pytest.approx((9 + 0.06 + 10.89) / 10 * 1e-3, rel=1e-9)
    assert numpy.mean(current) > 8e-3


def test_supply_current_sign(tmp_path):
    # a supply that sinks current, drawn the wrong way round, reads negative
    text = (CASES / "func_ideal.sp").read_text().replace("vdd vdd 0 dc 1.8", "vdd 0 vdd dc -1.8")
    values = figures(post("kelvane.func", simulate(text, tmp_path), *arguments()))
    assert values["idd_ma"] == pytest.approx(-11.25, abs=0.01)


def test_bad_windows_fail(bench):
    assert failed(post("kelvane.func", bench, *arguments(idle=(5e-9, 11e-9))))
    assert failed(post("kelvane.func", bench, *arguments(idle=(5e-9, 5e-9))))
    assert failed(post("kelvane.func", bench, *arguments(window=(5e-9, 5.3e-9))))
    assert failed(post("kelvane.func", bench, *arguments(window=(9e-9, 12e-9))))


def test_missing_vector_fails(tmp_path):
    text = (CASES / "func_ideal.sp").read_text().replace(" i(vdd)", "")
    assert failed(post("kelvane.func", simulate(text, tmp_path), *arguments()))
