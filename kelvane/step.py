import argparse
import math

from kelvane import func, lnad_func, post

CURRENTS = ("im1", "itank")
# the gain code falls from 3 to 0 at the first step and rises back at the second
DIRECTIONS = ("down", "up")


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


def compute(arguments):
    plot = post.load(post.run_folder(), "step.raw", "time", *CURRENTS, "v(emfp)", "v(emfn)",
                     "v(port3)", "v(port4)")
    timing = (arguments.hold, arguments.tone_delay, arguments.tone_length, arguments.final,
              arguments.bin, arguments.tolerance)
    check_timing(arguments.steps, *timing)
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
    ]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.step")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--steps", type=float, nargs=2, required=True, metavar=("T1", "T2"),
                        help="the code falls 3 to 0 at T1 and rises 0 to 3 at T2")
    parser.add_argument("--hold", type=float, required=True)
    parser.add_argument("--tone-delay", type=float, required=True)
    parser.add_argument("--tone-length", type=float, required=True)
    parser.add_argument("--final", type=float, required=True)
    parser.add_argument("--bin", type=float, required=True)
    parser.add_argument("--tolerance", type=float, default=0.02)
    arguments = parser.parse_args()
    post.main("kelvane.step", lambda: compute(arguments))
