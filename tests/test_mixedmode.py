import numpy
import pytest

from kelvane import mixedmode, rawfile

GRID = numpy.linspace(2.4e9, 2.5e9, 6)


def plot(frequency, column, complex_values=True):
    # the port voltages of one drive: column holds V1..V4
    result = rawfile.Plot(title="", name="AC Analysis", complex=complex_values)
    result.vectors["frequency"] = numpy.asarray(frequency, dtype=float)
    for j, value in enumerate(column, start=1):
        result.vectors[f"v(port{j})"] = numpy.full(len(frequency), value, dtype=complex)
    return result


def runs(s, frequency=GRID):
    # run k sees V_j = (S_jk + delta_jk) / 2
    s = numpy.asarray(s, dtype=complex)
    return [plot(frequency, (s[:, k] + numpy.eye(4)[:, k]) / 2) for k in range(4)]


def test_single_ended_matrix_is_read_back():
    s = numpy.arange(16).reshape(4, 4) / 40 + 0.01j
    net = mixedmode.network(runs(s))
    assert numpy.allclose(net.s, s)
    assert numpy.allclose(net.z0, 50)
    assert net.port_names == ["RF_INP", "RF_INN", "RF_OUTP", "RF_OUTN"]


def test_positive_input_into_negative_output():
    # S(RF_OUTN, RF_INP) = g alone: a differential input comes out negative, and a
    # common-mode input comes out differential and negative too (pairs 1 and 2 in the
    # usual order: Sdc21 = (S31 + S32 - S41 - S42) / 2 on ports 1..4)
    g = 0.8
    s = numpy.zeros((4, 4))
    s[3, 0] = g
    block = mixedmode.blocks(mixedmode.network(runs(s)))
    assert block["dd"][0, 1, 0] == pytest.approx(-g / 2)
    assert block["dc"][0, 1, 0] == pytest.approx(-g / 2)
    assert block["cd"][0, 1, 0] == pytest.approx(g / 2)
    assert block["cc"][0, 1, 0] == pytest.approx(g / 2)
    assert abs(block["dd"][0, 0, 1]) < 1e-12


def test_crossed_pair_inverts_the_difference_only():
    g = 2.0
    s = numpy.zeros((4, 4))
    s[3, 0] = s[2, 1] = g
    block = mixedmode.blocks(mixedmode.network(runs(s)))
    assert block["dd"][0, 1, 0] == pytest.approx(-g)
    assert block["cc"][0, 1, 0] == pytest.approx(g)
    assert abs(block["dc"][0, 1, 0]) < 1e-12


def test_mixed_mode_references_are_100_and_25_ohm():
    net = mixedmode.mixed(mixedmode.network(runs(numpy.zeros((4, 4)))))
    assert numpy.allclose(net.z0, [100, 100, 25, 25])


def test_unequal_inputs_reflect_in_each_mode():
    # the inputs couple to each other: S12 = S21 = x
    x = 0.3
    s = numpy.diag([0.1, 0.1, 0.2, 0.2]).astype(complex)
    s[0, 1] = s[1, 0] = x
    block = mixedmode.blocks(mixedmode.network(runs(s)))
    assert block["dd"][0, 0, 0] == pytest.approx(0.1 - x)
    assert block["cc"][0, 0, 0] == pytest.approx(0.1 + x)


def test_different_grids_fail():
    s = numpy.zeros((4, 4))
    plots = runs(s)
    plots[2] = runs(s, GRID * 1.001)[2]
    with pytest.raises(ValueError, match="different frequency grids"):
        mixedmode.network(plots)
    plots[2] = runs(s, GRID[:-1])[2]
    with pytest.raises(ValueError, match="different frequency grids"):
        mixedmode.network(plots)


def test_non_finite_voltage_fails():
    plots = runs(numpy.zeros((4, 4)))
    plots[3].vectors["v(port2)"][2] = numpy.nan
    with pytest.raises(ValueError, match="p4 v\\(port2\\) is not finite"):
        mixedmode.network(plots)


def test_real_plot_fails():
    plots = runs(numpy.zeros((4, 4)))
    plots[1] = plot(GRID, [0.5, 0, 0, 0], complex_values=False)
    with pytest.raises(ValueError, match="is real"):
        mixedmode.network(plots)


def test_three_runs_fail():
    with pytest.raises(ValueError, match="3 port runs"):
        mixedmode.network(runs(numpy.zeros((4, 4)))[:3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError, match="cannot read raw file"):
        mixedmode.load(tmp_path, "lnad_band_g0")
