import argparse

import numpy

from kelvane import post, waveform

RESISTANCE = 50.0
PER_CYCLE = 64


def intermodulation(time, emf, port2, f1, f2, start, stop):
    time = waveform.check_time(time, emf, port2)
    low, high = sorted((f1, f2))
    if not low > 0 or high == low:
        raise ValueError(f"tones {f1:.6g} and {f2:.6g} Hz are not two positive tones")
    im3_low = 2 * low - high
    im3_high = 2 * high - low
    if im3_low <= 0:
        raise ValueError(f"lower IM3 product {im3_low:.6g} Hz is not positive")
    # every tone and product must sit on a bin of the window, else they leak into
    # each other: the window holds whole cycles of the difference frequency and the
    # tones are whole multiples of it
    span = stop - start
    frequencies = numpy.array([low, high, im3_low, im3_high])
    bins = frequencies * span
    if numpy.any(numpy.abs(bins - numpy.round(bins)) > 1e-3) or span * (high - low) < 1 - 1e-3:
        raise ValueError(f"window of {span:.6g} s does not hold whole cycles of "
                         f"{low:.6g}, {high:.6g} Hz and their difference")
    samples = PER_CYCLE * int(numpy.ceil(im3_high * span))
    source = waveform.phasors(time, emf, frequencies[:2], start, stop, samples)
    output = waveform.phasors(time, port2, frequencies, start, stop, samples)
    if numpy.any(numpy.abs(source) == 0) or numpy.any(numpy.abs(output) == 0):
        raise ValueError("a tone or product is missing from the window")
    power_in = waveform.available_dbm(source, RESISTANCE)
    level = 20 * numpy.log10(numpy.abs(output))
    # each product against the tone beside it, referred to that tone's input power
    im3_low_dbc = level[2] - level[0]
    im3_high_dbc = level[3] - level[1]
    intercepts = [power_in[0] - im3_low_dbc / 2, power_in[1] - im3_high_dbc / 2]
    worse = 0 if im3_low_dbc >= im3_high_dbc else 1
    return {
        "iip3_2tone_dbm": float(intercepts[worse]),
        "im3_low_dbc": float(im3_low_dbc),
        "im3_high_dbc": float(im3_high_dbc),
        "power_in_dbm": power_in,
    }


def compute(arguments):
    plot = post.load(post.run_folder(), "twotone.raw", "time", "v(emf)", "v(port2)")
    result = intermodulation(plot.vector("time"), plot.vector("v(emf)"),
                             plot.vector("v(port2)"), arguments.f1, arguments.f2,
                             *arguments.window)
    return [(name, result[name]) for name in ("iip3_2tone_dbm", "im3_low_dbc", "im3_high_dbc")]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.twotone")
    parser.add_argument("--f1", type=float, required=True)
    parser.add_argument("--f2", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("T3", "T4"))
    arguments = parser.parse_args()
    post.main("kelvane.twotone", lambda: compute(arguments))
