import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy

from kelvane import noise, post, sparams
from kelvane.plot_common import (
    BAND_GHZ, COLOURS, CORNERS, GIGA, ROOT, SWEEP, band, command_line, corner_handles,
    draw_noise, extracted, finite, ladder, limit, limits, new_figure, publish, rendered,
    stepped_tone, style, tone_axes, tone_shown)
from kelvane.rawfile import RawError
from kelvane.sp import pair

# LNA DATASHEET: S21 and S11, the noise figure, the stepped tone and K across the band,
# from the spec folder of the last signoff run of signoff/lna.toml (one folder a corner)

# signoff's netlist of a run names the core's source in its second line
EXTRACTED = "* lna_core, extracted by Magic"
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


LNA_ROWS = {"s21": "min", "s11": "max", "nf": "max", "nf_stretch": "max", "k": "min",
            "delta": "max"}


def read_corner(runs, corner, steps):
    folders = {bench: Path(runs) / bench / corner for bench in ("sp", "noise", "tone")}
    for folder in folders.values():
        extracted(folder, EXTRACTED)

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


def draw_tone(corners, run, frequency):
    # all four corners' fits pick the one drawn beside tt
    shown, words = tone_shown(corners)
    drawing, axes = new_figure(f"Stepped single tone at {frequency / GIGA:g} GHz, {words}", run)
    tone_axes(axes, shown)
    axes.set_xlabel("available input power (dBm)", fontsize=9)
    axes.set_ylabel("output fundamental into 50 ohm (dBm)", fontsize=9)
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


def make(runs, out, run, config_path):
    limits_found = limits(config_path, LNA_ROWS)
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




def main(words):
    parser = argparse.ArgumentParser(prog="kelvane.plots")
    parser.add_argument("--runs", required=True,
                        help="a folder holding sp/, noise/ and tone/ with one folder a corner")
    parser.add_argument("--out", required=True, help="the folder for the PNGs")
    parser.add_argument("--run", required=True, help="the command and date of the runs")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lna.toml"),
                        help="the signoff configuration: limits and the tone ladder")
    command_line(parser, words, lambda arguments: make(arguments.runs, arguments.out,
                                                       arguments.run, arguments.config))
