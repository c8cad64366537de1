import numpy
import pytest

from kelvane import mixedmode
from spice import CASES, deck, failed, figures, post, simulate

BAND = numpy.linspace(2.401e9, 2.495e9, 11)
WIDE = 10 ** numpy.arange(7, 10.0001, 0.1)
CENTRE = 2.44e9
SIX = 20 * numpy.log10(2)
NAMES = ["sdd21_min_db", "sdd21_max_db", "sdd21_g0_db", "sdd21_g1_db", "sdd21_g2_db",
         "sdd21_g3_db", "step_err_db", "step_min_db", "step_max_db", "sdd11_max_db",
         "mode_rejection_db", "mode_rejection_centre_db", "k_dd_min", "delta_dd_max", "k_cc_min", "delta_cc_max"]


def db(values):
    return 20 * numpy.log10(numpy.abs(values))


def rollett(s11, s12, s21, s22):
    delta = numpy.abs(s11 * s22 - s12 * s21)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + delta ** 2) / (2 * numpy.abs(s12 * s21))
    return k, delta


def levels(steps):
    return 10 ** (numpy.cumsum([0, *steps]) / 20)


def forward(frequency, s21, level, pole=2.44e9):
    return s21 * level / (1 + 1j * frequency / pole)


def expected(s11=0.2, s12=0.1, s21a=-3, s21b=-3, s22=0.3, cross=0, steps=(SIX,) * 3):
    # each mode's two-port in closed form: Sdd21 = Scc21 = (S21a + S21b)/2,
    # Sdc21 = (S21a - S21b)/2, Sdd11 = s11 - cross, Scc11 = s11 + cross
    mean, half = (s21a + s21b) / 2, (s21a - s21b) / 2
    top = db(forward(BAND, mean, levels(steps)[-1]))
    centre = [db(forward(CENTRE, mean, level)) for level in levels(steps)]
    values = {"sdd21_min_db": top.min(), "sdd21_max_db": top.max(),
              **{f"sdd21_g{g}_db": centre[g] for g in range(4)},
              "step_err_db": max(abs(step - SIX) for step in steps),
              "step_min_db": min(steps), "step_max_db": max(steps),
              "sdd11_max_db": db(s11 - cross)}
    for mode, reflection in (("dd", s11 - cross), ("cc", s11 + cross)):
        found = [rollett(reflection, s12, forward(WIDE, mean, level), s22)
                 for level in levels(steps)]
        values[f"k_{mode}_min"] = min(k.min() for k, _ in found)
        values[f"delta_{mode}_max"] = max(delta.max() for _, delta in found)
    if half:
        values["mode_rejection_db"] = values["mode_rejection_centre_db"] = db(mean / half)
    return values


def check(values, wanted):
    assert list(values) == NAMES
    for name, value in wanted.items():
        assert values[name] == pytest.approx(value, abs=2e-4), name


@pytest.fixture(scope="module")
def balanced(tmp_path_factory):
    return simulate((CASES / "pair_sp.sp").read_text(), tmp_path_factory.mktemp("pair"))


def test_balanced_pair_is_its_half(balanced):
    values = figures(post("kelvane.lnad_sp", balanced))
    check(values, expected())
    # Sdc21 reads at its floor, 1e-15 or -300 dB
    for name in ("mode_rejection_db", "mode_rejection_centre_db"):
        assert values[name] == pytest.approx(expected()["sdd21_g0_db"] + 300, abs=0.2)
    block = mixedmode.blocks(mixedmode.load(balanced, "lnad_band_g3"))
    assert numpy.allclose(block["dd"][:, 1, 0], forward(BAND, -3, 8), rtol=1e-9)
    assert numpy.allclose(block["dd"][:, 0, 0], 0.2)
    assert numpy.allclose(block["dd"][:, 0, 1], 0.1)
    assert numpy.allclose(block["dd"][:, 1, 1], 0.3)
    assert numpy.allclose(block["cc"], block["dd"], rtol=1e-9)
    assert numpy.abs(block["dc"]).max() < 1e-12
    assert numpy.abs(block["cd"]).max() < 1e-12


def test_unbalanced_pair(tmp_path):
    values = figures(post("kelvane.lnad_sp", simulate(
        deck("pair_sp.sp", s21b=-2.4, cross=0.05), tmp_path)))
    wanted = expected(s21b=-2.4, cross=0.05)
    check(values, wanted)
    # Sdd21/Sdc21 = 2.7/0.3 at every frequency and setting
    assert values["mode_rejection_db"] == pytest.approx(20 * numpy.log10(9), abs=1e-3)
    # the inputs' coupling shows in opposite directions in the two modes
    assert values["k_cc_min"] != pytest.approx(values["k_dd_min"], abs=1e-3)
    block = mixedmode.blocks(mixedmode.load(tmp_path, "lnad_band_g1"))
    assert numpy.allclose(block["dc"][:, 1, 0], forward(BAND, -0.3, 2), rtol=1e-9)
    assert numpy.allclose(block["dd"][:, 0, 0], 0.15)
    assert numpy.allclose(block["cc"][:, 0, 0], 0.25)


def test_mode_rejection_at_the_centre(tmp_path):
    # half b's pole 10 % above half a's: Sdc21 grows with frequency, so the rejection
    # at 2.44 GHz lies above its band minimum, at the upper edge
    values = figures(post("kelvane.lnad_sp", simulate(
        deck("pair_sp.sp", fcb=2.684e9), tmp_path)))

    def rejection(frequency):
        a, b = forward(frequency, -3, 1), forward(frequency, -3, 1, pole=2.684e9)
        return db((a + b) / (a - b))

    assert values["mode_rejection_centre_db"] == pytest.approx(rejection(CENTRE), abs=2e-3)
    assert values["mode_rejection_db"] == pytest.approx(rejection(BAND[-1]), abs=2e-3)
    assert values["mode_rejection_db"] < values["mode_rejection_centre_db"] - 0.1


@pytest.mark.parametrize("steps", [(6.02, 6.5, 5.2), (5.2, 6.5, 6.02)])
def test_uneven_steps_in_either_order(steps, tmp_path):
    text = deck("pair_sp.sp", step1=steps[0], step2=steps[1], step3=steps[2])
    values = figures(post("kelvane.lnad_sp", simulate(text, tmp_path)))
    check(values, expected(steps=steps))
    assert values["step_err_db"] == pytest.approx(SIX - 5.2, abs=1e-4)
    assert values["step_min_db"] == pytest.approx(5.2, abs=1e-4)
    assert values["step_max_db"] == pytest.approx(6.5, abs=1e-4)


def test_twice_the_gain(balanced, tmp_path):
    base = figures(post("kelvane.lnad_sp", balanced))
    values = figures(post("kelvane.lnad_sp", simulate(
        deck("pair_sp.sp", s21a=-6, s21b=-6), tmp_path)))
    check(values, expected(s21a=-6, s21b=-6))
    for name in ("sdd21_min_db", "sdd21_max_db", "sdd21_g0_db", "sdd21_g3_db"):
        assert values[name] - base[name] == pytest.approx(SIX, abs=1e-3), name
    assert values["step_err_db"] == pytest.approx(base["step_err_db"], abs=1e-4)


def test_missing_port_run_fails(balanced, tmp_path):
    for path in balanced.glob("lnad_*.raw"):
        if path.name != "lnad_wide_g2_p3.raw":
            (tmp_path / path.name).write_bytes(path.read_bytes())
    result = post("kelvane.lnad_sp", tmp_path)
    assert failed(result)
    assert "lnad_wide_g2_p3.raw" in result.stderr


def test_garbled_port_run_fails(balanced, tmp_path):
    for path in balanced.glob("lnad_*.raw"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    data = (tmp_path / "lnad_band_g1_p4.raw").read_bytes()
    (tmp_path / "lnad_band_g1_p4.raw").write_bytes(data[:len(data) - 40])
    assert failed(post("kelvane.lnad_sp", tmp_path))
    (tmp_path / "lnad_band_g1_p4.raw").write_bytes(data.replace(b"Flags:", b"Flogs:"))
    assert failed(post("kelvane.lnad_sp", tmp_path))


def test_short_or_narrow_band_fails(tmp_path):
    text = (CASES / "pair_sp.sp").read_text()
    sweep = "ac lin 11 2.401e9 2.495e9"
    for name, changed, message in (("few", "ac lin 4 2.401e9 2.495e9", "fewer than 5"),
                                   ("narrow", "ac lin 11 2.401e9 2.4835e9", "does not cover")):
        folder = tmp_path / name
        folder.mkdir()
        result = post("kelvane.lnad_sp", simulate(text.replace(sweep, changed), folder))
        assert failed(result), name
        assert message in result.stderr, name
