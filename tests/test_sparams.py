import shutil

import numpy
import pytest

from kelvane import rawfile, sparams
from spice import CASES, deck, failed, figures, post, simulate

BAND = numpy.linspace(2.4e9, 2.4835e9, 11)
WIDE = 10 ** numpy.arange(7, 10.0001, 0.1)


def known(frequency, s11=0.2, s12=0.1, s21=-3, s22=0.3, pole=2.44e9):
    forward = s21 / (1 + 1j * frequency / pole)
    return s11, s12, forward, s22


def rollett(s11, s12, s21, s22):
    delta = numpy.abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * numpy.abs(s12 * s21))
    return k, delta


def expected(**values):
    s11, s12, s21, s22 = known(BAND, **values)
    band = 20 * numpy.log10(numpy.abs(s21))
    centre = 20 * numpy.log10(numpy.abs(known(numpy.array([2.44e9]), **values)[2][0]))
    k, delta = rollett(*known(WIDE, **values))
    return {"s21_min_db": band.min(), "s21_max_db": band.max(),
            "s11_max_db": 20 * numpy.log10(abs(s11)), "s21_db": centre,
            "k_min": k.min(), "delta_max": delta.max()}


@pytest.fixture(scope="module")
def twoport(tmp_path_factory):
    return simulate((CASES / "twoport_sp.sp").read_text(), tmp_path_factory.mktemp("sp"))


def test_known_two_port_through_post(twoport):
    values = figures(post("kelvane.sp", twoport))
    assert list(values) == ["s21_min_db", "s21_max_db", "s11_max_db", "s21_db", "k_min",
                            "delta_max"]
    for name, value in expected().items():
        assert values[name] == pytest.approx(value, abs=2e-4), name
    # the pole puts the lowest K at the lowest frequency, where |S21| is 3
    assert values["k_min"] == pytest.approx((0.87 + 0.36 ** 2) / 0.6, abs=1e-3)


def test_swapped_ports_read_the_reverse_path(twoport, tmp_path):
    # both the files and the port names exchanged: the same two-port seen backwards
    for stem in ("sp_band", "sp_wide"):
        for this, other in ((1, 2), (2, 1)):
            text = (twoport / f"{stem}_p{this}.raw").read_bytes()
            text = text.replace(b"v(port1)", b"v(portx)").replace(b"v(port2)", b"v(port1)")
            (tmp_path / f"{stem}_p{other}.raw").write_bytes(text.replace(b"v(portx)",
                                                                         b"v(port2)"))
    values = figures(post("kelvane.sp", tmp_path))
    assert values["s21_min_db"] == pytest.approx(-20, abs=1e-3)
    assert values["s21_max_db"] == pytest.approx(-20, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * numpy.log10(0.3), abs=1e-3)
    # K and |Delta| do not change when the ports change places
    assert values["k_min"] == pytest.approx(expected()["k_min"], abs=2e-4)
    assert values["delta_max"] == pytest.approx(expected()["delta_max"], abs=2e-4)


def test_files_in_the_wrong_order_are_not_read_as_the_circuit(twoport, tmp_path):
    # p1 holding the port 2 drive reads S21 = 1 + S22 and S11 = S12 - 1
    for stem in ("sp_band", "sp_wide"):
        shutil.copy(twoport / f"{stem}_p1.raw", tmp_path / f"{stem}_p2.raw")
        shutil.copy(twoport / f"{stem}_p2.raw", tmp_path / f"{stem}_p1.raw")
    values = figures(post("kelvane.sp", tmp_path))
    assert values["s21_min_db"] == pytest.approx(20 * numpy.log10(1.3), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * numpy.log10(0.9), abs=1e-3)


def test_twice_the_gain_and_a_sign(tmp_path):
    folder = simulate(deck("twoport_sp.sp", s21=-6, s11=-0.2), tmp_path)
    values = figures(post("kelvane.sp", folder))
    for name, value in expected(s21=-6, s11=-0.2).items():
        assert values[name] == pytest.approx(value, abs=2e-4), name
    assert values["s21_min_db"] == pytest.approx(expected()["s21_min_db"] + 6.0206, abs=1e-3)
    # a sign of S11 moves Delta = S11 S22 - S12 S21 from 0.06 + 0.3 to -0.06 + 0.3
    assert values["delta_max"] == pytest.approx(0.54, abs=1e-3)


def plot(frequency, port1, port2):
    result = rawfile.Plot(title="", name="AC Analysis", complex=True)
    result.vectors = {"frequency": numpy.asarray(frequency, dtype=float),
                      "v(port1)": numpy.asarray(port1, dtype=complex),
                      "v(port2)": numpy.asarray(port2, dtype=complex)}
    return result


def synthetic(frequency, s11, s12, s21, s22):
    ones = numpy.ones(len(frequency))
    return sparams.network(plot(frequency, (1 + s11) / 2 * ones, s21 / 2 * ones),
                           plot(frequency, s12 / 2 * ones, (1 + s22) / 2 * ones))


def test_rollett_closed_form_for_matched_ports():
    for s21 in (3, 6):
        net = synthetic(WIDE, 0, 0.1, s21, 0)
        k, delta = sparams.rollett(net.s)
        product = 0.1 * s21
        assert numpy.allclose(k, (1 + product ** 2) / (2 * product))
        assert numpy.allclose(delta, product)
    assert dict(sparams.wide_figures(synthetic(WIDE, 0, 0.1, 3, 0)))["k_min"] == \
        pytest.approx(1.09 / 0.6)


def test_k_picks_the_worst_frequency():
    s21 = numpy.full(len(WIDE), 3.0)
    s21[17] = 9.0
    ones = numpy.ones(len(WIDE))
    net = sparams.network(plot(WIDE, 0.5 * ones, s21 / 2), plot(WIDE, 0.05 * ones, 0.5 * ones))
    figures = dict(sparams.wide_figures(net))
    assert figures["k_min"] == pytest.approx((1 + 0.81) / 1.8)
    assert figures["delta_max"] == pytest.approx(0.9)


def test_unilateral_k_is_not_finite():
    with pytest.raises(ValueError, match="not finite"):
        sparams.wide_figures(synthetic(WIDE, 0, 0, 3, 0))


def test_a_nan_in_either_sweep_fails():
    ones = numpy.ones(len(BAND))
    broken = ones.copy()
    broken[3] = numpy.nan
    for pair in ((plot(BAND, broken, ones), plot(BAND, ones, ones)),
                 (plot(BAND, ones, ones), plot(BAND, ones, broken))):
        with pytest.raises(ValueError, match="not finite"):
            sparams.network(*pair)


def test_pair_on_different_grids_fails():
    ones = numpy.ones(len(BAND))
    with pytest.raises(ValueError, match="different frequency grids"):
        sparams.network(plot(BAND, ones, ones), plot(BAND * 1.001, ones, ones))
    with pytest.raises(ValueError, match="different frequency grids"):
        sparams.network(plot(BAND, ones, ones), plot(BAND[:-1], ones[:-1], ones[:-1]))


def test_short_or_narrow_band_fails():
    few = numpy.linspace(2.4e9, 2.4835e9, 4)
    with pytest.raises(ValueError, match="fewer than 5"):
        sparams.band_figures(synthetic(few, 0, 0.1, 3, 0))
    narrow = numpy.linspace(2.41e9, 2.4835e9, 11)
    with pytest.raises(ValueError, match="does not cover"):
        sparams.band_figures(synthetic(narrow, 0, 0.1, 3, 0))


def test_post_fails_on_mismatched_grid_and_missing_file(twoport, tmp_path):
    for name in ("sp_band_p1.raw", "sp_wide_p1.raw", "sp_wide_p2.raw"):
        shutil.copy(twoport / name, tmp_path / name)
    shutil.copy(twoport / "sp_wide_p2.raw", tmp_path / "sp_band_p2.raw")
    assert failed(post("kelvane.sp", tmp_path))
    (tmp_path / "sp_band_p2.raw").unlink()
    assert failed(post("kelvane.sp", tmp_path))
