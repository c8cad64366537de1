import argparse
import math

import numpy

from kelvane import post, waveform

MINIMUM_IDLE_POINTS = 3


def mean_current(time, current, start, stop):
    # time-weighted: ngspice steps are short in edges and long at rest
    time = waveform.check_time(time, current)
    if not stop > start:
        raise ValueError(f"idle window [{start:.6g}, {stop:.6g}] s is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"idle window [{start:.6g}, {stop:.6g}] s lies outside the "
                         f"transient [{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = (time > start) & (time < stop)
    if numpy.count_nonzero(inside) < MINIMUM_IDLE_POINTS:
        raise ValueError(f"idle window has {numpy.count_nonzero(inside)} time steps, "
                         f"fewer than {MINIMUM_IDLE_POINTS}")
    grid = numpy.concatenate([[start], time[inside], [stop]])
    values = numpy.interp(grid, time, current)
    return numpy.trapezoid(values, grid) / (stop - start)


def transducer_gain_db(time, emf, port2, f0, start, stop):
    # whole cycles from the window start; a partial cycle would leak the DC of port2
    time = waveform.check_time(time, emf, port2)
    cycles = math.floor((stop - start) * f0 + 1e-6)
    if cycles < 1:
        raise ValueError(f"tone window [{start:.6g}, {stop:.6g}] s holds no whole cycle")
    source = waveform.fundamental(time, emf, f0, start, cycles)
    output = waveform.fundamental(time, port2, f0, start, cycles)
    if source == 0:
        raise ValueError("tone window has no EMF tone")
    return 10 * numpy.log10(4 * abs(output / source) ** 2)


def compute(arguments):
    plot = post.load(post.run_folder(), "func.raw", "time", "v(emf)", "v(port2)", "i(vdd)")
    time = plot.vector("time")
    # ngspice's source current flows into its + node, so the supply delivers -i(vdd)
    idd = mean_current(time, -plot.vector("i(vdd)"), *arguments.idle)
    gain = transducer_gain_db(time, plot.vector("v(emf)"), plot.vector("v(port2)"),
                              arguments.f0, *arguments.tone)
    return [("idd_ma", float(idd * 1e3)), ("gain_db", float(gain))]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.func")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--idle", type=float, nargs=2, required=True, metavar=("T1", "T2"))
    parser.add_argument("--tone", type=float, nargs=2, required=True, metavar=("T3", "T4"))
    arguments = parser.parse_args()
    post.main("kelvane.func", lambda: compute(arguments))
