import re
import shutil
import subprocess

import numpy
import pytest

from kelvane import model, tone
from spice import CASES, field

POWERS = numpy.arange(-40.0, -8.0)


def test_wiring_takes_the_core_capacitors_at_the_blocks_nets():
    found = model.wiring((CASES / "wiring_core.spice").read_text())
    names = {(a, b) for a, b, _ in found}
    assert ("b0", "b1") not in names
    assert ("tank", "a") not in names
    assert ("vss", "xtk_n1") in names
    assert ("rfin", "xin_g") in names
    assert dict(((a, b), c) for a, b, c in found)[("tank", "xin_x")] == pytest.approx(4.1e-14)


def test_each_capacitor_goes_to_the_block_whose_deck_has_both_nets():
    lines = model.place(model.wiring((CASES / "wiring_core.spice").read_text()))
    def nodes(block):
        return {tuple(line.split()[1:3]) for line in lines[block]}
    assert ("d", "xin.x") in nodes("input")
    assert ("xin.g", "0") in nodes("input") or ("0", "xin.g") in nodes("input")
    # VDD is the core's node behind the supply route in the tank deck
    assert ("tank", "vddc") in nodes("tank")
    assert ("0", "xtk.n1") in nodes("tank")
    assert ("in", "xbf.g") in nodes("buffer")
    assert ("out", "in") in nodes("buffer")
    assert ("d", "vc") in nodes("input")
    assert sum(len(block) for block in lines.values()) == 9


def test_a_core_with_no_wiring_at_a_net_or_twice_defined_fails():
    text = (CASES / "wiring_core.spice").read_text()
    with pytest.raises(model.ModelError, match="rf_out"):
        model.wiring("\n".join(line for line in text.splitlines() if "RF_OUT" not in line
                               or line.startswith(".subckt")))
    with pytest.raises(model.ModelError, match="2 times"):
        model.wiring(text + text)
    with pytest.raises(model.ModelError, match="no .ends"):
        model.wiring(text.split(".ends")[0])
    with pytest.raises(model.ModelError, match="unread capacitor"):
        model.wiring(text.replace("Cw7 RF_OUT VSS 5.4e-14", "Cw7 RF_OUT VSS 5.4e-14 m=2"))


def test_composed_gain_and_its_error_against_a_reference():
    # 50 ohm of tank with no loading: the stage draws 40 mS of it, the follower 0.75
    z_drain = model.drain_impedance(50.0, 0.0, 0.0)
    a1 = model.gain(0.04, z_drain, 0.75)
    assert a1 == pytest.approx(-1.5)
    model_db = 20 * numpy.log10(2 * abs(a1))
    for offset in (0.7, -0.7):
        s21_err, iip3_err = model.errors(model_db, model_db - offset, -3.0, -3.0 + offset / 2)
        assert s21_err == pytest.approx(0.7)
        assert iip3_err == pytest.approx(0.35)
    # the follower's input admittance across the tank lowers the drain impedance
    assert abs(model.drain_impedance(50.0, 0.0, 1 / 50.0)) == pytest.approx(25.0)
    assert model.drain_impedance(50.0, 1j / 100, -1j / 100) == pytest.approx(50.0)


def test_drain_impedance_with_the_shared_vdd_node_solves_both_nodes():
    # the two-node network: TANK and VDD with v = -Z i, Z = [[z_tank, z_cross], [z_st, z_ss]];
    # the stage draws i + y_out v_t from TANK and dump i + y_dump v_t from VDD, the
    # follower y_in v_t from TANK and y_drain v_t from VDD
    z = numpy.array([[56.0 + 10j, 1.2 - 0.8j], [1.1 - 0.9j, 0.3 - 1.4j]])
    y_out, y_in, y_dump, y_drain = 0.5e-3 + 1.9e-3j, 0.2e-3 + 1.1e-3j, 0.1e-3 - 0.2e-3j, 12e-3 - 1e-3j
    dump = -0.9 + 0.02j
    # v = -Z (i_s + Y v_t): solve for v_t per ampere i
    a = numpy.eye(2) + z @ numpy.array([[y_out + y_in, 0], [y_dump + y_drain, 0]])
    v = numpy.linalg.solve(a, -z @ numpy.array([1, dump]))
    z_drain = model.supply_drain_impedance(z[0, 0], z[0, 1], y_out, y_in, dump, y_dump, y_drain)
    assert -v[0] == pytest.approx(z_drain, rel=1e-12)
    # with no path through VDD it is the tank with the two admittances across it
    assert model.supply_drain_impedance(50.0, 0.0, 1e-3j, 2e-3, dump, y_dump, y_drain) == \
        pytest.approx(model.drain_impedance(50.0, 1e-3j, 2e-3))
    # the tank's own noise voltage is loaded alike, the noise density's default when
    # nothing reaches TANK through VDD
    loading = model.loading(z[0, 0], z[0, 1], y_out, y_in, y_dump, y_drain)
    assert loading == pytest.approx(1 / (1 + z[0, 0] * (y_out + y_in) + z[0, 1] * (y_dump + y_drain)))
    plain = model.drain_impedance(50.0, y_out, y_in)
    assert model.noise_density(0.04, plain, 0.7, 1e-22, 1e-18, 50.0, 1e-19) == pytest.approx(
        model.noise_density(0.04, plain, 0.7, 1e-22, 1e-18, 50.0, 1e-19, plain / 50.0))


def test_cascade_of_two_cubics_has_the_closed_form_intercept():
    # stage G1 = g1 (1 + c1 A^2), follower B = b1 (1 + c2 V^2) at the tank amplitude V;
    # to third order the chain is a1 (1 + (c1 + c2 |g1 Z|^2) A^2)
    g1, z, b1 = 0.05, 50.0, 0.6
    c1, c2 = -2.0 + 0.5j, -1.2
    amplitude = model.emf_amplitude(POWERS)
    stage = g1 * (1 + c1 * amplitude ** 2)
    tank = numpy.abs(stage * z) * amplitude
    follower = b1 * (1 + c2 * tank ** 2)
    composed, fit = model.cascade(POWERS, stage, z, follower)
    assert composed[0] == pytest.approx(-g1 * z * b1, rel=1e-3)
    c = c1 + c2 * abs(g1 * z) ** 2
    closed = 10 * numpy.log10(1 / abs(c) / (8 * 50) / 1e-3)
    assert fit["iip3_dbm"] == pytest.approx(closed, abs=0.05)
    # the follower alone at twice the compression moves the intercept
    _, weaker = model.cascade(POWERS, stage, z, b1 * (1 + 2 * c2 * tank ** 2))
    assert weaker["iip3_dbm"] < fit["iip3_dbm"] - 0.5


def test_cubic_coefficient_gives_back_the_fitted_gain_curve():
    a1, c = 1.2 - 0.4j, -3.0 + 1.0j
    a3 = model.cubic(a1, c)
    amplitude = 0.05
    assert a1 + 0.75 * a3 * amplitude ** 2 == pytest.approx(a1 * (1 + c * amplitude ** 2))


def test_noise_density_refers_each_block_to_the_source():
    # only the source's own noise at the drain: NF 3.01 dB
    kt4r = 4 * 1.380649e-23 * 290 * 50
    gm, z, a = 0.04, 50.0, 0.75
    en2 = model.noise_density(gm, z, a, kt4r * gm ** 2, 0.0, z, 0.0)
    assert en2 == pytest.approx(kt4r)
    assert model.noise_figure_db(en2) == pytest.approx(10 * numpy.log10(2), abs=1e-6)
    # a tank noise current equal to the stage's doubles the added noise, and the
    # follower's output noise is divided by the whole gain
    assert model.noise_density(gm, z, a, kt4r * gm ** 2, kt4r * gm ** 2 * z ** 2, z, 0.0) == \
        pytest.approx(2 * kt4r)
    assert model.noise_density(gm, z, a, 0.0, 0.0, z, kt4r * (gm * z * a) ** 2) == \
        pytest.approx(kt4r)


def test_parameter_file_order_and_a_bad_value():
    a1 = [(1.5 + 0.95j) * (50 - k) / 41 for k in range(32)]
    a3 = [-7.28 - 1.59j] * 32
    en2 = [1.2e-18] * 32
    text = model.parameters(1, 9, a1, a3, en2)
    lines = text.splitlines()
    assert lines[:2] == ["code 1", "trim 9"]
    assert len(lines) == 34
    assert [int(line.split()[0]) for line in lines[2:]] == list(range(32))
    assert all(len(line.split()) == 6 for line in lines[2:])
    assert float(lines[2 + 9].split()[1]) == pytest.approx(1.5)
    assert float(lines[2 + 31].split()[4]) == pytest.approx(-1.59)
    with pytest.raises(model.ModelError, match="a3_re of code 4"):
        model.parameters(0, 9, a1, a3[:4] + [complex(numpy.nan, 0)] + a3[5:], en2)
    with pytest.raises(model.ModelError, match="32 entries"):
        model.parameters(0, 9, a1[:31], a3, en2)
    with pytest.raises(model.ModelError, match="gain code 32"):
        model.parameters(0, 32, a1, a3, en2)
    with pytest.raises(model.ModelError, match="bank code 4"):
        model.parameters(4, 9, a1, a3, en2)


def test_the_trimmed_code_sets_the_input_decks_bits_lowest_first():
    assert model.bits(0) == [0, 0, 0, 0, 0]
    assert model.bits(22) == [0, 1, 1, 0, 1]
    assert model.bits(31) == [1, 1, 1, 1, 1]
    assert model.code_bits(9) == ".param tbit0=1 tbit1=0 tbit2=0 tbit3=1 tbit4=0"
    for code in range(32):
        assert sum(bit << n for n, bit in enumerate(model.bits(code))) == code
    with pytest.raises(model.ModelError, match="gain code 32"):
        model.bits(32)


def test_steered_fraction_is_against_code_0():
    gm = [0.05 * (50 - k) / 50 * (1 + 0.001j * k) for k in range(32)]
    share = model.fraction(gm)
    assert share[0] == 1
    assert abs(share[10]) == pytest.approx(40 / 50, rel=1e-4)
    assert numpy.angle(share[10]) == pytest.approx(0.01, rel=1e-3)
    assert model.ideal_fraction(31) == pytest.approx(19 / 50)


def test_schematic_core_is_told_from_the_extracted_one():
    extracted = (CASES / "wiring_core.spice").read_text()
    assert not model.schematic(extracted)
    drawn = """.subckt lna_core RFIN SRC TANK RF_OUT IREF B0 B1 T0 T1 T2 T3 T4 VDD VSS
XIN RFIN VB VC SRC TANK T0 T1 T2 T3 T4 VDD VSS lna_input
XBI IREF VB VC VBSF VDD VSS lna_bias
XTK TANK B0 B1 VDD VSS lna_tank
XBF TANK RF_OUT VBSF VDD VSS lna_buffer
.ends lna_core
"""
    assert model.schematic(drawn)
    # an extracted cell with a device named like a block's instance is still extracted
    assert not model.schematic(extracted.replace("X0 TANK", "XIN TANK"))
    with pytest.raises(model.ModelError, match="no .ends"):
        model.schematic(drawn.replace(".ends lna_core", ""))


def test_the_trim_bits_and_gate_lines_are_in_the_input_deck():
    # a capacitor from M1's drain to a gate line goes to the input deck with both ends
    found = [("xin_x", "xin_tg4", 2e-15), ("xin_x", "t3", 1e-16), ("xin_g", "xin_dg0", 1e-16)]
    lines = model.place(found)
    assert lines["input"] == ["cwire0 xin.x xin.tg4 2e-15", "cwire1 xin.x t3 1e-16",
                              "cwire2 xin.g xin.dg0 1e-16"]


def test_describing_function_interpolates_on_log_amplitude():
    measured = numpy.array([0.01, 0.02, 0.04])
    gains = numpy.array([1.0, 0.9, 0.7 + 0.1j])
    read = model.describing([0.005, 0.02, 0.04], measured, gains)
    assert read == pytest.approx([1.0, 0.9, 0.7 + 0.1j])
    assert model.describing([numpy.sqrt(0.02 * 0.04)], measured, gains)[0] == pytest.approx(0.8 + 0.05j)
    with pytest.raises(model.ModelError, match="above"):
        model.describing([0.05], measured, gains)


def test_envelope_holds_each_step_from_its_zero_crossing():
    line = model.envelope([0.1, 0.2], 20e-9, 30, 2.44e9)
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [0.0, 0.0, 0.1, 0.1, 0.2, 0.2]
    assert times[2] == pytest.approx(20e-9)
    assert times[4] == pytest.approx(20e-9 + 30 / 2.44e9)


def known_entries():
    # the known file read here on its own: bank code, trim and {t: (a1, a3, en2)}
    lines = (CASES / "model_known.params").read_text().splitlines()
    code, trim = int(lines[0].split()[1]), int(lines[1].split()[1])
    table = {}
    for line in lines[2:]:
        t, a1_re, a1_im, a3_re, a3_im, en2 = line.split()
        table[int(t)] = (complex(float(a1_re), float(a1_im)), complex(float(a3_re), float(a3_im)),
                         float(en2))
    return code, trim, table


def test_icarus_bench_reads_the_known_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    params = tmp_path / "lna_model.params"
    shutil.copy(CASES / "model_known.params", params)
    _, trim, table = known_entries()
    figures = model.icarus(params, tmp_path, names=("code", "s21_db", "iip3_2tone_dbm"))
    # at the trim, a1 = 1.5 + 0.95j and a3 at 160 degrees from it, intercept -1.00 dBm
    assert figures["code"] == trim == 9
    assert figures["s21_db"] == pytest.approx(20 * numpy.log10(2 * abs(1.5 + 0.95j)), abs=0.01)
    assert figures["iip3_2tone_dbm"] == pytest.approx(-1.0, abs=0.1)
    # every code's S21 on its entry, within 5 rms of the short window's noise (0.003 dB);
    # the known entries steer (50 - t) / 50 of the current, so the ratios are those
    for t in range(32):
        assert figures[f"s21_t{t}_db"] == pytest.approx(20 * numpy.log10(2 * abs(table[t][0])), abs=0.015)
        assert abs(table[t][0] / table[trim][0]) == pytest.approx((50 - t) / (50 - trim), rel=1e-8)
    params.write_text(params.read_text().replace("trim", "trims"))
    with pytest.raises(model.ModelError, match="vvp failed"):
        model.icarus(params, tmp_path)


def test_icarus_bench_drives_the_code_it_is_given(tmp_path):
    params = tmp_path / "lna_model.params"
    shutil.copy(CASES / "model_known.params", params)
    _, _, table = known_entries()
    figures = model.icarus(params, tmp_path, names=("code", "s21_db", "iip3_2tone_dbm"),
                           overrides=[("CODE", 31)])
    assert figures["code"] == 31
    assert figures["s21_db"] == pytest.approx(20 * numpy.log10(2 * abs(table[31][0])), abs=0.01)
    # (4/3) |a1/a3| as the EMF amplitude squared of the 50 ohm source
    iip3 = 10 * numpy.log10(4 / 3 * abs(table[31][0] / table[31][1]) / (8 * 50) / 1e-3)
    assert figures["iip3_2tone_dbm"] == pytest.approx(iip3, abs=0.1)


def check_bench(folder):
    # the check bench's model, compiled once, reading lna_model.params from where it runs
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    binary = folder / "lna_model_twotone_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "lna_model_twotone_tb",
                             '-Plna_model_twotone_tb.PARAMS="lna_model.params"',
                             str(model.MODEL / "lna_model.sv"),
                             str(model.MODEL / "lna_model_twotone_tb.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


BAD = {
    "code key": (field(1, 0, "bank"), r"line 1 must be 'code <0\.\.3>' alone"),
    "code out of range": (field(1, 1, "4"), r"line 1: code 4 is not 0\.\.3"),
    "trim missing": (lambda lines: lines[:1] + lines[2:], r"line 2 must be 'trim <0\.\.31>' alone"),
    "trim not an integer": (field(2, 1, "9.5"), r"line 2 must be 'trim <0\.\.31>' alone"),
    "trim out of range": (field(2, 1, "32"), r"line 2: trim 32 is not 0\.\.31"),
    "last line missing": (lambda lines: lines[:-1], r"line 34 is missing, the entry of code 31 is due"),
    "lines swapped": (lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
                      r"line 6 is out of order: code 4 where code 3 is due"),
    "number missing": (lambda lines: lines[:9] + [" ".join(lines[9].split()[:-1])] + lines[10:],
                       r"line 10 must be 't a1_re a1_im a3_re a3_im en2' alone, read 5 fields"),
    "extra word": (lambda lines: lines[:20] + [lines[20] + " dB"] + lines[21:],
                   r"line 21 must be 't a1_re a1_im a3_re a3_im en2' alone, read 7 fields"),
    "overflow": (field(8, 3, "1.0e999"), r"line 8: a value is not finite"),
    "a1 zero": (lambda lines: field(14, 2, "0.0")(field(14, 1, "0.0")(lines)), r"line 14: a1 is zero"),
    "en2 negative": (field(30, 5, "-1.0e-18"), r"line 30: en2 is negative"),
    "line after the last entry": (lambda lines: lines + ["32 1.0 0.0 -1.0 0.0 1.0e-18"],
                                  r"line 35 follows the last entry"),
}


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lna_model")
    return folder, check_bench(folder)


@pytest.mark.parametrize("case", BAD)
def test_a_bad_parameter_file_stops_the_model_with_its_message(compiled, case):
    folder, binary = compiled
    change, message = BAD[case]
    lines = (CASES / "model_known.params").read_text().splitlines()
    run = folder / re.sub(r"\W+", "_", case)
    run.mkdir()
    (run / "lna_model.params").write_text("\n".join(change(lines)) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=run, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "FATAL" in output
    assert re.search(r"lna_model: lna_model\.params " + message, output), output


def test_stage_fit_reads_a_known_cubic_through_the_tone_fit():
    # a sanity check that the ladder the model bench composes is one the tone fit accepts
    amplitude = model.emf_amplitude(POWERS)
    gains = 1.5 * (1 - 9.0 * amplitude ** 2)
    fit = tone.fit(POWERS, gains)
    assert fit["iip3_dbm"] == pytest.approx(10 * numpy.log10(1 / 9.0 / 400 / 1e-3), abs=0.05)
