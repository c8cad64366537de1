import numpy
import pytest

from kelvane import mode_plot
from kelvane.rawfile import RawError
from spice import ROOT, failed, post, write_raw

# the step bench's times in signoff/lnad.toml
STEPS = (1e-6, 2.5e-6)
HOLD = 1.5e-6
FINAL = 100e-9
SETTLED = 10e-3
LOWEST = 0.4


def step_raw(path, stop=4.1e-6, names=("time", "im1", "itank")):
    # 1 ns apart; at each change M1's current falls to LOWEST of its final value in 10 ns
    # and is back 40 ns later
    time = numpy.arange(round(stop / 1e-9) + 1) * 1e-9
    im1 = numpy.full_like(time, SETTLED)
    for start in STEPS:
        im1 *= numpy.interp(time - start, [0, 10e-9, 50e-9], [1, LOWEST, 1])
    vectors = {"time": time, "im1": im1, "itank": im1 / 2}
    return write_raw(path, {name: vectors[name] for name in names})


def mode_change(folder, before, after):
    return post("kelvane.plots", folder, "mode-change", "--before", before, "--after", after,
                "--out", folder / "mode.png", "--run", "test")


def test_timing_from_lnad_config():
    timing = mode_plot.mode_timing(ROOT / "signoff" / "lnad.toml")
    assert timing == {"steps": STEPS, "hold": HOLD, "final": FINAL, "dip": 0.8}


def test_windows_cut_around_each_change(tmp_path):
    windows = mode_plot.mode_windows(step_raw(tmp_path / "step.raw"), STEPS, HOLD, FINAL)
    assert len(windows) == 2
    for window in windows:
        assert window.time_ns[0] == pytest.approx(-20)
        assert window.time_ns[-1] == pytest.approx(300)
        assert numpy.all(numpy.diff(window.time_ns) > 0)
        assert window.final_ma == pytest.approx(SETTLED * 1e3)
        assert window.lowest() == pytest.approx(LOWEST, abs=1e-6)
        assert window.im1_ma[window.time_ns < 0] == pytest.approx(SETTLED * 1e3)


def test_missing_vector_fails(tmp_path):
    path = step_raw(tmp_path / "step.raw", names=("time", "itank"))
    with pytest.raises(RawError, match="im1"):
        mode_plot.mode_windows(path, STEPS, HOLD, FINAL)
    result = mode_change(tmp_path, step_raw(tmp_path / "good.raw"), path)
    assert failed(result)
    assert "im1" in result.stderr
    assert not (tmp_path / "mode.png").exists()


def test_missing_file_fails(tmp_path):
    result = mode_change(tmp_path, tmp_path / "none.raw", step_raw(tmp_path / "good.raw"))
    assert failed(result)
    assert "none.raw" in result.stderr


def test_window_outside_run_fails(tmp_path):
    # the run ends 100 ns after the second change, inside its 300 ns window
    path = step_raw(tmp_path / "step.raw", stop=STEPS[1] + 100e-9)
    with pytest.raises(ValueError, match="outside the transient"):
        mode_plot.mode_windows(path, STEPS, 0.5e-6, FINAL)
    result = mode_change(tmp_path, path, step_raw(tmp_path / "good.raw"))
    assert failed(result)
    assert "outside the transient" in result.stderr
    assert not (tmp_path / "mode.png").exists()
