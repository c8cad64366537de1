import shutil

import numpy
import pytest

from kelvane import model, tone
from spice import CASES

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
    assert ("tank", "vdd") in nodes("tank")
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
    text = model.parameters(1, 1.5 + 0.95j, -7.28 - 1.59j, 1.2e-18)
    assert [line.split()[0] for line in text.splitlines()] == \
        ["code", "a1_re", "a1_im", "a3_re", "a3_im", "en2"]
    assert text.splitlines()[0] == "code 1"
    assert float(text.splitlines()[4].split()[1]) == pytest.approx(-1.59)
    with pytest.raises(model.ModelError, match="a3_re"):
        model.parameters(0, 1.0, complex(numpy.nan, 0), 1e-18)


def test_envelope_holds_each_step_from_its_zero_crossing():
    line = model.envelope([0.1, 0.2], 20e-9, 30, 2.44e9)
    values = [float(v) for v in line[line.index("(") + 1:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert levels == [0.0, 0.0, 0.1, 0.1, 0.2, 0.2]
    assert times[2] == pytest.approx(20e-9)
    assert times[4] == pytest.approx(20e-9 + 30 / 2.44e9)


def test_icarus_bench_reads_the_known_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    params = tmp_path / "lna_model.params"
    shutil.copy(CASES / "model_known.params", params)
    figures = model.icarus(params, tmp_path)
    # a1 = 1.5 + 0.95j and a3 at 160 degrees from it, intercept -1.00 dBm
    assert figures["s21_db"] == pytest.approx(20 * numpy.log10(2 * abs(1.5 + 0.95j)), abs=0.01)
    assert figures["iip3_2tone_dbm"] == pytest.approx(-1.0, abs=0.1)
    params.write_text(params.read_text().replace("a3_re", "a3_real"))
    with pytest.raises(model.ModelError, match="vvp failed"):
        model.icarus(params, tmp_path)


def test_stage_fit_reads_a_known_cubic_through_the_tone_fit():
    # a sanity check that the ladder the model bench composes is one the tone fit accepts
    amplitude = model.emf_amplitude(POWERS)
    gains = 1.5 * (1 - 9.0 * amplitude ** 2)
    fit = tone.fit(POWERS, gains)
    assert fit["iip3_dbm"] == pytest.approx(10 * numpy.log10(1 / 9.0 / 400 / 1e-3), abs=0.05)
