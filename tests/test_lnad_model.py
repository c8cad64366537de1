import numpy
import pytest

from kelvane import lnad_model, model, rawfile, tone
from spice import CASES, figures, post, simulate
from test_tone import CYCLES, F0, SETTLE, STEPS, T0, arguments


class Plot:
    # the one-point vectors of an AC run, as kelvane.rawfile gives them
    def __init__(self, **vectors):
        self.vectors = {name.replace("_", "(", 1) + ")": numpy.array([value])
                        for name, value in vectors.items()}

    def vector(self, name):
        return self.vectors[name]


def test_wiring_places_each_capacitor_with_the_differential_blocks_nets():
    found = model.wiring((CASES / "wiring_lnad_core.spice").read_text(), lnad_model.CELL,
                         lnad_model.OWNER, lnad_model.REQUIRED)
    names = {(a, b) for a, b, _ in found}
    assert ("b0", "b1") not in names and ("vb", "vc") not in names
    lines = model.place(found, lnad_model.NODES, lnad_model.OWNER)

    def nodes(block):
        return {tuple(line.split()[1:3]) for line in lines[block]}
    assert ("rfinp", "xin.xhp.g") in nodes("input")
    assert ("dp", "xin.xhp.x") in nodes("input")
    assert ("xin.xhp.x", "xin.ta") in nodes("input")
    assert ("tankp", "tankn") in nodes("tank")
    assert ("tankn", "0") in nodes("tank")
    assert ("tankp", "vdd") in nodes("tank")
    assert ("0", "xtk.n0p") in nodes("tank")
    assert ("xbf.xbp.g", "inp") in nodes("buffer")
    assert ("outn", "0") in nodes("buffer")
    assert sum(len(block) for block in lines.values()) == 11


def test_a_core_without_wiring_at_one_side_fails():
    text = (CASES / "wiring_lnad_core.spice").read_text()
    text = "\n".join(line for line in text.splitlines() if "RF_OUTN" not in line
                     or line.startswith(".subckt"))
    with pytest.raises(model.ModelError, match="rf_outn"):
        model.wiring(text, lnad_model.CELL, lnad_model.OWNER, lnad_model.REQUIRED)


def test_differential_current_and_voltage_follow_ngspice_signs():
    # the pair draws 10 mA from DP and gives 10 mA to DN: ngspice reads -10 and +10 mA
    plot = Plot(i_vdp=-0.01, i_vdn=0.01)
    assert lnad_model.drawn(plot, "i(vdp)", "i(vdn)") == pytest.approx(0.01)
    plot = Plot(v_port3=0.3 + 0.1j, v_port4=-0.3 - 0.1j)
    assert lnad_model.across(plot, "v(port3)", "v(port4)") == pytest.approx(0.6 + 0.2j)
    # a shunt of y a side is y/2 across the pair; a floating one, itself
    assert lnad_model.drawn(Plot(i_vdp=-0.02 * 0.5, i_vdn=-0.02 * -0.5),
                            "i(vdp)", "i(vdn)") == pytest.approx(0.01)


def test_fraction_is_each_setting_against_the_highest_and_trim_picks_the_most_gain():
    gm = {3: 0.026, 2: 0.013 * numpy.exp(0.01j), 1: 0.0065, 0: 0.00326}
    share = lnad_model.fraction(gm)
    assert share[3] == 1
    assert abs(share[2]) == pytest.approx(0.5)
    assert abs(share[0]) == pytest.approx(0.1254, abs=1e-4)
    a1 = {3: [1.8, -1.9j, 1.5, 1.2], 2: [9.0] * 4, 1: [0.1] * 4, 0: [0.1] * 4}
    assert lnad_model.trimmed(a1) == 1


def test_step_error_is_the_worst_of_the_three_steps():
    s21 = {3: 11.0, 2: 5.0, 1: -1.3, 0: -7.0}
    assert lnad_model.steps_db(s21) == pytest.approx([6.0, 6.3, 5.7])
    assert lnad_model.step_error(s21) == pytest.approx(0.3206, abs=1e-4)
    assert lnad_model.s21_db(-1.5) == pytest.approx(20 * numpy.log10(3.0))


def test_describing_function_holds_below_the_ladder_and_refuses_above_it():
    measured = numpy.array([0.01, 0.02, 0.04, 0.08])
    gains = numpy.array([0.6, 0.6, 0.58 - 0.01j, 0.5 - 0.04j])
    read = lnad_model.describing([0.001, 0.02, 0.04 * numpy.sqrt(2)], measured, gains)
    assert read[0] == pytest.approx(0.6)
    assert read[1] == pytest.approx(0.6)
    assert read[2] == pytest.approx(0.54 - 0.025j)
    with pytest.raises(model.ModelError, match="above"):
        lnad_model.describing([0.1], measured, gains)
    with pytest.raises(model.ModelError, match="rise"):
        lnad_model.describing([0.01], measured[::-1], gains)


def test_parameter_file_has_the_trim_and_sixteen_ordered_entries():
    a1 = {g: [0.1 * (g + 1) + 0.01j * b for b in range(4)] for g in range(4)}
    a3 = {g: [-a * 2 for a in a1[g]] for g in range(4)}
    en2 = {g: [1e-18 * (4 - g)] * 4 for g in range(4)}
    lines = lnad_model.parameters(2, a1, a3, en2).splitlines()
    assert lines[0] == "trim 2"
    assert len(lines) == 17
    assert [tuple(map(int, line.split()[:2])) for line in lines[1:]] == [
        (g, b) for g in (3, 2, 1, 0) for b in range(4)]
    assert float(lines[1].split()[2]) == pytest.approx(0.4)
    assert float(lines[-1].split()[-1]) == pytest.approx(4e-18)
    a3[1][2] = complex("nan")
    with pytest.raises(model.ModelError, match="setting 1, code 2"):
        lnad_model.parameters(2, a1, a3, en2)


def test_the_written_file_runs_in_the_models_two_tone_bench(tmp_path):
    # the interface between the bench's writer and the model's reader: Sdd21 of the
    # trimmed code in each setting, and IIP3 = (4/3)|a1/a3| from a clean cubic
    a1 = {g: [complex(0.14 * 2 ** g, -0.03 * 2 ** g) * (1 - 0.2 * abs(b - 1)) for b in range(4)]
          for g in range(4)}
    a3 = {g: [-a * (0.9 + 1.4 * (g == 0)) for a in a1[g]] for g in range(4)}
    en2 = {g: [2e-18 * 4 ** (3 - g)] * 4 for g in range(4)}
    params = tmp_path / "lnad_model.params"
    params.write_text(lnad_model.parameters(1, a1, a3, en2))
    figures = model.icarus(params, tmp_path, "lnad", lnad_model.FIGURES, [("BANK", 1)])
    for g in range(4):
        assert figures[f"s21_g{g}_db"] == pytest.approx(lnad_model.s21_db(a1[g][1]), abs=0.02)
    assert figures["step_err_db"] == pytest.approx(0.0, abs=0.03)
    for name, g in (("iip3_high_dbm", 3), ("iip3_low_dbm", 0)):
        amplitude2 = 4 / 3 * abs(a1[g][1] / a3[g][1])
        expected = 10 * numpy.log10(amplitude2 / (8 * 100) / 1e-3)
        assert figures[name] == pytest.approx(expected, abs=0.15)


def test_whole_circuit_tone_reads_as_the_tone_bench_reads_it(tmp_path):
    # the model bench's whole-circuit tones give the linearity rows' figures: its fit of a
    # differential ladder must print what kelvane.tone --differential prints, to its digits
    folder = simulate((CASES / "tone_differential.sp").read_text(), tmp_path)
    plot = rawfile.find(rawfile.read(folder / "tone.raw"), "time")
    result = lnad_model.tone_fit(plot, (F0, T0, STEPS, CYCLES, SETTLE), fit=tone.fit)
    printed = figures(post("kelvane.tone", folder, *arguments(), "--differential"))
    assert result["iip3_dbm"] == pytest.approx(printed["iip3_dbm"], abs=1e-4)
    assert result["p1db_dbm"] == pytest.approx(printed["p1db_dbm"], abs=1e-4)
