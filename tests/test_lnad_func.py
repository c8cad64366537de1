import numpy
import pytest

from spice import CASES, deck, failed, figures, post, simulate, write_raw

F0 = 2.44e9


def arguments(low=(1e-9, 5e-9), high=(6e-9, 9e-9), window=(5e-9, 10e-9)):
    return ["--f0", F0, "--idle-low", *low, "--idle-high", *high, "--tone", *window]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate((CASES / "lnad_func_ideal.sp").read_text(),
                    tmp_path_factory.mktemp("lnad_func"))


def test_ideal_bench(bench):
    values = figures(post("kelvane.lnad_func", bench, *arguments()))
    assert list(values) == ["idd_low_ma", "idd_high_ma", "gain_db"]
    # 10 mA with 4 mA more for a quarter of the low window; 16 mA after the step
    assert values["idd_low_ma"] == pytest.approx(11, abs=0.01)
    assert values["idd_high_ma"] == pytest.approx(16, abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)


def test_windows_are_the_arguments(bench):
    values = figures(post("kelvane.lnad_func", bench,
                          *arguments(low=(3.5e-9, 4.9e-9), high=(1e-9, 5e-9))))
    assert values["idd_low_ma"] == pytest.approx(10, abs=1e-3)
    assert values["idd_high_ma"] == pytest.approx(11, abs=0.01)


def test_twice_the_gain(tmp_path):
    values = figures(post("kelvane.lnad_func",
                          simulate(deck("lnad_func_ideal.sp", gain=16), tmp_path), *arguments()))
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(8), abs=0.01)


def test_common_mode_does_not_count(tmp_path):
    values = figures(post("kelvane.lnad_func",
                          simulate(deck("lnad_func_ideal.sp", common=0), tmp_path), *arguments()))
    assert values["gain_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)


def test_bad_windows_fail(bench):
    assert failed(post("kelvane.lnad_func", bench, *arguments(high=(6e-9, 11e-9))))
    assert failed(post("kelvane.lnad_func", bench, *arguments(low=(5e-9, 5e-9))))
    assert failed(post("kelvane.lnad_func", bench, *arguments(window=(5e-9, 5.3e-9))))


def test_missing_vector_fails(tmp_path):
    text = (CASES / "lnad_func_ideal.sp").read_text().replace(" v(emfn)", "")
    result = post("kelvane.lnad_func", simulate(text, tmp_path), *arguments())
    assert failed(result)
    assert "v(emfn)" in result.stderr


def idle_bench(folder, drop=None):
    # 10 mA, then 6 mA more from 5 ns: the supply delivers -i(vdd)
    time = numpy.linspace(0, 10e-9, 1001)
    vectors = {"time": time, "i(vdd)": -(10e-3 + 6e-3 * (time >= 5e-9))}
    vectors.pop(drop, None)
    write_raw(folder / "idle.raw", vectors)
    return folder


def test_idle_current(tmp_path):
    values = figures(post("kelvane.lnad_idle", idle_bench(tmp_path),
                          "--idle-high", 6e-9, 9e-9))
    assert list(values) == ["idd_high_ma"]
    assert values["idd_high_ma"] == pytest.approx(16, abs=1e-6)
    # half the window before the step
    values = figures(post("kelvane.lnad_idle", tmp_path, "--idle-high", 3e-9, 7e-9))
    assert values["idd_high_ma"] == pytest.approx(13, abs=0.01)


def test_idle_agrees_with_func(bench, tmp_path):
    # the same current through func's post and the idle post
    text = (CASES / "lnad_func_ideal.sp").read_text().replace(
        "write func.raw time v(emfp) v(emfn) v(port3) v(port4) i(vdd)", "write idle.raw i(vdd)")
    idle = figures(post("kelvane.lnad_idle", simulate(text, tmp_path), "--idle-high", 6e-9, 9e-9))
    whole = figures(post("kelvane.lnad_func", bench, *arguments()))
    assert idle["idd_high_ma"] == pytest.approx(whole["idd_high_ma"], abs=1e-9)


def test_idle_missing_or_bad_fails(tmp_path):
    result = post("kelvane.lnad_idle", idle_bench(tmp_path, drop="i(vdd)"),
                  "--idle-high", 6e-9, 9e-9)
    assert failed(result)
    assert "i(vdd)" in result.stderr
    folder = idle_bench(tmp_path)
    assert failed(post("kelvane.lnad_idle", folder, "--idle-high", 6e-9, 11e-9))
    assert failed(post("kelvane.lnad_idle", folder, "--idle-high", 6e-9, 6e-9))
    (folder / "idle.raw").write_bytes((folder / "idle.raw").read_bytes()[:-9])
    assert failed(post("kelvane.lnad_idle", folder, "--idle-high", 6e-9, 9e-9))
