import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy

from kelvane import func, lnad_func, lnad_sp, mixedmode, noise, post, sparams, step, tone, waveform
from kelvane.mode_plot import LNAD_CONFIG, MODE_CHANGES, Window, change_windows, cut, mode_timing
from kelvane.plot_common import (
    BAND_COLOUR, COLOURS, CORNERS, GIGA, LIMIT_COLOUR, SWEEP, band, command_line,
    corner_handles, draw_noise, extracted, finite, ladder, limit, limits, new_figure,
    post_options, publish, rendered, stepped_tone, style, tone_axes, tone_shown)
from kelvane.rawfile import RawError

# KELVANE-D DATASHEET: Sdd21 and Sdd11 in the four gain settings, the noise figure in the
# highest, the stepped tones in the highest and the lowest, and the step bench's waveforms,
# from the spec folder of the last signoff run of signoff/lnad.toml (one folder a corner)

LNAD_EXTRACTED = "* lnad_core, extracted by Magic"
LNAD_ROWS = {"sdd21": "min", "sdd21_ceiling": "max", "sdd11": "max", "nf": "max",
             "nf_stretch": "max", "iip3_high": "min", "p1db_low": "min", "iip3_low": "min"}
# each tone bench's gain setting (as its deck sets the code) and the rows that judge its
# fit, as the fit's name and the row's
LNAD_TONES = {"tone_high": ("highest setting, code 3", (("IIP3", "iip3_high"),)),
              "tone_low": ("lowest setting, code 0", (("P1dB", "p1db_low"),
                                                      ("IIP3", "iip3_low")))}
# the sign-off run simulates each tone bench's deck in the model bench, as the rows'
# reference, and keeps its waveform there as BENCH.raw
LNAD_TONE_RUNS = "model"
LNAD_FILES = ("lnad_sdd21.png", "lnad_sdd11.png", "lnad_noise_figure.png", "lnad_tones.png",
              "lnad_mode_waveform.png")
# two panels side by side, and two rows of them
LNAD_WIDE = (8.4, 3.9)
LNAD_PANELS = (7.2, 4.8)
# the step bench's waveforms from 100 ns before each change to the end of its hold
LNAD_LEAD = -100e-9
# lnad's band, 2.401-2.495 GHz, as the sp post reads it
LNAD_BAND_GHZ = (lnad_sp.BAND[0] / GIGA, lnad_sp.BAND[1] / GIGA)


@dataclass
class Settings:
    # one corner's sp run: each gain setting's Sdd21 and Sdd11 in dB, [setting, point], on
    # the plot sweep's points outside the band and the band sweep's within it
    name: str
    frequency: numpy.ndarray
    in_band: numpy.ndarray
    sdd21_db: numpy.ndarray
    sdd11_db: numpy.ndarray
    sdd21_min_db: float


@dataclass
class Noise:
    name: str
    nf_frequency: numpy.ndarray
    nf_db: numpy.ndarray


@dataclass
class Tone:
    name: str
    powers_dbm: numpy.ndarray
    output_dbm: numpy.ndarray
    fit: dict


@dataclass
class Change:
    # M1's current and the differential output around one code change; the output's
    # highest magnitude from the change to the tone window, and the gain in that window
    current: Window
    time_ns: numpy.ndarray
    output_mv: numpy.ndarray
    quiet_mv: float
    gain_db: float


@dataclass
class LnadRun:
    # Settings and Noise at each corner, worst the corner of the lowest Sdd21, a Tone at
    # each corner for each tone bench, the two Change of the step bench at tt; the benches'
    # post-line options
    settings: list
    worst: str
    noise: list
    tones: dict
    changes: list
    ladders: dict
    timing: dict
    step_tones: dict


def noise_options(config_path):
    # the noise bench's post line: python3 -m kelvane.noise --output V --resistance R,
    # read with kelvane.noise's options and defaults
    options = post_options(config_path, "noise", "kelvane.noise", noise.options)
    return {"output": options.output, "resistance": options.resistance}


def step_tones(config_path):
    # the step bench's tone windows: --f0, --tone-delay and --tone-length of its post line
    options = post_options(config_path, "step", "kelvane.step", step.options)
    if not (options.tone_delay > 0 and options.tone_length > 0):
        raise ValueError(f"{config_path}: the step bench's tone delay and length must be "
                         f"positive")
    return {"f0": options.f0, "delay": options.tone_delay, "length": options.tone_length}


def lnad_folder(runs, bench, corner):
    folder = Path(runs) / bench / corner
    if not folder.is_dir():
        raise ValueError(f"no run folder {folder}")
    extracted(folder, LNAD_EXTRACTED)
    return folder


def lnad_settings(folder, corner):
    band = [mixedmode.load(folder, f"lnad_band_g{setting}") for setting in lnad_sp.SETTINGS]
    # the 2-3 GHz sweep that the bench writes for this plot alone
    sweeps = [mixedmode.load(folder, f"lnad_plot_g{setting}") for setting in lnad_sp.SETTINGS]
    # the sp post's own figures, so that the worst corner is the sdd21 row's
    figures = dict(lnad_sp.band_figures(band))
    grid, gains, reflections = None, [], []
    for setting, (inside, outside) in enumerate(zip(band, sweeps)):
        sparams.covers(outside.f, *SWEEP, f"plot g{setting}")
        keep = (outside.f < inside.f[0]) | (outside.f > inside.f[-1])
        frequency = numpy.concatenate([outside.f[keep], inside.f])
        order = numpy.argsort(frequency, kind="stable")
        if grid is None:
            grid = frequency[order]
        elif len(frequency) != len(grid) or not numpy.allclose(frequency[order], grid,
                                                               rtol=1e-9, atol=0):
            raise ValueError(f"the sweeps of g{setting} lie on other frequencies than g0's")
        dd = numpy.concatenate([mixedmode.blocks(outside)["dd"][keep],
                                lnad_sp.band_blocks(inside, setting)["dd"]])[order]
        gains.append(finite(f"Sdd21 g{setting}", lnad_sp.decibels(dd[:, 1, 0])))
        reflections.append(finite(f"Sdd11 g{setting}", lnad_sp.decibels(dd[:, 0, 0])))
    in_band = (grid >= band[0].f[0]) & (grid <= band[0].f[-1])
    return Settings(corner, grid, in_band, numpy.array(gains), numpy.array(reflections),
                    figures["sdd21_min_db"])


def worst_corner(settings):
    # the corner with the lowest Sdd21 across the band in the highest setting, the sdd21
    # row's figure; on a tie the first in CORNERS order
    return min(settings, key=lambda corner: corner.sdd21_min_db).name


def lnad_noise(folder, corner, output, resistance):
    noise_plot = post.load(folder, "noise_sweep.raw", "frequency", "onoise_spectrum",
                           "inoise_spectrum")
    ac_plot = post.load(folder, "noise_sweep_ac.raw", "frequency", output)
    frequency, nf_db = noise.noise_figures(noise_plot, ac_plot, resistance, output)
    sparams.covers(frequency, *SWEEP, "noise")
    return Noise(corner, frequency, finite("NF", nf_db))


def lnad_tone(folder, corner, steps, raw="tone.raw"):
    # as kelvane.tone --differential: the EMF and the output across each pair, 100 ohm
    plot = post.load(folder, raw, "time", "v(emfp)", "v(emfn)", "v(port3)", "v(port4)")
    emf, output = lnad_func.differential(plot)
    return Tone(corner, *stepped_tone(plot.vector("time"), emf, output, steps,
                                      tone.DIFFERENTIAL_RESISTANCE))


def lnad_changes(folder, timing, tones):
    # the 3-to-0 and the 0-to-3 change, each from LNAD_LEAD before it to its hold's end
    plot = post.load(folder, "step.raw", "time", "im1", "v(emfp)", "v(emfn)", "v(port3)",
                     "v(port4)")
    emf, output = lnad_func.differential(plot)
    time = waveform.check_time(plot.vector("time"), emf, output)
    window = (LNAD_LEAD, timing["hold"])
    currents = change_windows(time, plot.vector("im1"), timing["steps"], timing["hold"],
                              timing["final"], window)
    changes = []
    for start, current in zip(timing["steps"], currents):
        time_ns, values = cut(time, output, start, window)
        tone_start = start + tones["delay"]
        if tone_start + tones["length"] > start + timing["hold"]:
            raise ValueError(f"the tone after the change at {start:.6g} s ends after its hold")
        quiet = (time >= start) & (time < tone_start)
        if not quiet.any():
            raise ValueError(f"no point between the change at {start:.6g} s and its tone")
        gain_db = func.transducer_gain_db(time, emf, output, tones["f0"], tone_start,
                                          tone_start + tones["length"])
        changes.append(Change(current, time_ns, values * 1e3,
                              float(numpy.abs(output[quiet]).max() * 1e3), float(gain_db)))
    return changes


def read_lnad(runs, config_path):
    options = noise_options(config_path)
    ladders = {bench: ladder(config_path, bench, differential=True) for bench in LNAD_TONES}
    timing = mode_timing(config_path)
    tones = step_tones(config_path)

    def each(bench, corner, reader, *arguments, folder=None):
        try:
            return reader(lnad_folder(runs, folder or bench, corner), *arguments)
        except (RawError, ValueError, OSError, ArithmeticError) as error:
            raise ValueError(f"{bench} at {corner}: {error}") from None

    settings = [each("sp", corner, lnad_settings, corner) for corner in CORNERS]
    worst = worst_corner(settings)
    # every corner of each tone bench, so that its plot can pick the lowest IIP3
    return LnadRun(
        settings=settings,
        worst=worst,
        noise=[each("noise", corner, lnad_noise, corner, options["output"],
                    options["resistance"]) for corner in CORNERS],
        tones={bench: [each(bench, corner, lnad_tone, corner, steps, f"{bench}.raw",
                            folder=LNAD_TONE_RUNS) for corner in CORNERS]
               for bench, steps in ladders.items()},
        changes=each("step", "tt", lnad_changes, timing, tones),
        ladders=ladders,
        timing=timing,
        step_tones=tones)


def sweep_line(axes, corner, values, colour):
    # a thin line through every point, thick over the band sweep's
    ghz = corner.frequency / GIGA
    axes.plot(ghz, values, color=colour, lw=0.8)
    axes.plot(ghz[corner.in_band], values[corner.in_band], color=colour, lw=2.2)


def sweep_kinds():
    from matplotlib.lines import Line2D

    return [Line2D([], [], color="0.2", lw=2.2, label="band sweep"),
            Line2D([], [], color="0.2", lw=0.8,
                   label=f"{SWEEP[0] / GIGA:g}-{SWEEP[1] / GIGA:g} GHz sweep")]


def in_view(corners, values):
    # the values of each corner within the plotted frequencies
    return numpy.concatenate([
        getattr(corner, values)[:, (corner.frequency >= SWEEP[0]) & (corner.frequency <= SWEEP[1])]
        .ravel() for corner in corners])


def draw_sdd21(found, limits_found, run):
    drawing, axes = new_figure("Kelvane-D Sdd21 in the four gain settings", run)
    band(axes, LNAD_BAND_GHZ)
    shown = [corner for corner in found.settings if corner.name in ("tt", found.worst)]
    for corner in shown:
        for setting in lnad_sp.SETTINGS:
            sweep_line(axes, corner, corner.sdd21_db[setting], COLOURS[corner.name])
    # each setting named over tt's curve at the plot's left edge
    typical = shown[0]
    for setting in lnad_sp.SETTINGS:
        value = numpy.interp(SWEEP[0], typical.frequency, typical.sdd21_db[setting])
        axes.annotate(f"code {setting}", xy=(SWEEP[0] / GIGA, value), xytext=(4, 4),
                      textcoords="offset points", fontsize=7.5)
    values = in_view(shown, "sdd21_db")
    axes.set_xlim(SWEEP[0] / GIGA, SWEEP[1] / GIGA)
    axes.set_ylim(values.min() - 3, max(values.max(), limits_found["sdd21_ceiling"]) + 3)
    limit(axes, limits_found["sdd21"], f"{limits_found['sdd21']:g} dB, code 3", below=True,
          span=LNAD_BAND_GHZ)
    limit(axes, limits_found["sdd21_ceiling"], f"{limits_found['sdd21_ceiling']:g} dB, code 3",
          span=LNAD_BAND_GHZ)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("Sdd21 (dB)", fontsize=9)
    labels = {"tt": "tt", found.worst: f"{found.worst}, lowest Sdd21"}
    # two columns under the hump of the lowest setting, clear of the curves
    axes.legend(handles=corner_handles(labels, [corner.name for corner in shown]) + sweep_kinds(),
                fontsize=7.5, loc="lower center", ncol=2)
    style(axes)
    return drawing


def draw_sdd11(found, limits_found, run):
    drawing, panels = new_figure("Kelvane-D Sdd11 in the four gain settings", run, rows=2,
                                 columns=2, size=LNAD_PANELS, sharey=True)
    values = in_view(found.settings, "sdd11_db")
    # the highest setting first
    for axes, setting in zip(panels.flat, reversed(lnad_sp.SETTINGS)):
        band(axes, LNAD_BAND_GHZ)
        for corner in found.settings:
            sweep_line(axes, corner, corner.sdd11_db[setting], COLOURS[corner.name])
        limit(axes, limits_found["sdd11"], f"{limits_found['sdd11']:g} dB",
              span=LNAD_BAND_GHZ)
        axes.set_title(f"code {setting}", fontsize=9)
        axes.set_xlim(SWEEP[0] / GIGA, SWEEP[1] / GIGA)
        axes.set_ylim(values.min() - 3, 0)
        style(axes)
    for axes in panels[:, 0]:
        axes.set_ylabel("Sdd11 (dB)", fontsize=9)
    for axes in panels[1]:
        axes.set_xlabel("frequency (GHz)", fontsize=9)
    panels[0, 1].legend(handles=corner_handles(), fontsize=7, loc="lower right", ncol=2)
    panels[1, 1].legend(handles=sweep_kinds(), fontsize=7, loc="lower right")
    return drawing


def draw_lnad_tones(found, limits_found, run):
    # each setting's own corner of the lowest IIP3, where its linearity rows are decided
    drawing, panels = new_figure("Kelvane-D stepped single tone at tt and each setting's "
                                 "corner of the lowest IIP3", run, columns=2, size=LNAD_WIDE,
                                 sharex=False)
    for axes, (bench, (setting, rows)) in zip(panels, LNAD_TONES.items()):
        shown, words = tone_shown(found.tones[bench])
        tone_axes(axes, shown)
        low, high = axes.get_xlim()
        for name, row in rows:
            value = limits_found[row]
            low, high = min(low, value - 2), max(high, value + 2)
            axes.axvline(value, color=LIMIT_COLOUR, lw=1.0, ls=":", zorder=2)
            axes.annotate(f"{name} limit {value:g}", xy=(value, 0.98),
                          xycoords=("data", "axes fraction"), xytext=(-2, 0),
                          textcoords="offset points", rotation=90, fontsize=7,
                          color=LIMIT_COLOUR, ha="right", va="top",
                          bbox={"fc": "white", "ec": "none", "pad": 0.5})
        axes.set_xlim(low, high)
        axes.set_title(f"{setting}, {found.ladders[bench]['f0'] / GIGA:g} GHz\n{words}",
                       fontsize=9)
        axes.set_xlabel("available input power, 100 ohm differential (dBm)", fontsize=9)
    panels[0].set_ylabel("output fundamental into 100 ohm (dBm)", fontsize=9)
    return drawing


def draw_lnad_changes(found, run):
    changes, timing, tones = found.changes, found.timing, found.step_tones
    drawing, panels = new_figure("Kelvane-D gain code change at tt: M1's current and the "
                                 "differential output", run, rows=2, columns=2,
                                 size=LNAD_PANELS, sharey="row")
    for column, change, name, start in zip(panels.T, changes, MODE_CHANGES, timing["steps"]):
        upper, lower = column
        current = change.current
        upper.plot(current.time_ns / 1e3, current.im1_ma, color="black", lw=1.0)
        upper.axhline(current.final_ma, color="tab:blue", lw=0.6,
                      label=f"final {current.final_ma:.2f} mA")
        lower.plot(change.time_ns / 1e3, change.output_mv, color="black", lw=0.6)
        lower.annotate(f"shaded tone: transducer gain {change.gain_db:.2f} dB\n"
                       f"change to tone: |output| at most {change.quiet_mv:.3f} mV",
                       xy=(0.02, 0.96), xycoords="axes fraction", fontsize=7.5, va="top")
        for axes in column:
            axes.axvspan(tones["delay"] * 1e6, (tones["delay"] + tones["length"]) * 1e6,
                         color=BAND_COLOUR, zorder=0, lw=0)
            axes.axvline(0, color="0.6", lw=0.6, ls=":", zorder=1)
            style(axes)
        upper.set_title(f"code {name} at {start * 1e6:g} us", fontsize=9)
        upper.legend(fontsize=7, loc="upper right")
        lower.set_xlim(LNAD_LEAD * 1e6, timing["hold"] * 1e6)
        lower.set_xlabel("time from the change (us)", fontsize=9)
    panels[0, 0].set_ylabel("M1, both halves (mA)", fontsize=9)
    panels[1, 0].set_ylabel("RF_OUTP - RF_OUTN (mV)", fontsize=9)
    return drawing


def make_lnad(runs, out, run, config_path):
    limits_found = limits(config_path, LNAD_ROWS)
    found = read_lnad(runs, config_path)
    drawings = [draw_sdd21(found, limits_found, run),
                draw_sdd11(found, limits_found, run),
                draw_noise(found.noise, limits_found, run,
                           "Kelvane-D noise figure, code 3, 100 ohm differential source at "
                           "290 K", LNAD_BAND_GHZ),
                draw_lnad_tones(found, limits_found, run),
                draw_lnad_changes(found, run)]
    images = [rendered(drawing, opaque=True) for drawing in drawings]
    return publish(out, LNAD_FILES, images)


def lnad_main(words):
    parser = argparse.ArgumentParser(prog="kelvane.plots lnad")
    parser.add_argument("--runs", required=True,
                        help="the spec folder of a run of signoff/lnad.toml: sp/, noise/, "
                             "model/ (its tone_high.raw and tone_low.raw) at the four "
                             "corners, step/ at tt")
    parser.add_argument("--out", required=True, help="the folder for the PNGs")
    parser.add_argument("--run", required=True, help="the command and date of the runs")
    parser.add_argument("--config", default=str(LNAD_CONFIG),
                        help="the signoff configuration: limits, tone ladders, step times")
    command_line(parser, words, lambda arguments: make_lnad(arguments.runs, arguments.out,
                                                            arguments.run, arguments.config))
