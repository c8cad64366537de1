import argparse
import math

import numpy

from kelvane import func, lnad_func, post, waveform

CURRENTS = ("im1", "itank")
# the gain code falls from 3 to 0 at the first step and rises back at the second
DIRECTIONS = ("down", "up")
# the code then steps 1 to 2 and 2 to 1, G1 and G0 flipping together
MIDDLE = ("1to2", "2to1")


def check_timing(steps, hold, delay, length, final, width, tolerance):
    first, second = steps
    if not (hold > 0 and final > 0 and width > 0 and tolerance > 0 and delay >= 0
            and length > 0):
        raise ValueError("hold, final window, bin, tolerance and tone length must be "
                         "positive, and the tone delay not negative")
    if second - first < hold:
        raise ValueError(f"steps at {first:.6g} and {second:.6g} s are closer than the hold "
                         f"of {hold:.6g} s")
    if final > hold or width > hold:
        raise ValueError(f"final window {final:.6g} s or bin {width:.6g} s is longer than "
                         f"the hold of {hold:.6g} s")
    if delay + length > hold - final:
        raise ValueError(f"tone [{delay:.6g}, {delay + length:.6g}] s after the step runs into "
                         f"the final window [{hold - final:.6g}, {hold:.6g}] s")


def check_middle(steps, hold, middle, middle_hold, final):
    first, second = middle
    if not middle_hold > 0:
        raise ValueError("the middle changes' hold must be positive")
    # times given in decimal, so a rounding error may not count as an overlap
    slack = 1e-9 * middle_hold
    if first < steps[1] + hold - slack:
        raise ValueError(f"middle change at {first:.6g} s lies inside the second step's hold, "
                         f"which ends at {steps[1] + hold:.6g} s")
    if second - first < middle_hold - slack:
        raise ValueError(f"middle changes at {first:.6g} and {second:.6g} s are closer than "
                         f"their hold of {middle_hold:.6g} s")
    if final > middle_hold:
        raise ValueError(f"final window {final:.6g} s is longer than the middle changes' hold "
                         f"of {middle_hold:.6g} s")


def overlaps(low, high, windows):
    return any(low < stop and high > start for start, stop in windows)


def settle_time(time, current, start, hold, final, width, tolerance, tones=()):
    # the final value is the time-weighted mean over the hold's last stretch; a bin of
    # the hold counts as unsettled when its mean lies outside tolerance x |final| of it,
    # and bins that overlap a tone window are left out: the tone moves the bias
    settled = func.mean_current(time, current, start + hold - final, start + hold)
    count = math.floor(hold / width * (1 + 1e-9))
    settle = 0.0
    for index in range(count):
        low = start + index * width
        high = low + width
        if overlaps(low, high, tones):
            continue
        mean = func.mean_current(time, current, low, high)
        if abs(mean - settled) > tolerance * abs(settled):
            settle = high - start
    return settle, settled


def dip(time, current, start, hold, settled, tones=()):
    # M1's lowest current through a change as a fraction of its final value: the lowest
    # raw point from the change to the hold's end, unbinned, with the ends interpolated
    # and the tone windows left out (the tone is not the change)
    time = waveform.check_time(time, current)
    stop = start + hold
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"change [{start:.6g}, {stop:.6g}] s lies outside the transient "
                         f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    if not settled > 0:
        raise ValueError(f"final current {settled:.6g} A after the change at {start:.6g} s "
                         f"is not positive")
    inside = (time > start) & (time < stop)
    for low, high in tones:
        inside &= ~((time >= low) & (time <= high))
    values = numpy.concatenate([numpy.interp([start, stop], time, current), current[inside]])
    return float(values.min() / settled)


def compute(arguments):
    plot = post.load(post.run_folder(), "step.raw", "time", *CURRENTS, "v(emfp)", "v(emfn)",
                     "v(port3)", "v(port4)")
    timing = (arguments.hold, arguments.tone_delay, arguments.tone_length, arguments.final,
              arguments.bin, arguments.tolerance)
    check_timing(arguments.steps, *timing)
    check_middle(arguments.steps, arguments.hold, arguments.middle, arguments.middle_hold,
                 arguments.final)
    time = plot.vector("time")
    tones = [(start + arguments.tone_delay, start + arguments.tone_delay + arguments.tone_length)
             for start in arguments.steps]
    settle, finals = {}, {}
    for direction, start in zip(DIRECTIONS, arguments.steps):
        times = []
        for name in CURRENTS:
            seconds, finals[name, direction] = settle_time(
                time, plot.vector(name), start, arguments.hold, arguments.final, arguments.bin,
                arguments.tolerance, tones)
            times.append(seconds)
        settle[direction] = max(times)
    im1 = plot.vector("im1")
    dips = {code: dip(time, im1, start, arguments.hold, finals["im1", direction], tones)
            for code, direction, start in zip(("3to0", "0to3"), DIRECTIONS, arguments.steps)}
    for code, start in zip(MIDDLE, arguments.middle):
        settled = func.mean_current(time, im1, start + arguments.middle_hold - arguments.final,
                                    start + arguments.middle_hold)
        dips[code] = dip(time, im1, start, arguments.middle_hold, settled)
    emf, output = lnad_func.differential(plot)
    gain = {direction: func.transducer_gain_db(time, emf, output, arguments.f0, *tone)
            for direction, tone in zip(DIRECTIONS, tones)}
    return [
        ("settle_down_us", float(settle["down"] * 1e6)),
        ("settle_up_us", float(settle["up"] * 1e6)),
        *[(f"{name}_{code}_ma", float(finals[name, direction] * 1e3))
          for name in CURRENTS for direction, code in (("up", "high"), ("down", "low"))],
        ("gain_low_db", float(gain["down"])),
        ("gain_high_db", float(gain["up"])),
        ("step_gain_db", float(gain["up"] - gain["down"])),
        *[(f"dip_{code}", dips[code]) for code in ("3to0", "0to3", *MIDDLE)],
        ("dip_min", min(dips.values())),
    ]


def options(parser):
    # the step bench's post-line options, as its deck sets the changes and the tone windows
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--steps", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the code falls 3 to 0 at T1 and rises 0 to 3 at T2")
    parser.add_argument("--hold", type=float, required=True)
    parser.add_argument("--middle", type=float, nargs=2, required=True, metavar=("T3", "T4"),
                        help="the code steps 1 to 2 at T3 and 2 to 1 at T4")
    parser.add_argument("--middle-hold", type=float, required=True)
    parser.add_argument("--tone-delay", type=float, required=True)
    parser.add_argument("--tone-length", type=float, required=True)
    parser.add_argument("--final", type=float, required=True)
    parser.add_argument("--bin", type=float, required=True)
    parser.add_argument("--tolerance", type=float, default=0.02)
    return parser


if __name__ == "__main__":
    arguments = options(argparse.ArgumentParser(prog="kelvane.step")).parse_args()
    post.main("kelvane.step", lambda: compute(arguments))
