import argparse
import os
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy

from kelvane import func, post, step, waveform
from kelvane.plot_common import (
    DPI, GIGA, LIMIT_COLOUR, ROOT, command_line, post_options, rendered, row_limits, style)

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
    command_line(parser, words, lambda arguments: [make_mode_change(
        arguments.before, arguments.after, arguments.out, arguments.run, arguments.config)])
