import math

import numpy
import pytest

from kelvane import noise, rawfile
from spice import deck, failed, figures, post, simulate

CORNERS = {"tt": 27, "ss_hot": 85, "ss_cold": -40, "ff_cold": -40}


def pad_figure(loss_db, temperature):
    loss = 10 ** (loss_db / 10)
    return 10 * math.log10(1 + (loss - 1) * (temperature + 273.15) / 290)


def squared(text):
    return text.replace("set num_threads=1", "set num_threads=1\nset sqrnoise")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("units", ["density", "sqrnoise"])
def test_pad_at_each_corner(corner, units, tmp_path):
    text = deck("pad_noise.sp", temp=CORNERS[corner])
    folder = simulate(squared(text) if units == "sqrnoise" else text, tmp_path)
    kind = rawfile.read(folder / "noise.raw")[0].types["onoise_spectrum"]
    assert kind == ("voltage^2-density" if units == "sqrnoise" else "voltage-density")
    values = figures(post("kelvane.noise", folder))
    assert list(values) == ["nf_db"]
    assert values["nf_db"] == pytest.approx(pad_figure(6, CORNERS[corner]), abs=0.05)


def test_twice_the_loss(tmp_path):
    # 3 dB and 6 dB pads at 290 K read their loss as the figure
    figure = {}
    for loss_db in (3, 6):
        folder = tmp_path / str(loss_db)
        folder.mkdir()
        simulate(deck("pad_noise.sp", loss_db=loss_db, temp=16.85), folder)
        figure[loss_db] = figures(post("kelvane.noise", folder))["nf_db"]
    assert figure[3] == pytest.approx(3, abs=0.01)
    assert figure[6] == pytest.approx(6, abs=0.01)


def test_ac_run_from_another_drive_fails(tmp_path):
    # an AC run driven by 2 V reads twice the gain the noise run referred its input to
    text = deck("pad_noise.sp").replace("ac lin 1", "alter vemf acmag = 2\nac lin 1")
    assert failed(post("kelvane.noise", simulate(text, tmp_path)))


def test_ac_run_of_another_node_fails(tmp_path):
    text = deck("pad_noise.sp").replace("write noise_ac.raw frequency v(port2)",
                                        "let port2 = v(middle)\n"
                                        "write noise_ac.raw frequency port2")
    folder = simulate(text, tmp_path)
    path = folder / "noise_ac.raw"
    path.write_bytes(path.read_bytes().replace(b"\tport2\t", b"\tv(port2)\t"))
    result = post("kelvane.noise", folder)
    assert failed(result) and "differ" in result.stderr


def test_missing_noise_file_fails(tmp_path):
    folder = simulate(deck("pad_noise.sp"), tmp_path)
    (folder / "noise.raw").unlink()
    assert failed(post("kelvane.noise", folder))


def test_current_density_is_refused():
    plot = rawfile.Plot(title="", name="Noise Spectral Density Curves", complex=False)
    plot.vectors = {"onoise_spectrum": numpy.array([1e-12])}
    plot.types = {"onoise_spectrum": "current-density"}
    with pytest.raises(ValueError, match="not a voltage noise density"):
        noise.power_density(plot, "onoise_spectrum")
