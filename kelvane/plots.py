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

from kelvane import func, noise, post, sparams, tone, waveform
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


def limits(config_path):
    found = row_limits(config_path)
    wanted = {"s21": "min", "s11": "max", "nf": "max", "nf_stretch": "max",
              "k": "min", "delta": "max"}
    for name, sense in wanted.items():
        if name not in found or found[name][0] != sense:
            raise ValueError(f"{config_path}: no row {name} with a {sense} limit")
    return {name: value for name, (_, value) in found.items() if name in wanted}


def ladder(config_path):
    # the tone bench's post line: python3 -m kelvane.tone --f0 ... --settle N
    benches = [bench for bench in load_toml(config_path).get("bench", [])
               if bench.get("name") == "tone"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise ValueError(f"{config_path}: no single tone bench with a post line")
    words = shlex.split(benches[0]["post"])
    if words[:3] != ["python3", "-m", "kelvane.tone"]:
        raise ValueError(f"{config_path}: tone post line is not kelvane.tone: {words[:3]}")
    # the tone bench's own options, so that a ladder it would refuse is refused here too
    parser = tone.ladder_options(argparse.ArgumentParser(add_help=False, exit_on_error=False))
    try:
        options = parser.parse_args(words[3:])
    except (argparse.ArgumentError, SystemExit):
        raise ValueError(f"{config_path}: unparsed tone post line {benches[0]['post']!r}") from None
    return vars(options)


# READING: one corner's sweeps and tone

def extracted(folder):
    path = Path(folder) / "cells.spice"
    try:
        lines = path.read_text().splitlines()[:2]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if EXTRACTED not in lines:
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
    powers_dbm, gains = tone.steps_from_waveform(
        plot.vector("time"), plot.vector("v(emf)"), plot.vector("v(port2)"), **steps)
    fit = tone.fit(powers_dbm, gains)
    # output power into the 50 ohm port: |V2|^2/(2R) over the available |EMF|^2/(8R)
    output_dbm = powers_dbm + 20 * numpy.log10(2 * numpy.abs(gains))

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
        output_dbm=finite("tone output", output_dbm),
        fit=fit)


# DRAWING: one figure a plot, the run named under its title

def new_figure(title, run, rows=1):
    # Agg alone, no pyplot: nothing global, nothing to close
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    drawing = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    FigureCanvasAgg(drawing)
    axes = drawing.subplots(rows, 1, sharex=True)
    drawing.suptitle(title, fontsize=11)
    first = axes[0] if rows > 1 else axes
    # about 95 characters of 8 pt fit over the axes
    first.set_title(textwrap.fill(f"{run}, extracted core", 95), fontsize=8, color="0.3")
    return drawing, axes


def band(axes):
    axes.axvspan(*BAND_GHZ, color=BAND_COLOUR, zorder=0, lw=0)
    axes.text(sum(BAND_GHZ) / 2, 0.98, "band", transform=axes.get_xaxis_transform(),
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


def corner_handles(labels=None):
    from matplotlib.lines import Line2D

    return [Line2D([], [], color=COLOURS[name], lw=1.5,
                   label=labels[name] if labels else name) for name in CORNERS]


def style(axes):
    axes.grid(True, color="0.85", lw=0.6)
    axes.tick_params(labelsize=8)


def draw_sparams(corners, limits_found, run):
    from matplotlib.lines import Line2D

    drawing, axes = new_figure("S21 and S11 after the bank trim", run)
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


def draw_noise(corners, limits_found, run):
    drawing, axes = new_figure("Noise figure after the bank trim, source at 290 K", run)
    band(axes)
    for corner in corners:
        axes.plot(corner.nf_frequency / GIGA, corner.nf_db, color=COLOURS[corner.name], lw=1.4)
    axes.set_xlim(SWEEP[0] / GIGA, SWEEP[1] / GIGA)
    highest = max(corner.nf_db.max() for corner in corners)
    axes.set_ylim(0, max(limits_found["nf"], highest) + 1)
    limit(axes, limits_found["nf"], f"limit {limits_found['nf']:g} dB", span=BAND_GHZ)
    limit(axes, limits_found["nf_stretch"], f"stretch {limits_found['nf_stretch']:g} dB",
          style=(0, (2, 1)), span=BAND_GHZ)
    axes.set_xlabel("frequency (GHz)", fontsize=9)
    axes.set_ylabel("NF (dB)", fontsize=9)
    axes.legend(handles=corner_handles(), fontsize=7.5, loc="lower left", ncol=4)
    style(axes)
    return drawing


def draw_tone(corners, run, frequency):
    from matplotlib.lines import Line2D

    drawing, axes = new_figure(f"Stepped single tone at {frequency / GIGA:g} GHz", run)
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
    axes.set_xlabel("available input power (dBm)", fontsize=9)
    axes.set_ylabel("output fundamental into 50 ohm (dBm)", fontsize=9)
    kinds = [Line2D([], [], color="0.2", ls="none", marker=".", ms=4, label="steps"),
             Line2D([], [], color="0.2", lw=0.9, label="slope 1 from the fit"),
             Line2D([], [], color="0.2", lw=0.9, ls="--", label="slope 3 from the fit"),
             Line2D([], [], color="0.2", ls="none", marker="o", mfc="none", label="intercept"),
             Line2D([], [], color="0.2", ls="none", marker="v", label="input P1dB")]
    first = axes.legend(handles=corner_handles(labels), fontsize=7.5, loc="upper left")
    axes.add_artist(first)
    axes.legend(handles=kinds, fontsize=7.5, loc="lower right")
    style(axes)
    return drawing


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


def rendered(drawing):
    buffer = io.BytesIO()
    drawing.savefig(buffer, format="png", dpi=DPI)
    return buffer.getvalue()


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
    # every image is drawn before any file is written, so a failure leaves the old set
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    partials = [out / f".{name}.partial" for name in FILES]
    try:
        for partial, image in zip(partials, images):
            partial.write_bytes(image)
    except OSError:
        for partial in partials:
            partial.unlink(missing_ok=True)
        raise
    finals = [out / name for name in FILES]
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
    config = load_toml(config_path)
    benches = [bench for bench in config.get("bench", []) if bench.get("name") == "step"]
    if len(benches) != 1 or "post" not in benches[0]:
        raise ValueError(f"{config_path}: no single step bench with a post line")
    words = shlex.split(benches[0]["post"])
    if words[:3] != ["python3", "-m", "kelvane.step"]:
        raise ValueError(f"{config_path}: step post line is not kelvane.step: {words[:3]}")
    parser = argparse.ArgumentParser(add_help=False, exit_on_error=False, allow_abbrev=False)
    parser.add_argument("--steps", type=float, nargs=2, required=True)
    parser.add_argument("--hold", type=float, required=True)
    parser.add_argument("--final", type=float, required=True)
    try:
        options, _ = parser.parse_known_args(words[3:])
    except (argparse.ArgumentError, SystemExit):
        raise ValueError(f"{config_path}: unparsed step post line {benches[0]['post']!r}") from None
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
    current = plot.vector("im1")
    try:
        time = waveform.check_time(plot.vector("time"), current)
        windows = []
        for start in steps:
            low, high = start + window[0], start + window[1]
            if low < time[0] or high > time[-1]:
                raise ValueError(f"window [{low:.6g}, {high:.6g}] s around the change at "
                                 f"{start:.6g} s lies outside the transient "
                                 f"[{time[0]:.6g}, {time[-1]:.6g}] s")
            settled = func.mean_current(time, current, start + hold - final, start + hold)
            if not settled > 0:
                raise ValueError(f"final current {settled:.6g} A after the change at "
                                 f"{start:.6g} s is not positive")
            inside = (time > low) & (time < high)
            grid = numpy.concatenate([[low], time[inside], [high]])
            windows.append(Window((grid - start) * GIGA, numpy.interp(grid, time, current) * 1e3,
                                  settled * 1e3))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return windows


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


def main():
    # python3 -m kelvane.plots mode-change ... draws lnad's mode change; else lna's plots
    if sys.argv[1:2] == ["mode-change"]:
        mode_change_main(sys.argv[2:])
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
