import re
import shutil
from types import SimpleNamespace

import numpy
import pytest

from kelvane import lna_plots, lnad_plots, mode_plot, plot_common
from kelvane import post as post_module
from kelvane.rawfile import RawError
from spice import CASES, ROOT, deck, failed, figures, post, simulate, write_raw

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# S21 of each half at each corner in pair_sp.sp: ss_cold's is the smallest, so its Sdd21
# is the lowest and ss_cold is the worst corner
HALVES = {"tt": -3, "ss_hot": -2.6, "ss_cold": -2.2, "ff_cold": -3.5}
WORST = "ss_cold"
# tone_differential.sp's ladder: 36 steps of 8 cycles from 1 ns, IIP3 -5 dBm, a1 = 2
LADDER = "--t0 1e-9 --steps 36 --cycles 8 --settle 2"
# tone_differential.sp's IIP3 at each corner of each tone bench: the lowest is ss_hot's in
# the highest setting and ff_cold's in the lowest, neither of them WORST (the lowest Sdd21)
IIP3 = {"tone_high": {"tt": -5, "ss_hot": -7, "ss_cold": -6, "ff_cold": -4},
        "tone_low": {"tt": -5, "ss_hot": -4, "ss_cold": -6, "ff_cold": -7}}
LOWEST_IIP3 = {"tone_high": "ss_hot", "tone_low": "ff_cold"}
# an intercept so far above the ladder's top step (-10 dBm) that no step lies 0.05 dB down
FLAT_IIP3 = 40
BAND = numpy.linspace(2.401e9, 2.495e9, 11)
# the plot sweep added to pair_sp.sp, 100 MHz apart: 2.4 and 2.5 GHz lie just outside the band
PLOT = numpy.linspace(2.0e9, 3.0e9, 11)
# the step bench's times in signoff/lnad.toml
STEPS = (1e-6, 2.5e-6)
TONE = (1e-6, 50e-9)
F0 = 2.44e9
SETTLED = 10e-3
# the output over the EMF across each pair after each change: -6.02 and +12.04 dB
RATIOS = (0.25, 2.0)
GLITCH = 0.1e-3


def cells(folder, source="lnad_core, extracted by Magic"):
    (folder / "cells.spice").write_text(f"* The cells of bench\n* {source}\n")


def forward(frequency, s21, level, pole=2.44e9):
    return s21 * level / (1 + 1j * frequency / pole)


def with_plot_sweep(text, sweep="ac lin 11 2.0e9 3.0e9"):
    # pair_sp.sp with the lnad sp bench's 2-3 GHz plot sweep after its wide sweep
    line = "write lnad_wide_g{$g}_p{$k}.raw frequency v(port1) v(port2) v(port3) v(port4)\n"
    assert text.count(line) == 1
    return text.replace(line, line + f"{sweep}\n" + line.replace("wide", "plot"))


@pytest.fixture(scope="module")
def sp_runs(tmp_path_factory):
    return {corner: simulate(with_plot_sweep(deck("pair_sp.sp", s21a=s21, s21b=s21)),
                             tmp_path_factory.mktemp(f"sp_{corner}"))
            for corner, s21 in HALVES.items()}


def swept_pad():
    # pad_noise_differential.sp's one-point runs as the lnad noise bench's plot sweep
    text = (CASES / "pad_noise_differential.sp").read_text()
    for old, new in (("noise v(port3,port4) vemfp lin 1 2.44e9 2.44e9\nwrite noise.raw",
                      "noise v(port3,port4) vemfp lin 11 2.0e9 3.0e9\nsetplot previous\n"
                      "write noise_sweep.raw all"),
                     ("ac lin 1 2.44e9 2.44e9", "ac lin 11 2.0e9 3.0e9"),
                     ("write noise_ac.raw", "write noise_sweep_ac.raw")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    return simulate(swept_pad(), tmp_path_factory.mktemp("noise"))


@pytest.fixture(scope="module")
def tone_run(tmp_path_factory):
    return simulate((CASES / "tone_differential.sp").read_text(),
                    tmp_path_factory.mktemp("tone"))


@pytest.fixture(scope="module")
def iip3_runs(tmp_path_factory):
    # one tone_differential.sp run for each IIP3 in IIP3, and one for FLAT_IIP3
    values = {value for corners in IIP3.values() for value in corners.values()} | {FLAT_IIP3}
    return {value: simulate(deck("tone_differential.sp", iip3_dbm=value),
                            tmp_path_factory.mktemp(f"tone_{value}"))
            for value in sorted(values)}


def by_corner(iip3_runs, values=IIP3):
    # each tone bench's run at each corner, from its IIP3 there
    return {bench: {corner: iip3_runs[value] for corner, value in corners.items()}
            for bench, corners in values.items()}


def step_raw(path, names=("time", "im1", "itank", "v(emfp)", "v(emfn)", "v(port3)", "v(port4)"),
             stop=4.1e-6):
    # 1 ns apart, 5 ps in the tone windows; M1's current dips to 0.4 of its final value
    # 10 ns after each change, the output steps by GLITCH for 5 ns at it, and the tone's
    # output over its EMF is RATIOS after each change
    coarse = numpy.arange(round(stop / 1e-9) + 1) * 1e-9
    fine = [start + TONE[0] + numpy.arange(round(TONE[1] / 5e-12) + 1) * 5e-12
            for start in STEPS]
    time = numpy.union1d(coarse, numpy.concatenate(fine))
    im1 = numpy.full_like(time, SETTLED)
    emf = numpy.zeros_like(time)
    output = numpy.zeros_like(time)
    for start, ratio in zip(STEPS, RATIOS):
        im1 *= numpy.interp(time - start, [0, 10e-9, 50e-9], [1, 0.4, 1])
        window = (time >= start + TONE[0]) & (time <= start + sum(TONE))
        emf[window] = 0.01 * numpy.sin(2 * numpy.pi * F0 * time[window])
        output[window] = ratio * emf[window]
        output += GLITCH * ((time >= start) & (time < start + 5e-9))
    vectors = {"time": time, "im1": im1, "itank": im1 / 2, "v(emfp)": emf / 2,
               "v(emfn)": -emf / 2, "v(port3)": output / 2, "v(port4)": -output / 2}
    return write_raw(path, {name: vectors[name] for name in names})


def config(tmp_path):
    # signoff/lnad.toml with the tone benches' ladders set to the case deck's
    text, count = re.subn(r"--t0 \S+ --steps \d+ --cycles \d+ --settle \d+", LADDER,
                          (ROOT / "signoff" / "lnad.toml").read_text())
    assert count >= 2
    path = tmp_path / "lnad.toml"
    path.write_text(text)
    return path


def runs(tmp_path, sp_runs, noise_run, tone_run, sp=CORNERS, noise=CORNERS,
         tones={"tone_high": CORNERS, "tone_low": CORNERS}, step=True):
    # tone_run is one run for every tone bench and corner, or a run for each as by_corner's
    spec = tmp_path / "spec"
    places = [("sp", corner, sp_runs[corner]) for corner in sp]
    places += [("noise", corner, noise_run) for corner in noise]
    for bench, corner, source in places:
        folder = spec / bench / corner
        shutil.copytree(source, folder)
        cells(folder)
    # the tone benches' decks as the model bench runs them: BENCH.raw in model/CORNER
    for bench, corners in tones.items():
        for corner in corners:
            source = tone_run[bench][corner] if isinstance(tone_run, dict) else tone_run
            folder = spec / lnad_plots.LNAD_TONE_RUNS / corner
            folder.mkdir(parents=True, exist_ok=True)
            cells(folder)
            shutil.copyfile(source / "tone.raw", folder / f"{bench}.raw")
    if step:
        folder = spec / "step" / "tt"
        folder.mkdir(parents=True)
        cells(folder)
        step_raw(folder / "step.raw")
    return spec


def test_whole_run_reads_with_the_worst_corner_from_the_data(tmp_path, sp_runs, noise_run,
                                                             tone_run):
    found = lnad_plots.read_lnad(runs(tmp_path, sp_runs, noise_run, tone_run), config(tmp_path))
    assert found.worst == WORST
    assert [corner.name for corner in found.settings] == list(CORNERS)
    for corner in found.settings:
        # the sdd21 row's figure, as the sp post prints it
        wanted = figures(post("kelvane.lnad_sp", sp_runs[corner.name]))["sdd21_min_db"]
        assert corner.sdd21_min_db == pytest.approx(wanted, abs=1e-4)
    assert [corner.name for corner in found.noise] == list(CORNERS)
    # each tone bench at every corner, so that its plot can pick the lowest IIP3
    assert {bench: [corner.name for corner in found.tones[bench]] for bench in found.tones} == \
        {"tone_high": list(CORNERS), "tone_low": list(CORNERS)}
    assert len(found.changes) == 2


@pytest.mark.parametrize("values, lowest", [
    (IIP3, LOWEST_IIP3),
    # ss_hot and ss_cold from the same run: the tie goes to ss_hot, the first in CORNERS
    ({"tone_high": {"tt": -5, "ss_hot": -7, "ss_cold": -7, "ff_cold": -4},
      "tone_low": {"tt": -6, "ss_hot": -5, "ss_cold": -4, "ff_cold": -6}},
     {"tone_high": "ss_hot", "tone_low": "tt"}),
])
def test_tones_show_the_corner_of_the_lowest_iip3_from_the_data(tmp_path, sp_runs, noise_run,
                                                                  iip3_runs, values, lowest):
    spec = runs(tmp_path, sp_runs, noise_run, by_corner(iip3_runs, values))
    found = lnad_plots.read_lnad(spec, config(tmp_path))
    # the Sdd21 plots keep the corner of the lowest Sdd21
    assert found.worst == WORST
    for bench, corners in values.items():
        fitted = {corner.name: corner.fit["iip3_dbm"] for corner in found.tones[bench]}
        assert fitted == pytest.approx(corners, abs=0.05)
        shown, words = plot_common.tone_shown(found.tones[bench])
        assert [corner.name for corner in shown] == list(dict.fromkeys(("tt", lowest[bench])))
        assert words == ("tt (lowest IIP3)" if lowest[bench] == "tt" else
                         f"tt and {lowest[bench]} (lowest IIP3)")
    # each panel's title names its own corner, and the figure's says why
    drawing = lnad_plots.draw_lnad_tones(found, plot_common.limits(config(tmp_path), lnad_plots.LNAD_ROWS),
                                    "test")
    assert "corner of the lowest IIP3" in drawing.get_suptitle()
    for axes, bench in zip(drawing.axes, lnad_plots.LNAD_TONES):
        assert axes.get_title().endswith("\n" + plot_common.tone_shown(found.tones[bench])[1])


def test_a_tie_of_iip3_goes_to_the_first_corner():
    def corners(values):
        return [SimpleNamespace(name=name, fit={"iip3_dbm": value})
                for name, value in zip(CORNERS, values)]

    assert plot_common.lowest_iip3(corners((0.0, -1.5, -1.5, 2.0))) == "ss_hot"
    assert plot_common.lowest_iip3(corners((-2.0, -2.0, -2.0, -2.0))) == "tt"
    assert plot_common.lowest_iip3(corners((1.0, 0.5, 0.7, 0.5))) == "ss_hot"
    shown, words = plot_common.tone_shown(corners((3.0, 3.0, 2.0, 2.0)))
    assert [corner.name for corner in shown] == ["tt", "ss_cold"]
    assert words == "tt and ss_cold (lowest IIP3)"


def test_a_tone_fit_without_an_iip3_names_its_bench_and_corner(tmp_path, sp_runs, noise_run,
                                                                iip3_runs):
    # tone_low at ss_hot never leaves 0.05 dB of a1, so its fit has no IIP3: the corner
    # cannot be compared, and the plot fails rather than pick among the other three
    values = {bench: dict(corners) for bench, corners in IIP3.items()}
    values["tone_low"]["ss_hot"] = FLAT_IIP3
    spec = runs(tmp_path, sp_runs, noise_run, by_corner(iip3_runs, values))
    message = "tone_low at ss_hot: 0 steps lie between 0.05 and 1 dB"
    refused(spec, tmp_path, message)


def test_sweeps_merge_around_the_band(tmp_path, sp_runs, noise_run, tone_run):
    folder = runs(tmp_path, sp_runs, noise_run, tone_run) / "sp" / "tt"
    corner = lnad_plots.lnad_settings(folder, "tt")
    assert numpy.all(numpy.diff(corner.frequency) > 0)
    assert corner.frequency[corner.in_band] == pytest.approx(BAND)
    # the plot sweep's points outside the band: all of them here
    outside = corner.frequency[~corner.in_band]
    assert outside == pytest.approx(PLOT)
    assert numpy.all((outside < BAND[0]) | (outside > BAND[-1]))
    for setting in range(4):
        wanted = 20 * numpy.log10(numpy.abs(forward(BAND, HALVES["tt"], 2 ** setting)))
        assert corner.sdd21_db[setting][corner.in_band] == pytest.approx(wanted, abs=1e-6)
        assert corner.sdd11_db[setting] == pytest.approx(20 * numpy.log10(0.2), abs=1e-6)


def test_a_tie_goes_to_the_first_corner():
    settings = [SimpleNamespace(name=name, sdd21_min_db=value)
                for name, value in zip(CORNERS, (10.0, 9.5, 9.5, 11.0))]
    assert lnad_plots.worst_corner(settings) == "ss_hot"


def lnad(spec, out, config_path):
    return post("kelvane.plots", spec.parent, "lnad", "--runs", spec, "--out", out, "--run",
                "test", "--config", config_path)


def refused(spec, tmp_path, message):
    # the reader and the command both fail with the message, and no plot is written
    with pytest.raises(ValueError, match=message):
        lnad_plots.read_lnad(spec, config(tmp_path))
    result = lnad(spec, tmp_path / "out", config(tmp_path))
    assert failed(result)
    assert message in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("missing, message", [
    ({"sp": CORNERS[:3]}, "sp at ff_cold: no run folder"),
    ({"noise": ("tt", "ss_cold", "ff_cold")}, "noise at ss_hot: no run folder"),
    # every corner's tones are read, the worst corner's and one that is never drawn
    ({"tones": {"tone_high": ("tt", "ss_hot", "ff_cold"), "tone_low": CORNERS}},
     f"tone_high at {WORST}: cannot read raw file"),
    ({"tones": {"tone_high": CORNERS, "tone_low": ("tt", "ss_hot", "ss_cold")}},
     "tone_low at ff_cold: cannot read raw file"),
    ({"tones": {"tone_high": ("tt", "ss_hot", "ss_cold"),
                "tone_low": ("tt", "ss_hot", "ss_cold")}},
     "tone_high at ff_cold: no run folder"),
    ({"step": False}, "step at tt: no run folder"),
])
def test_a_missing_run_names_its_bench_and_corner(tmp_path, sp_runs, noise_run, tone_run,
                                                  missing, message):
    spec = runs(tmp_path, sp_runs, noise_run, tone_run, **missing)
    refused(spec, tmp_path, message)


@pytest.mark.parametrize("bench, corner, folder, name", [
    ("sp", "ss_hot", "sp", "lnad_band_g2_p3.raw"),
    ("sp", "tt", "sp", "lnad_plot_g0_p1.raw"),
    ("noise", "ff_cold", "noise", "noise_sweep.raw"),
    ("noise", "tt", "noise", "noise_sweep_ac.raw"),
    ("tone_low", WORST, "model", "tone_low.raw"),
    ("tone_high", "ff_cold", "model", "tone_high.raw"),
    ("step", "tt", "step", "step.raw"),
])
def test_a_missing_raw_file_names_it(tmp_path, sp_runs, noise_run, tone_run, bench, corner,
                                     folder, name):
    spec = runs(tmp_path, sp_runs, noise_run, tone_run)
    (spec / folder / corner / name).unlink()
    with pytest.raises(ValueError, match=f"{bench} at {corner}: .*{re.escape(name)}"):
        lnad_plots.read_lnad(spec, config(tmp_path))


def test_the_plot_sweep_is_read_and_the_wide_sweep_is_not(tmp_path, sp_runs, noise_run,
                                                          tone_run):
    spec = runs(tmp_path, sp_runs, noise_run, tone_run)
    folder = spec / "sp" / "tt"
    for path in folder.glob("lnad_wide_g*_p*.raw"):
        path.unlink()
    corner = lnad_plots.lnad_settings(folder, "tt")
    # the plot sweep's points and the band sweep's, Sdd21 of the half's pole
    assert numpy.sort(corner.frequency) == pytest.approx(numpy.sort(numpy.concatenate([PLOT,
                                                                                      BAND])))
    for setting in range(4):
        wanted = 20 * numpy.log10(numpy.abs(forward(corner.frequency, HALVES["tt"],
                                                    2 ** setting)))
        assert corner.sdd21_db[setting] == pytest.approx(wanted, abs=1e-6)
    # a run of the bench from before the plot sweep: its sp folder has no lnad_plot files
    for path in folder.glob("lnad_plot_g*_p*.raw"):
        path.unlink()
    with pytest.raises(ValueError, match="sp at tt: .*lnad_plot_g0_p1.raw"):
        lnad_plots.read_lnad(spec, config(tmp_path))


def test_a_plot_sweep_short_of_2_to_3_ghz_fails(tmp_path):
    folder = simulate(with_plot_sweep((CASES / "pair_sp.sp").read_text(),
                                      "ac lin 11 2.0e9 2.9e9"), tmp_path)
    with pytest.raises(ValueError, match="plot g0 sweep .* does not cover"):
        lnad_plots.lnad_settings(folder, "tt")


def test_a_schematic_run_fails(tmp_path, sp_runs, noise_run, tone_run):
    spec = runs(tmp_path, sp_runs, noise_run, tone_run)
    cells(spec / "noise" / "ss_cold", "Schematic of lnad_input, lnad_bias")
    with pytest.raises(ValueError, match="noise at ss_cold: .*not a run on the extracted core"):
        lnad_plots.read_lnad(spec, config(tmp_path))


def test_noise_sweep_reads_the_differential_output(noise_run):
    # the 6 dB pad a side reads 6 dB from the 100 ohm differential source at 290 K
    options = lnad_plots.noise_options(ROOT / "signoff" / "lnad.toml")
    assert options == {"output": "vd", "resistance": 100}
    found = lnad_plots.lnad_noise(noise_run, "tt", **options)
    assert len(found.nf_frequency) == 11
    assert found.nf_db == pytest.approx(numpy.full(11, 6.0), abs=0.01)
    # taken as a 50 ohm source it would read about 8.43 dB
    single = lnad_plots.lnad_noise(noise_run, "tt", "vd", 50)
    assert single.nf_db == pytest.approx(numpy.full(11, 10 * numpy.log10(1 + 2 * (10 ** 0.6 - 1))),
                                         abs=0.01)
    with pytest.raises(RawError, match="v\\(port2\\)"):
        lnad_plots.lnad_noise(noise_run, "tt", "v(port2)", 100)


def test_tone_fit_is_the_differential_one(tmp_path, tone_run):
    steps = plot_common.ladder(config(tmp_path), "tone_high", differential=True)
    found = lnad_plots.lnad_tone(tone_run, "tt", steps)
    # the case deck's cubic: IIP3 -5 dBm available from 100 ohm, a1 = 2
    assert found.fit["iip3_dbm"] == pytest.approx(-5, abs=0.05)
    assert found.fit["a1_db"] == pytest.approx(20 * numpy.log10(4), abs=0.01)
    assert found.powers_dbm == pytest.approx(-45.0 + numpy.arange(36), abs=0.03)
    assert found.output_dbm[:5] == pytest.approx(found.powers_dbm[:5] + found.fit["a1_db"],
                                                 abs=0.01)


def test_tone_bench_must_be_differential():
    with pytest.raises(ValueError, match="unparsed tone_high post line"):
        plot_common.ladder(ROOT / "signoff" / "lnad.toml", "tone_high")
    with pytest.raises(ValueError, match="no --differential"):
        plot_common.ladder(ROOT / "signoff" / "lna.toml", "tone", differential=True)


def test_tone_ladder_leaves_out_the_cascade_option(tmp_path):
    # the tone bench's main also takes --mixer-iip3-dbm, which is no part of the ladder
    text = (ROOT / "signoff" / "lna.toml").read_text()
    text, count = re.subn(r'(post = "python3 -m kelvane.tone [^"]*?)( --mixer-iip3-dbm \S+)?"',
                          r'\1 --mixer-iip3-dbm -8.7"', text)
    assert count == 1
    path = tmp_path / "lna.toml"
    path.write_text(text)
    assert set(plot_common.ladder(path)) == {"f0", "t0", "steps", "cycles", "settle"}
    with pytest.raises(ValueError, match="no --differential"):
        plot_common.ladder(path, differential=True)


def post_load(folder):
    return post_module.load(folder, "tone.raw", "time", "v(emf)", "v(port2)")


def test_lna_tone_plot_shows_tt_and_the_corner_of_the_lowest_iip3(tmp_path_factory):
    # lna's draw_tone from four corners' stepped tones on tone_cubic.sp, its single-ended
    # case deck: ss_cold has the lowest IIP3, and ff_cold, tied with tt, is not drawn
    values = {"tt": -5, "ss_hot": -4, "ss_cold": -6, "ff_cold": -5}
    steps = {"f0": F0, "t0": 1e-9, "steps": 36, "cycles": 8, "settle": 2}
    corners = []
    for corner, value in values.items():
        folder = simulate(deck("tone_cubic.sp", iip3_dbm=value),
                          tmp_path_factory.mktemp(f"lna_tone_{corner}"))
        plot = post_load(folder)
        corners.append(SimpleNamespace(name=corner, **dict(zip(
            ("powers_dbm", "output_dbm", "fit"),
            plot_common.stepped_tone(plot.vector("time"), plot.vector("v(emf)"),
                               plot.vector("v(port2)"), steps)))))
    assert [corner.fit["iip3_dbm"] for corner in corners] == \
        pytest.approx(list(values.values()), abs=0.05)
    drawing = lna_plots.draw_tone(corners, "test", F0)
    assert drawing.get_suptitle() == "Stepped single tone at 2.44 GHz, tt and ss_cold " \
                                     "(lowest IIP3)"
    # the corners' legend names the two, each with its fit
    from matplotlib.legend import Legend

    texts = [text.get_text() for child in drawing.axes[0].get_children()
             if isinstance(child, Legend) for text in child.get_texts()]
    assert [text.split(":")[0] for text in texts if ": IIP3" in text] == ["tt", "ss_cold"]


def test_step_changes_read_current_output_and_gain(tmp_path):
    timing = mode_plot.mode_timing(ROOT / "signoff" / "lnad.toml")
    tones = lnad_plots.step_tones(ROOT / "signoff" / "lnad.toml")
    assert tones == {"f0": F0, "delay": TONE[0], "length": TONE[1]}
    step_raw(tmp_path / "step.raw")
    changes = lnad_plots.lnad_changes(tmp_path, timing, tones)
    assert len(changes) == 2
    for change, ratio in zip(changes, RATIOS):
        assert change.gain_db == pytest.approx(20 * numpy.log10(2 * ratio), abs=1e-3)
        assert change.quiet_mv == pytest.approx(GLITCH * 1e3)
        assert change.current.final_ma == pytest.approx(SETTLED * 1e3)
        assert change.current.lowest() == pytest.approx(0.4, abs=1e-6)
        # from 100 ns before the change to the end of its 1.5 us hold
        for time_ns in (change.time_ns, change.current.time_ns):
            assert time_ns[0] == pytest.approx(-100) and time_ns[-1] == pytest.approx(1500)
        assert numpy.abs(change.output_mv).max() == pytest.approx(ratio * 10, rel=1e-3)


def test_step_without_the_output_fails(tmp_path):
    step_raw(tmp_path / "step.raw", names=("time", "im1", "itank", "v(emfp)", "v(emfn)"))
    timing = mode_plot.mode_timing(ROOT / "signoff" / "lnad.toml")
    with pytest.raises(RawError, match="v\\(port3\\)"):
        lnad_plots.lnad_changes(tmp_path, timing, lnad_plots.step_tones(ROOT / "signoff" / "lnad.toml"))


def test_step_run_shorter_than_the_hold_fails(tmp_path):
    step_raw(tmp_path / "step.raw", stop=3.5e-6)
    timing = mode_plot.mode_timing(ROOT / "signoff" / "lnad.toml")
    with pytest.raises(ValueError, match="outside the transient"):
        lnad_plots.lnad_changes(tmp_path, timing, lnad_plots.step_tones(ROOT / "signoff" / "lnad.toml"))


def test_draws_the_five_plots(tmp_path, sp_runs, noise_run, tone_run):
    # matplotlib is in requirements.txt, so CI draws them too
    spec = runs(tmp_path, sp_runs, noise_run, tone_run)
    out = tmp_path / "out"
    result = lnad(spec, out, config(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == [str(out / name) for name in lnad_plots.LNAD_FILES]
    for name in lnad_plots.LNAD_FILES:
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(path.name for path in out.iterdir()) == sorted(lnad_plots.LNAD_FILES)
