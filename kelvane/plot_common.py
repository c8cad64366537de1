import argparse
import io
import os
import shlex
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy

from kelvane import sparams, tone
from kelvane.rawfile import RawError

# matplotlib is imported where a figure is drawn: the tests read the data without it

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SWEEP = (2.0e9, 3.0e9)
GIGA = 1e9
BAND_GHZ = (sparams.BAND[0] / GIGA, sparams.BAND[1] / GIGA)
SIZE = (6.4, 4.2)
DPI = 100
LIMIT_COLOUR = "0.3"
BAND_COLOUR = "0.9"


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


def limits(config_path, wanted):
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

def extracted(folder, marker):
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


def command_line(parser, words, draw):
    # parse, refuse an empty --run, then draw and print each file written; a failure
    # prints one line and exits 1
    arguments = parser.parse_args(words)
    if not arguments.run.strip():
        parser.error("--run is empty")
    try:
        for path in draw(arguments):
            print(path)
    except (RawError, ValueError, OSError, ArithmeticError, ImportError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        sys.exit(1)
