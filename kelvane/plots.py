import argparse
import io
import os
import shlex
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from kelvane import func, lnad_func, lnad_sp, mixedmode, noise, post, sparams, step, tone, waveform
from kelvane.rawfile import RawError
from kelvane.sp import pair

# matplotlib is imported where a figure is drawn: the tests read the data without it

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SWEEP = (2.0e9, 3.0e9)
GIGA = 1e9
BAND_GHZ = (sparams.BAND[0] / GIGA, sparams.BAND[1] / GIGA)
# signoff's netlist of a run names the core's source in its second line
EXTRACTED = "* lna_core, extracted by Magic"
SIZE = (6.4, 4.2)
DPI = 100
LIMIT_COLOUR = "0.3"
BAND_COLOUR = "0.9"
FILES = ("sparams.png", "noise_figure.png", "single_tone.png", "stability.png")


@dataclass
class Corner:
    name: str
    frequency: numpy.ndarray
    s21_db: numpy.ndarray
    s11_db: numpy.ndarray
    nf_frequency: numpy.ndarray
    nf_db: numpy.ndarray
    wide_frequency: numpy.ndarray
    k: numpy.ndarray
    delta: numpy.ndarray
    powers_dbm: numpy.ndarray
    output_dbm: numpy.ndarray
    fit: dict


# CONFIGURATION: limits and the tone ladder, from the files signoff reads

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def row_limits(config_path):
    config = load_toml(config_path)
    includes = config.get("include", [])
    specs = list(config.get("spec", []))
    for include in [includes] if isinstance(includes, str) else includes:
        specs += load_toml(ROOT / include).get("spec", [])
    found = {}
    for spec in specs:
        for sense in ("min", "max"):
            if sense in spec and "name" in spec:
                found[spec["name"]] = (sense, float(spec[sense]))
    return found


LNA_ROWS = {"s21": "min", "s11": "max", "nf": "max", "nf_stretch": "max", "k": "min",
            "delta": "max"}


def limits(config_path, wanted=LNA_ROWS):
    found = row_limits(config_path)
    for name, sense in wanted.items():
        if name not in found or found[name][0] != sense:
            raise ValueError(f"{config_path}: no row {name} with a {sense} limit")
    return {name: value for name, (_, value) in found.items() if name in wanted}


def post_line(config_path, name, module):
    # a bench's post line, python3 -m MODULE ...: its words after the module, and the line
    benches = [bench for bench in load_toml(config_path).get("bench", [])
               if bench.get("name") == name]
    if len(benches) != 1 or "post" not in benches[0]:
        raise ValueError(f"{config_path}: no single {name} bench with a post line")
    words = shlex.split(benches[0]["post"])
    if words[:3] != ["python3", "-m", module]:
        raise ValueError(f"{config_path}: {name} post line is not {module}: {words[:3]}")
    return words[3:], benches[0]["post"]


def post_options(config_path, name, module, declare):
    # a bench's post line read with its module's own options (declare adds them), so that
    # a line the module would refuse is refused here too
    words, line = post_line(config_path, name, module)
    parser = declare(argparse.ArgumentParser(add_help=False, exit_on_error=False,
                                             allow_abbrev=False))
    try:
        return parser.parse_args(words)
    except (argparse.ArgumentError, SystemExit):
        raise ValueError(f"{config_path}: unparsed {name} post line {line!r}") from None


def ladder(config_path, name="tone", differential=False):
    # the tone bench's post line: python3 -m kelvane.tone --f0 ... --settle N, and
    # --differential on lnad's tone benches (and only there)
    words, line = post_line(config_path, name, "kelvane.tone")
    # the tone bench's own options, so that a ladder it would refuse is refused here too;
    # its main also takes --mixer-iip3-dbm, a cascade figure that leaves the ladder as it is
    parser = tone.ladder_options(argparse.ArgumentParser(add_help=False, exit_on_error=False))
    parser.add_argument("--mixer-iip3-dbm", type=float)
    if differential:
        parser.add_argument("--differential", action="store_true")
    try:
        options = vars(parser.parse_args(words))
    except (argparse.ArgumentError, SystemExit):
        raise ValueError(f"{config_path}: unparsed {name} post line {line!r}") from None
    del options["mixer_iip3_dbm"]
    if differential and not options.pop("differential"):
        raise ValueError(f"{config_path}: {name} post line has no --differential: {line!r}")
    return options


# READING: one corner's sweeps and tone

def extracted(folder, marker=EXTRACTED):
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()[:2]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if marker not in lines:
        raise ValueError(f"{path} is not a run on the extracted core")


def finite(name, values):
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"{name} is not finite")
    return values


def read_corner(runs, corner, steps):
    folders = {bench: Path(runs) / bench / corner for bench in ("sp", "noise", "tone")}
    for folder in folders.values():
        extracted(folder)

    # S-parameters over the plot sweep and the wide sweep
    # scikit-rf writes a NaN's dB as -100, so the complex matrices are checked
    sweep = pair(folders["sp"], "sp_plot")
    sparams.covers(sweep.f, *SWEEP, "plot")
    finite("plot S-matrix", sweep.s)
    wide = pair(folders["sp"], "sp_wide")
    sparams.covers(wide.f, *sparams.WIDE, "wide")
    finite("wide S-matrix", wide.s)
    k, delta = sparams.rollett(wide.s)

    # noise figure sweep
    noise_plot = post.load(folders["noise"], "noise_sweep.raw", "frequency",
                           "onoise_spectrum", "inoise_spectrum")
    ac_plot = post.load(folders["noise"], "noise_sweep_ac.raw", "frequency", "v(port2)")
    nf_frequency, nf_db = noise.noise_figures(noise_plot, ac_plot)
    sparams.covers(nf_frequency, *SWEEP, "noise")

    # stepped tone and its fit
    plot = post.load(folders["tone"], "tone.raw", "time", "v(emf)", "v(port2)")
    powers_dbm, output_dbm, fit = stepped_tone(
        plot.vector("time"), plot.vector("v(emf)"), plot.vector("v(port2)"), steps)

    return Corner(
        name=corner,
        frequency=sweep.f,
        s21_db=finite("S21", sweep.s_db[:, 1, 0]),
        s11_db=finite("S11", sweep.s_db[:, 0, 0]),
        nf_frequency=nf_frequency,
        nf_db=finite("NF", nf_db),
        wide_frequency=wide.f,
        k=k,
        delta=finite("abs(Delta)", delta),
        powers_dbm=powers_dbm,
        output_dbm=output_dbm,
        fit=fit)


def stepped_tone(time, emf, output, steps, resistance=tone.RESISTANCE):
    # each step's available power, its output power and the fit, as the tone bench fits
    powers_dbm, gains = tone.steps_from_waveform(time, emf, output, **steps,
                                                 resistance=resistance)
    fit = tone.fit(powers_dbm, gains, resistance)
    # the plot picks its corner by this figure, so it must be one
    finite("fitted IIP3", fit["iip3_dbm"])
    # output power into a load of the source's resistance: |V|^2/(2R) over the available
    # |EMF|^2/(8R)
    output_dbm = powers_dbm + 20 * numpy.log10(2 * numpy.abs(gains))
    return powers_dbm, finite("tone output", output_dbm), fit


# DRAWING: one figure a plot, the run named under its title

def new_figure(title, run, rows=1, columns=1, size=SIZE, **share):
    # Agg alone, no pyplot: nothing global, nothing to close
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawing = Figure(figsize=size, dpi=DPI, layout="constrained")
    FigureCanvasAgg(drawing)
    axes = drawing.subplots(rows, columns, **{"sharex": True, **share})
    caption = f"{run}, extracted core"
    if columns > 1:
        # each column titles its own axes, so the run goes under the figure's title;
        # about 14.5 characters of 8.5 pt fit an inch
        drawing.suptitle(f"{title}\n{textwrap.fill(caption, round(14.5 * size[0]))}",
                         fontsize=8.5)
        return drawing, axes
    drawing.suptitle(title, fontsize=11)
    first = axes[0] if rows > 1 else axes
    # about 95 characters of 8 pt fit over the axes
    first.set_title(textwrap.fill(caption, 95), fontsize=8, color="0.3")
    return drawing, axes


def band(axes, span=BAND_GHZ):
    axes.axvspan(*span, color=BAND_COLOUR, zorder=0, lw=0)
    axes.text(sum(span) / 2, 0.98, "band", transform=axes.get_xaxis_transform(),
              fontsize=7, color="0.4", ha="center", va="top")


def limit(axes, value, text, style="-", below=False, span=None):
    # across the whole axis, or only over span (the band, where the row applies)
    if span is None:
        axes.axhline(value, color=LIMIT_COLOUR, lw=1.2, ls=style, zorder=2)
        place, offset = (0, "axes fraction"), 3
    else:
        axes.hlines(value, *span, color=LIMIT_COLOUR, lw=2.5, ls=style, zorder=3)
        place, offset = (span[1], "data"), 4
    axes.annotate(text, xy=(place[0], value), xycoords=(place[1], "data"),
                  xytext=(offset, -2 if below else 2), textcoords="offset points",
                  fontsize=7.5, color=LIMIT_COLOUR, ha="left",
                  va="top" if below else "bottom")


def corner_handles(labels=None, names=CORNERS):
    from matplotlib.lines import Line2D

    return [Line2D([], [], color=COLOURS[name], lw=1.5,
                   label=labels[name] if labels else name) for name in names]


def style(axes):
    axes.grid(True, color="0.85", lw=0.6)
    axes.tick_params(labelsize=8)


def draw_sparams(corners, limits_found, run):
    from matplotlib.lines import Line2D

    drawing, axes = new_figure("S21 and S11 after the bank and gain trims", run)
    band(axes)
    for corner in corners:
        axes.plot(corner.frequency / GIGA, corner.s21_db, color=COLOURS[corner.name], lw=1.4)
        axes.plot(corner.frequency / GIGA, corner.s11_db, color=COLOURS[corner.name], lw=1.2,
                  ls="--")
    axes.set_xlim(SWEEP[0] / GIGA, SWEEP[1] / GIGA)
    lowest = min(corner.s11_db.min() for corner in corners)
    axes.set_ylim(min(-30, lowest - 3), 16)
    limit(axes, limits_found["s21"], f"S21 limit {limits_found['s21']:g} dB in band",
          below=True, span=BAND_GHZ)
    limit(axes, limits_found["s11"], f"S11 limit {limits_found['s11']:g} dB in band",
          span=BAND_GHZ)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("dB", fontsize=9)
    kinds = [Line2D([], [], color="0.2", lw=1.4, label="S21"),
             Line2D([], [], color="0.2", lw=1.2, ls="--", label="S11")]
    axes.legend(handles=corner_handles() + kinds, fontsize=7.5, loc="lower right", ncol=3)
    style(axes)
    return drawing


def draw_noise(corners, limits_found, run,
               title="Noise figure after the bank and gain trims, source at 290 K", span=BAND_GHZ):
    drawing, axes = new_figure(title, run)
    band(axes, span)
    for corner in corners:
        axes.plot(corner.nf_frequency / GIGA, corner.nf_db, color=COLOURS[corner.name], lw=1.4)
    axes.set_xlim(SWEEP[0] / GIGA, SWEEP[1] / GIGA)
    highest = max(corner.nf_db.max() for corner in corners)
    axes.set_ylim(0, max(limits_found["nf"], highest) + 1)
    limit(axes, limits_found["nf"], f"limit {limits_found['nf']:g} dB", span=span)
    limit(axes, limits_found["nf_stretch"], f"stretch {limits_found['nf_stretch']:g} dB",
          style=(0, (2, 1)), span=span)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("NF (dB)", fontsize=9)
    axes.legend(handles=corner_handles(), fontsize=7.5, loc="lower left", ncol=4)
    style(axes)
    return drawing


def lowest_iip3(corners):
    # the corner whose stepped-tone fit gives the lowest IIP3, where the linearity rows are
    # decided; corners come in CORNERS order, so a tie goes to the first
    return min(corners, key=lambda corner: corner.fit["iip3_dbm"]).name


def tone_shown(corners):
    # tt beside the corner of the lowest IIP3 (tt alone when it is that corner), and the
    # words that name them
    lowest = lowest_iip3(corners)
    shown = [corner for corner in corners if corner.name in ("tt", lowest)]
    if shown[0].name != "tt":
        raise ValueError("no tt among the tone runs")
    words = "tt (lowest IIP3)" if lowest == "tt" else f"tt and {lowest} (lowest IIP3)"
    return shown, words


def draw_tone(corners, run, frequency):
    # all four corners' fits pick the one drawn beside tt
    shown, words = tone_shown(corners)
    drawing, axes = new_figure(f"Stepped single tone at {frequency / GIGA:g} GHz, {words}", run)
    tone_axes(axes, shown)
    axes.set_xlabel("available input power (dBm)", fontsize=9)
    axes.set_ylabel("output fundamental into 50 ohm (dBm)", fontsize=9)
    return drawing


def tone_axes(axes, corners):
    # each corner's steps, the fit's slope-1 and slope-3 lines, their intercept and the
    # input P1dB; a corner is anything with a name, powers_dbm, output_dbm and fit
    from matplotlib.lines import Line2D

    lowest = min(corner.powers_dbm[0] for corner in corners)
    highest = max(max(corner.powers_dbm[-1], corner.fit["iip3_dbm"]) for corner in corners) + 3
    line = numpy.array([lowest, highest])
    labels = {}
    for corner in corners:
        colour = COLOURS[corner.name]
        fit = corner.fit
        iip3, gain, p1db = fit["iip3_dbm"], fit["a1_db"], fit["p1db_dbm"]
        axes.plot(corner.powers_dbm, corner.output_dbm, ls="none", marker=".", ms=4,
                  color=colour)
        # slope 1 from the fitted a1; slope 3 through the intercept it makes with the fitted a3
        axes.plot(line, line + gain, color=colour, lw=0.9)
        axes.plot(line, 3 * line - 2 * iip3 + gain, color=colour, lw=0.9, ls="--")
        axes.plot([iip3], [iip3 + gain], ls="none", marker="o", ms=6, mfc="none",
                  mec=colour, mew=1.2)
        axes.plot([p1db], [p1db + gain - 1], ls="none", marker="v", ms=6, color=colour)
        labels[corner.name] = f"{corner.name}: IIP3 {iip3:.1f}, P1dB {p1db:.1f} dBm"
    outputs = numpy.concatenate([corner.output_dbm for corner in corners])
    top = max(corner.fit["iip3_dbm"] + corner.fit["a1_db"] for corner in corners)
    axes.set_xlim(lowest, highest)
    axes.set_ylim(outputs.min() - 5, top + 4)
    kinds = [Line2D([], [], color="0.2", ls="none", marker=".", ms=4, label="steps"),
             Line2D([], [], color="0.2", lw=0.9, label="slope 1 from the fit"),
             Line2D([], [], color="0.2", lw=0.9, ls="--", label="slope 3 from the fit"),
             Line2D([], [], color="0.2", ls="none", marker="o", mfc="none", label="intercept"),
             Line2D([], [], color="0.2", ls="none", marker="v", label="input P1dB")]
    first = axes.legend(handles=corner_handles(labels, [corner.name for corner in corners]),
                        fontsize=7.5, loc="upper left")
    axes.add_artist(first)
    axes.legend(handles=kinds, fontsize=7.5, loc="lower right")
    style(axes)


def draw_stability(corners, limits_found, run):
    from matplotlib.ticker import FuncFormatter

    drawing, (upper, lower) = new_figure("Stability: Rollett K and abs(Delta)", run, rows=2)
    for corner in corners:
        upper.plot(corner.wide_frequency / GIGA, corner.k, color=COLOURS[corner.name], lw=1.3)
        lower.plot(corner.wide_frequency / GIGA, corner.delta, color=COLOURS[corner.name],
                   lw=1.3)
    upper.set_xscale("log")
    upper.set_yscale("log")
    upper.set_xlim(sparams.WIDE[0] / GIGA, sparams.WIDE[1] / GIGA)
    upper.set_ylim(limits_found["k"] / 2, max(corner.k.max() for corner in corners) * 2)
    limit(upper, limits_found["k"], f"K limit {limits_found['k']:g}")
    lower.set_ylim(0, limits_found["delta"] * 1.25)
    limit(lower, limits_found["delta"], f"abs(Delta) limit {limits_found['delta']:g}")
    lower.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    upper.set_ylabel("K", fontsize=9)
    lower.set_ylabel("abs(Delta)", fontsize=9)
    lower.set_xlabel("frequency (GHz)", fontsize=9)
    lower.legend(handles=corner_handles(), fontsize=7.5, loc="upper right", ncol=4)
    style(upper)
    style(lower)
    return drawing


def rendered(drawing, opaque=False):
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=DPI)
    if not opaque:
        return buffer.getvalue()
    # the figure is drawn on white, so every pixel's alpha is 255: the same pixels as RGB,
    # at Pillow's fullest compression, take about a tenth fewer bytes
    from PIL import Image

    image = Image.open(buffer)
    if image.mode != "RGBA" or image.getchannel("A").getextrema() != (255, 255):
        raise ValueError("the figure has transparent pixels")
    smaller = io.BytesIO()
    image.convert("RGB").save(smaller, format="png", optimize=True)
    return smaller.getvalue()


def make(runs, out, run, config_path):
    limits_found = limits(config_path)
    steps = ladder(config_path)
    corners = []
    for corner in CORNERS:
        try:
            corners.append(read_corner(runs, corner, steps))
        except (RawError, ValueError, OSError, ArithmeticError) as error:
            raise ValueError(f"corner {corner}: {error}") from None
    images = [rendered(draw_sparams(corners, limits_found, run)),
              rendered(draw_noise(corners, limits_found, run)),
              rendered(draw_tone(corners, run, steps["f0"])),
              rendered(draw_stability(corners, limits_found, run))]
    return publish(out, FILES, images)


def publish(out, names, images):
    # every image is drawn before any file is written, so a failure leaves the old set
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    partials = [out / f".{name}.partial" for name in names]
    try:
        for partial, image in zip(partials, images):
            partial.write_bytes(image)
    except OSError:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise
    finals = [out / name for name in names]
    for partial, final in zip(partials, finals):
        os.replace(partial, final)
    return finals


# LNAD MODE CHANGE: M1's current through the gain code's 3-to-0 and 0-to-3 changes, one
# step.raw of lnad's step bench before a change to the circuit and one after it

LNAD_CONFIG = ROOT / "signoff" / "lnad.toml"
MODE_WINDOW = (-20e-9, 300e-9)
MODE_CHANGES = ("3 to 0", "0 to 3")
MODE_SIZE = (9.0, 3.8)
MODE_FILE = "lnad_mode_change.png"


@dataclass
class Window:
    time_ns: numpy.ndarray
    im1_ma: numpy.ndarray
    final_ma: float

    def lowest(self):
        # from the change on, as a fraction of the final value
        return float(self.im1_ma[self.time_ns >= 0].min() / self.final_ma)


def mode_timing(config_path):
    # the step bench's post line: python3 -m kelvane.step --steps T1 T2 --hold H --final F ...
    # and the mode_dip row's limit, so that the plot shows what the row judges
    options = post_options(config_path, "step", "kelvane.step", step.options)
    if not 0 < options.final <= options.hold:
        raise ValueError(f"{config_path}: final window {options.final:.6g} s is not within the "
                         f"hold of {options.hold:.6g} s")
    sense, dip = row_limits(config_path).get("mode_dip", (None, None))
    if sense != "min":
        raise ValueError(f"{config_path}: no row mode_dip with a min limit")
    return {"steps": tuple(options.steps), "hold": options.hold, "final": options.final,
            "dip": dip}


def mode_windows(path, steps, hold, final, window=MODE_WINDOW):
    # M1's current around each change, the time from the change in ns; its final value is
    # kelvane.step's: the time-weighted mean over the last final seconds of the hold
    path = Path(path)
    plot = post.load(path.parent, path.name, "time", "im1")
    try:
        return change_windows(plot.vector("time"), plot.vector("im1"), steps, hold, final,
                              window)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def change_windows(time, current, steps, hold, final, window):
    time = waveform.check_time(time, current)
    windows = []
    for start in steps:
        time_ns, values = cut(time, current, start, window)
        settled = func.mean_current(time, current, start + hold - final, start + hold)
        if not settled > 0:
            raise ValueError(f"final current {settled:.6g} A after the change at "
                             f"{start:.6g} s is not positive")
        windows.append(Window(time_ns, values * 1e3, settled * 1e3))
    return windows


def cut(time, values, start, window):
    # the points within window of start, the ends interpolated; the time from start in ns
    low, high = start + window[0], start + window[1]
    if low < time[0] or high > time[-1]:
        raise ValueError(f"window [{low:.6g}, {high:.6g}] s around the change at "
                         f"{start:.6g} s lies outside the transient "
                         f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = (time > low) & (time < high)
    grid = numpy.concatenate([[low], time[inside], [high]])
    return (grid - start) * GIGA, numpy.interp(grid, time, values)


def draw_mode_change(before, after, run, steps, dip):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawing = Figure(figsize=MODE_SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(drawing)
    panels = drawing.subplots(1, 2, sharey=True)
    # about 120 characters of 8.5 pt fit across the figure
    drawing.suptitle("Kelvane-D gain code change: M1's current, both halves\n"
                     + textwrap.fill(run, 120, break_on_hyphens=False), fontsize=8.5)
    top = max(window.im1_ma.max() for window in (*before, *after))
    for axes, old, new, change, start in zip(panels, before, after, MODE_CHANGES, steps):
        axes.plot(old.time_ns, old.im1_ma, color="tab:red", lw=1.2, zorder=3,
                  label=f"before, lowest {old.lowest():.2f} of its final")
        axes.plot(new.time_ns, new.im1_ma, color="black", lw=1.4, zorder=3,
                  label=f"after, lowest {new.lowest():.2f} of its final")
        axes.axhline(new.final_ma, color="tab:blue", lw=0.6, zorder=2,
                     label=f"after, final {new.final_ma:.2f} mA")
        axes.axhline(dip * new.final_ma, color=LIMIT_COLOUR, lw=0.9, ls="--", zorder=2,
                     label=f"{dip:g} of final (mode_dip)")
        axes.axvline(0, color="0.6", lw=0.6, ls=":", zorder=1)
        axes.set_title(f"code {change} at {start * 1e6:g} us", fontsize=9)
        axes.set_xlim(MODE_WINDOW[0] * GIGA, MODE_WINDOW[1] * GIGA)
        axes.set_ylim(0, top * 1.15)
        axes.set_xlabel("time from the change (ns)", fontsize=9)
        axes.legend(fontsize=7, loc="lower right")
        style(axes)
    panels[0].set_ylabel("M1 current (mA)", fontsize=9)
    return drawing


def make_mode_change(before, after, out, run, config_path):
    timing = mode_timing(config_path)
    arguments = (timing["steps"], timing["hold"], timing["final"])
    windows = [mode_windows(path, *arguments) for path in (before, after)]
    image = rendered(draw_mode_change(*windows, run, timing["steps"], timing["dip"]))
    # drawn before the file is written, so a failure leaves the old PNG
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    try:
        partial.write_bytes(image)
    except OSError:
        partial.unlink(missing_ok=True)
        raise
    os.replace(partial, out)
    return out


def mode_change_main(words):
    parser = argparse.ArgumentParser(prog="kelvane.plots mode-change")
    parser.add_argument("--before", required=True, help="step.raw of lnad's step bench, before")
    parser.add_argument("--after", required=True, help="step.raw of lnad's step bench, after")
    parser.add_argument("--out", required=True, help=f"the PNG, for example doc/plots/{MODE_FILE}")
    parser.add_argument("--run", required=True, help="the command, circuits and date of the runs")
    parser.add_argument("--config", default=str(LNAD_CONFIG),
                        help="the signoff configuration: the step bench's times and mode_dip")
    arguments = parser.parse_args(words)
    if not arguments.run.strip():
        parser.error("--run is empty")
    try:
        print(make_mode_change(arguments.before, arguments.after, arguments.out, arguments.run,
                               arguments.config))
    except (RawError, ValueError, OSError, ArithmeticError, ImportError) as error:
        print(f"kelvane.plots mode-change: error: {error}", file=sys.stderr)
        sys.exit(1)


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
    arguments = parser.parse_args(words)
    if not arguments.run.strip():
        parser.error("--run is empty")
    try:
        for path in make_lnad(arguments.runs, arguments.out, arguments.run, arguments.config):
            print(path)
    except (RawError, ValueError, OSError, ArithmeticError, ImportError) as error:
        print(f"kelvane.plots lnad: error: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    # python3 -m kelvane.plots mode-change ... draws lnad's mode change, lnad ... lnad's
    # datasheet plots; else lna's plots
    if sys.argv[1:2] == ["mode-change"]:
        mode_change_main(sys.argv[2:])
        return
    if sys.argv[1:2] == ["lnad"]:
        lnad_main(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(prog="kelvane.plots")
    parser.add_argument("--runs", required=True,
                        help="a folder holding sp/, noise/ and tone/ with one folder a corner")
    parser.add_argument("--out", required=True, help="the folder for the PNGs")
    parser.add_argument("--run", required=True, help="the command and date of the runs")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lna.toml"),
                        help="the signoff configuration: limits and the tone ladder")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("--run is empty")
    try:
        for path in make(arguments.runs, arguments.out, arguments.run, arguments.config):
            print(path)
    except (RawError, ValueError, OSError, ArithmeticError) as error:
        print(f"kelvane.plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
