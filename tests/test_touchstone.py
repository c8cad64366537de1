import subprocess
import sys

import numpy
import pytest
import skrf

from kelvane import mixedmode, sp, touchstone
from spice import CASES, ROOT, simulate

WIDE = 10 ** numpy.arange(7, 10.0001, 0.1)


def export(*arguments):
    return subprocess.run([sys.executable, "-m", "kelvane.touchstone", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def configuration(folder, *names):
    path = folder / "product.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\n\n' for name in names))
    return path


def run_folder(root, deck, corner="tt", code=2, trim=13):
    # a signoff run's layout: spec/BENCH/CORNER holds the raw files and the run's log
    folder = root / "spec" / "sp" / corner
    folder.mkdir(parents=True)
    simulate((CASES / deck).read_text(), folder)
    (folder / "run.log").write_text(f"Circuit: test\ncode = {code}\ntrim = {trim}\n"
                                    "No. of Data Rows : 31\n")
    return folder


def pole(frequency, s21, level=1, fc=2.44e9):
    return s21 * level / (1 + 1j * frequency / fc)


def test_known_network_reads_back(tmp_path):
    frequency = numpy.linspace(1e9, 3e9, 7)
    s = numpy.empty((7, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1] = 0.2 - 0.1j, 0.01 + 0.002j
    s[:, 1, 0], s[:, 1, 1] = pole(frequency, -3), -0.3j
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    path = tmp_path / "known.s2p"
    touchstone.write(net, path, ["first line", "second line"])
    back = skrf.Network(str(path))
    assert numpy.allclose(back.f, frequency, rtol=1e-15, atol=0)
    assert numpy.array_equal(back.s, s)
    assert numpy.allclose(back.z0, 50)
    text = path.read_text()
    assert text.startswith("! first line\n! second line\n")
    # the caller's network keeps its own unit and comments
    assert net.frequency.unit == "Hz" and not net.comments


def test_lna_corner_from_its_run(tmp_path):
    folder = run_folder(tmp_path / "run", "twoport_sp.sp")
    result = export("lna", "--run", tmp_path / "run", "--config",
                    configuration(tmp_path, "tt"), "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    path = tmp_path / "out" / "lna_tt.s2p"
    assert f"wrote {path}" in result.stdout
    back = skrf.Network(str(path))
    assert numpy.allclose(back.s, sp.pair(folder, "sp_wide").s, rtol=1e-12, atol=0)
    assert numpy.allclose(back.f, WIDE, rtol=1e-9)
    assert numpy.allclose(back.s[:, 1, 0], pole(WIDE, -3), rtol=1e-6)
    assert numpy.allclose(back.s[:, 0, 0], 0.2) and numpy.allclose(back.s[:, 0, 1], 0.1)
    assert numpy.allclose(back.s[:, 1, 1], 0.3)
    text = path.read_text()
    assert "bank code 2, gain code 13" in text
    assert f"run folder: {folder}" in text
    assert "! Port[2] = RF_OUT" in text


def test_lnad_settings_from_its_run(tmp_path):
    folder = run_folder(tmp_path / "run", "pair_sp.sp", code=1)
    result = export("lnad", "--run", tmp_path / "run", "--config",
                    configuration(tmp_path, "tt"), "--out", tmp_path / "out")
    assert result.returncode == 0, result.stderr
    for setting in range(4):
        path = tmp_path / "out" / f"lnad_tt_g{setting}.s4p"
        back = skrf.Network(str(path))
        assert back.nports == 4
        assert numpy.allclose(back.s, mixedmode.load(folder, f"lnad_wide_g{setting}").s,
                              rtol=1e-12, atol=0)
        # single-ended, each half of the pair alone: 1 -> 3 and 2 -> 4
        forward = pole(WIDE, -3, 2 ** setting)
        assert numpy.allclose(back.s[:, 2, 0], forward, rtol=1e-6)
        assert numpy.allclose(back.s[:, 3, 1], forward, rtol=1e-6)
        assert numpy.abs(back.s[:, 3, 0]).max() < 1e-12
        assert numpy.allclose(back.s[:, 0, 2], 0.1)
        text = path.read_text()
        assert f"gain setting g = {setting}" in text and "bank code 1" in text
        assert "1 RF_INP, 2 RF_INN, 3 RF_OUTP, 4 RF_OUTN" in text


def test_run_without_raw_files_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "sp" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("code = 0\n")
    for product in ("lna", "lnad"):
        result = export(product, "--run", tmp_path / "run", "--config",
                        configuration(tmp_path, "tt"), "--out", tmp_path / "out")
        assert result.returncode != 0
        assert "tt: cannot read raw file" in result.stderr
        assert not list((tmp_path / "out").glob("*"))


def test_missing_corner_fails_after_the_others(tmp_path):
    run_folder(tmp_path / "run", "twoport_sp.sp")
    result = export("lna", "--run", tmp_path / "run", "--config",
                    configuration(tmp_path, "tt", "ss_hot"), "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "ss_hot: no folder" in result.stderr
    assert (tmp_path / "out" / "lna_tt.s2p").is_file()


def test_run_log_without_its_code_fails(tmp_path):
    folder = run_folder(tmp_path / "run", "twoport_sp.sp")
    (folder / "run.log").write_text("code = 1\ncode = 2\n")
    result = export("lna", "--run", tmp_path / "run", "--config",
                    configuration(tmp_path, "tt"), "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "2 times" in result.stderr


def test_lna_run_log_without_its_gain_code_fails(tmp_path):
    folder = run_folder(tmp_path / "run", "twoport_sp.sp")
    (folder / "run.log").write_text("code = 1\n")
    result = export("lna", "--run", tmp_path / "run", "--config",
                    configuration(tmp_path, "tt"), "--out", tmp_path / "out")
    assert result.returncode != 0
    assert "prints 'trim = N' 0 times" in result.stderr


def test_missing_run_folder(tmp_path):
    arguments = ["lnad", "--run", tmp_path / "none", "--config", configuration(tmp_path, "tt"),
                 "--out", tmp_path / "out"]
    result = export(*arguments)
    assert result.returncode != 0 and "no run folder" in result.stderr
    # asked to skip: said so, and nothing written
    result = export(*arguments, "--if-run")
    assert result.returncode == 0
    assert "skipped, nothing written for lnad" in result.stdout
    assert not (tmp_path / "out").exists()


def test_corners_of_a_configuration_and_its_includes(tmp_path):
    limits = configuration(tmp_path, "tt", "ss_hot")
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{limits}"\n\n[[corner]]\nname = "extra"\n')
    assert touchstone.corners(top) == ["extra", "tt", "ss_hot"]
    assert touchstone.corners(ROOT / "signoff" / "lna.toml") == ["tt", "ss_hot", "ss_cold",
                                                                 "ff_cold"]
    top.write_text(f'include = "{top}"\n')
    with pytest.raises(ValueError, match="includes itself"):
        touchstone.corners(top)
