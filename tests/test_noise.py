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


def swept(text, noise_points=26, ac_points=26):
    # the one-point runs as sweeps over 2.0-3.0 GHz; 26 points put one at 2.44 GHz
    runs = [("noise v(port2) vemf lin 1 2.44e9 2.44e9\nwrite noise.raw",
             f"noise v(port2) vemf lin {noise_points} 2.0e9 3.0e9\nsetplot previous\n"
             f"write noise.raw"),
            ("ac lin 1 2.44e9 2.44e9", f"ac lin {ac_points} 2.0e9 3.0e9")]
    for old, new in runs:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


def sweep_plots(folder):
    noise_plot = rawfile.find(rawfile.read(folder / "noise.raw"), "frequency",
                              "onoise_spectrum", "inoise_spectrum")
    ac_plot = rawfile.find(rawfile.read(folder / "noise_ac.raw"), "frequency", "v(port2)")
    return noise_plot, ac_plot


def test_sweep_reads_the_pad_at_every_point(tmp_path):
    folder = simulate(swept(deck("pad_noise.sp", temp=16.85)), tmp_path)
    noise_plot, ac_plot = sweep_plots(folder)
    frequency, nf_db = noise.noise_figures(noise_plot, ac_plot)
    assert len(frequency) == 26
    assert frequency[0] == pytest.approx(2.0e9) and frequency[-1] == pytest.approx(3.0e9)
    assert nf_db == pytest.approx(numpy.full(26, 6.0), abs=0.01)
    # the same code path as the one-point figure
    index = numpy.flatnonzero(numpy.isclose(frequency, 2.44e9, rtol=1e-9))
    assert len(index) == 1
    assert nf_db[index[0]] == noise.noise_figure(noise_plot, ac_plot, 2.44e9)


def test_sweep_on_other_grids_fails(tmp_path):
    folder = simulate(swept(deck("pad_noise.sp"), ac_points=25), tmp_path)
    with pytest.raises(ValueError, match="different frequency grids"):
        noise.noise_figures(*sweep_plots(folder))


def test_sweep_with_a_bad_point_names_it(tmp_path):
    folder = simulate(swept(deck("pad_noise.sp")), tmp_path)
    noise_plot, ac_plot = sweep_plots(folder)
    ac_plot.vectors["v(port2)"] = ac_plot.vectors["v(port2)"].copy()
    ac_plot.vectors["v(port2)"][3] = numpy.nan
    with pytest.raises(ValueError, match="at 2.12e\\+09 Hz: gain"):
        noise.noise_figures(noise_plot, ac_plot)


def test_differential_pad(tmp_path):
    # a 6 dB pad a side between 100 ohm differential ports reads 6 dB; taken as a
    # 50 ohm source it would read about 8.43 dB
    folder = simulate(deck("pad_noise_differential.sp"), tmp_path)
    values = figures(post("kelvane.noise", folder, "--output", "vd", "--resistance", 100))
    assert values["nf_db"] == pytest.approx(6, abs=0.01)
    single = figures(post("kelvane.noise", folder, "--output", "vd"))
    assert single["nf_db"] == pytest.approx(10 * math.log10(1 + 2 * (10 ** 0.6 - 1)), abs=0.01)


def test_differential_pad_without_its_output_fails(tmp_path):
    folder = simulate(deck("pad_noise_differential.sp"), tmp_path)
    assert failed(post("kelvane.noise", folder, "--resistance", 100))
