import re
import shutil
import subprocess

import numpy
import pytest

from spice import CASES, ROOT, field

MODEL = ROOT / "model"
KNOWN = CASES / "lnad_model_known.params"
TOP = "lnad_model_twotone_tb"
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
STEP_DB = 6.0206
NAMES = ("s21_g3_db", "s21_g2_db", "s21_g1_db", "s21_g0_db", "step_32_db", "step_21_db",
         "step_10_db", "step_err_db", "iip3_high_dbm", "iip3_low_dbm")


def compile_bench(folder, bank=-1):
    # the two-tone bench reading lnad_model.params from the folder it runs in
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = folder / f"{TOP}_{bank}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", TOP,
                             f'-P{TOP}.PARAMS="lnad_model.params"', f"-P{TOP}.BANK={bank}",
                             str(MODEL / "lnad_model.sv"), str(MODEL / f"{TOP}.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def run(binary, folder, text=None):
    folder.mkdir(exist_ok=True)
    if text is not None:
        (folder / "lnad_model.params").write_text(text)
    return subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    for name in NAMES:
        assert name in values and numpy.isfinite(values[name]), f"no {name} in {result.stdout!r}"
    return values


def entries(text):
    # the known file read here on its own: trim and {(g, b): (a1, a3, en2)}
    lines = text.splitlines()
    trim = int(lines[0].split()[1])
    table = {}
    for line in lines[1:17]:
        g, b, a1_re, a1_im, a3_re, a3_im, en2 = line.split()
        table[int(g), int(b)] = (complex(float(a1_re), float(a1_im)),
                                 complex(float(a3_re), float(a3_im)), float(en2))
    return trim, table


def closed_form(table, bank):
    # Sdd21 = 2 |a1|, IIP3 = (4/3) |a1/a3| as the EMF amplitude squared of the 100 ohm source
    s21 = {g: 20 * numpy.log10(2 * abs(table[g, bank][0])) for g in range(4)}
    iip3 = {g: 10 * numpy.log10(4 / 3 * abs(table[g, bank][0] / table[g, bank][1]) / (8 * 100) / 1e-3)
            for g in range(4)}
    return s21, iip3


def check_figures(values, table, bank):
    s21, iip3 = closed_form(table, bank)
    for g in range(4):
        assert values[f"s21_g{g}_db"] == pytest.approx(s21[g], abs=0.01)
    steps = {"step_32_db": (3, 2), "step_21_db": (2, 1), "step_10_db": (1, 0)}
    for name, (upper, lower) in steps.items():
        assert values[name] == pytest.approx(s21[upper] - s21[lower], abs=0.02)
        assert values[name] == pytest.approx(values[f"s21_g{upper}_db"] - values[f"s21_g{lower}_db"],
                                             abs=2e-4)
    assert values["step_err_db"] == pytest.approx(
        max(abs(values[name] - STEP_DB) for name in steps), abs=1e-4)
    assert values["iip3_high_dbm"] == pytest.approx(iip3[3], abs=0.1)
    assert values["iip3_low_dbm"] == pytest.approx(iip3[0], abs=0.1)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lnad_model")
    return folder, compile_bench(folder)


def test_twotone_bench_gives_the_trim_entries_closed_forms(bench):
    folder, binary = bench
    text = KNOWN.read_text()
    trim, table = entries(text)
    values = figures(run(binary, folder / "known", text))
    check_figures(values, table, trim)
    # the known file's steps are 6.03, 6.01 and 6.04 dB at the trim code
    assert values["step_err_db"] == pytest.approx(0.02, abs=0.005)


def test_twotone_bench_drives_the_bank_it_is_given(tmp_path):
    text = KNOWN.read_text()
    trim, table = entries(text)
    assert trim != 3
    binary = compile_bench(tmp_path, bank=3)
    values = figures(run(binary, tmp_path / "bank3", text))
    check_figures(values, table, 3)
    assert values["s21_g3_db"] < closed_form(table, trim)[0][3] - 3.0


def replace_line(number, new):
    # file line number (1 for trim) replaced by new, or removed when new is None
    def change(lines):
        return lines[:number - 1] + ([] if new is None else [new]) + lines[number:]
    return change


def edit_line(number, old, new):
    def change(lines):
        assert old in lines[number - 1]
        return lines[:number - 1] + [lines[number - 1].replace(old, new, 1)] + lines[number:]
    return change


def swap_lines(first, second):
    def change(lines):
        lines = list(lines)
        lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
        return lines
    return change


BAD = {
    "trim key": (edit_line(1, "trim", "trims"), r"line 1 must be 'trim <0\.\.3>' alone"),
    "trim missing number": (replace_line(1, "trim"), r"line 1 must be 'trim <0\.\.3>' alone"),
    "trim not an integer": (replace_line(1, "trim 1.5"), r"line 1 must be 'trim <0\.\.3>' alone"),
    "trim extra word": (replace_line(1, "trim 1 banks"), r"line 1 must be 'trim <0\.\.3>' alone"),
    "trim out of range": (replace_line(1, "trim 4"), r"line 1: trim 4 is not 0\.\.3"),
    "trim negative": (replace_line(1, "trim -1"), r"line 1: trim -1 is not 0\.\.3"),
    "middle line missing": (replace_line(7, None), r"line 7 is out of order: g 2 b 2 where g 2 b 1 is due"),
    "last line missing": (replace_line(17, None), r"line 17 is missing, the entry g 0 b 3 is due"),
    "empty file": (lambda lines: [], r"line 1 must be 'trim <0\.\.3>' alone"),
    "lines swapped": (swap_lines(3, 4), r"line 3 is out of order: g 3 b 2 where g 3 b 1 is due"),
    "wrong g": (field(10, 0, "2"), r"line 10 is out of order: g 2 b 0 where g 1 b 0 is due"),
    "wrong b": (field(17, 1, "2"), r"line 17 is out of order: g 0 b 2 where g 0 b 3 is due"),
    "number missing": (lambda lines: lines[:4] + [" ".join(lines[4].split()[:-1])] + lines[5:],
                       r"line 5 must be 'g b a1_re a1_im a3_re a3_im en2' alone, read 6 fields"),
    "extra number": (lambda lines: lines[:4] + [lines[4] + " 1.0e-18"] + lines[5:],
                     r"line 5 must be 'g b a1_re a1_im a3_re a3_im en2' alone, read 8 fields"),
    "extra word": (lambda lines: lines[:11] + [lines[11] + " dB"] + lines[12:],
                   r"line 12 must be 'g b a1_re a1_im a3_re a3_im en2' alone, read 8 fields"),
    "word for a number": (field(6, 4, "a3"),
                          r"line 6 must be 'g b a1_re a1_im a3_re a3_im en2' alone, read 4 fields"),
    # Icarus's %f reads no nan or inf, so those stop as a short line; 1e999 reads as inf
    "nan": (field(5, 2, "nan"), r"line 5 must be 'g b a1_re a1_im a3_re a3_im en2' alone, read 2 fields"),
    "overflow": (field(8, 5, "1.0e999"), r"line 8: a value is not finite"),
    "a1 zero": (lambda lines: field(14, 3, "0.0")(field(14, 2, "0.0")(lines)), r"line 14: a1 is zero"),
    "en2 negative": (field(9, 6, "-1.0e-18"), r"line 9: en2 is negative"),
    "line after the last entry": (lambda lines: lines + ["0 3 1.0 0.0 -1.0 0.0 1.0e-18"],
                                  r"line 18 follows the last entry"),
    "word after a blank line": (lambda lines: lines + ["", "end"], r"line 19 follows the last entry"),
}


@pytest.mark.parametrize("case", BAD)
def test_a_bad_parameter_file_stops_the_model_with_its_message(bench, case):
    folder, binary = bench
    change, message = BAD[case]
    lines = KNOWN.read_text().splitlines()
    text = "\n".join(change(lines)) + "\n"
    result = run(binary, folder / re.sub(r"\W+", "_", case), text)
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert "FATAL" in output
    assert re.search(r"lnad_model: lnad_model\.params " + message, output), output


def test_a_missing_parameter_file_stops_the_model(bench):
    folder, binary = bench
    result = run(binary, folder / "missing")
    assert result.returncode != 0
    output = result.stdout + result.stderr
    assert "FATAL" in output
    assert "lnad_model: cannot open parameter file lnad_model.params" in output
