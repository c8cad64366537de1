import argparse

import numpy

from kelvane import lnad_func, post, waveform

RESISTANCE = 50.0
# a differential source: two 50 ohm sides in series
DIFFERENTIAL_RESISTANCE = 2 * RESISTANCE
# |G/a1 - 1| at 0.01, 0.05 and 1 dB of gain change
LINEAR = 0.00115
WINDOW_LOW = 0.00574
WINDOW_HIGH = 0.109
SLOPE_TOLERANCE = 0.2
MINIMUM_LINEAR_STEPS = 2
MINIMUM_WINDOW_STEPS = 4
MINIMUM_FIT_STEPS = 4


class FitError(ValueError):
    pass


def steps_from_waveform(time, emf, port2, f0, t0, steps, cycles, settle, per_cycle=64,
                        resistance=RESISTANCE):
    if steps < 1 or cycles < 1 or not 0 <= settle < cycles:
        raise FitError(f"bad ladder: {steps} steps of {cycles} cycles, {settle} to settle")
    time = waveform.check_time(time, emf, port2)
    sources = numpy.empty(steps, dtype=complex)
    outputs = numpy.empty(steps, dtype=complex)
    for step in range(steps):
        start = t0 + (step * cycles + settle) / f0
        sources[step] = waveform.fundamental(time, emf, f0, start, cycles - settle, per_cycle)
        outputs[step] = waveform.fundamental(time, port2, f0, start, cycles - settle, per_cycle)
    if numpy.any(sources == 0):
        raise FitError("a step has no EMF tone")
    return waveform.available_dbm(sources, resistance), outputs / sources


def within(gains, a1):
    # the run of steps from the lowest up to the first 1 dB away from a1; steps past it
    # that come back within 1 dB (expansion, then a clip) are no longer a cubic
    outside = numpy.flatnonzero(numpy.abs(gains / a1 - 1) >= WINDOW_HIGH)
    run = numpy.zeros(len(gains), dtype=bool)
    run[:outside[0] if len(outside) else len(gains)] = True
    return run


def small_signal_fit(amplitude2, gains):
    # G = a1 + b A^2 + d A^4 over the steps within 1 dB of a1, until that set stops
    # changing; without d the fifth order near 1 dB drags b, and so IIP3, by 0.5 dB
    # on a tanh
    a1 = gains[0]
    members = None
    for _ in range(100):
        chosen = within(gains, a1)
        if members is not None and numpy.array_equal(chosen, members):
            return a1, b, members
        members = chosen
        count = numpy.count_nonzero(members)
        if count < MINIMUM_FIT_STEPS:
            raise FitError(f"{count} steps lie within 1 dB of a1, fewer than "
                           f"{MINIMUM_FIT_STEPS}")
        power = amplitude2[members]
        matrix = numpy.column_stack([numpy.ones(count), power, power ** 2])
        (a1, b, _), *_ = numpy.linalg.lstsq(matrix, gains[members], rcond=None)
    raise FitError("the set of steps within 1 dB of a1 does not settle")


def intercept(powers_dbm, gains, resistance=RESISTANCE):
    # the cubic's intercept alone, for a ladder that need not reach 1 dB of compression;
    # powers are available from a source of that resistance
    powers_dbm = numpy.asarray(powers_dbm, dtype=float)
    gains = numpy.asarray(gains, dtype=complex)
    if powers_dbm.shape != gains.shape or powers_dbm.ndim != 1:
        raise FitError("powers and gains differ in shape")
    if not (numpy.all(numpy.isfinite(powers_dbm)) and numpy.all(numpy.isfinite(gains))):
        raise FitError("a step power or gain is not finite")
    if numpy.any(numpy.diff(powers_dbm) <= 0):
        raise FitError("step powers do not rise")
    if numpy.any(gains == 0):
        raise FitError("a step has zero gain")
    amplitude2 = 8 * resistance * 1e-3 * 10 ** (powers_dbm / 10)
    a1, b, members = small_signal_fit(amplitude2, gains)
    deviation = numpy.abs(gains / a1 - 1)
    linear = numpy.count_nonzero(deviation < LINEAR)
    if linear < MINIMUM_LINEAR_STEPS:
        raise FitError(f"{linear} steps lie within 0.01 dB of a1, fewer than "
                       f"{MINIMUM_LINEAR_STEPS}: start the ladder lower")

    # a3 from c = b/a1 = (3/4) a3/a1, kept complex so AM-PM counts as well as AM-AM
    c = b / a1
    window = members & (deviation >= WINDOW_LOW)
    count = numpy.count_nonzero(window)
    if count < MINIMUM_WINDOW_STEPS:
        raise FitError(f"{count} steps lie between 0.05 and 1 dB, fewer than "
                       f"{MINIMUM_WINDOW_STEPS}")
    slope = numpy.polyfit(powers_dbm[window], 10 * numpy.log10(deviation[window]), 1)[0]
    if abs(slope - 1) > SLOPE_TOLERANCE:
        raise FitError(f"deviation grows {slope:.3f} dB per dB between 0.05 and 1 dB, "
                       f"a cubic grows 1")
    if not abs(c) > 0:
        raise FitError("the fitted a3 is zero")
    intercept2 = 1 / abs(c)
    iip3_dbm = 10 * numpy.log10(intercept2 / (8 * resistance) / 1e-3)
    return {
        "a1": a1,
        "c": c,
        "slope": slope,
        "iip3_dbm": float(iip3_dbm),
        "iip3_sign": -1 if c.real < 0 else 1,
        "a1_db": float(20 * numpy.log10(2 * abs(a1))),
        "iip3_steps": int(count),
        "linear_steps": int(linear),
        "fit_steps": int(numpy.count_nonzero(members)),
    }


def fit(powers_dbm, gains, resistance=RESISTANCE):
    result = intercept(powers_dbm, gains, resistance)
    powers_dbm = numpy.asarray(powers_dbm, dtype=float)
    gains = numpy.asarray(gains, dtype=complex)

    # 1 dB compression, after any expansion
    gain_db = 20 * numpy.log10(numpy.abs(gains / result["a1"]))
    compressed = numpy.flatnonzero(gain_db <= -1)
    if len(compressed) == 0:
        raise FitError(f"gain never falls 1 dB below a1 (lowest {gain_db.min():+.3f} dB): "
                       f"end the ladder higher")
    step = compressed[0]
    if step == 0:
        raise FitError("the lowest step is already 1 dB compressed")
    fraction = (-1 - gain_db[step - 1]) / (gain_db[step] - gain_db[step - 1])
    p1db_dbm = powers_dbm[step - 1] + fraction * (powers_dbm[step] - powers_dbm[step - 1])
    return {**result, "p1db_dbm": float(p1db_dbm)}


def fit_waveform(time, emf, port2, f0, t0, steps, cycles, settle, resistance=RESISTANCE):
    powers_dbm, gains = steps_from_waveform(time, emf, port2, f0, t0, steps, cycles, settle,
                                            resistance=resistance)
    return fit(powers_dbm, gains, resistance)


def figures(result):
    return [(name, result[name]) for name in
            ("iip3_dbm", "iip3_sign", "p1db_dbm", "a1_db", "iip3_steps")]


def cascade_dbm(iip3_dbm, gain_db, mixer_iip3_dbm):
    # the LNA and a mixer in cascade: 1/IIP3 = 1/IIP3_lna + G/IIP3_mix, powers in mW and
    # G the LNA's power gain (its S21, into the mixer's 50 ohm equivalent)
    inverse = 10 ** (-iip3_dbm / 10) + 10 ** (gain_db / 10) * 10 ** (-mixer_iip3_dbm / 10)
    return float(-10 * numpy.log10(inverse))


def compute(arguments):
    ladder = (arguments.f0, arguments.t0, arguments.steps, arguments.cycles, arguments.settle)
    if arguments.differential:
        # lnad: EMF and output across each pair, into 100 ohm
        plot = post.load(post.run_folder(), "tone.raw", "time", "v(emfp)", "v(emfn)",
                         "v(port3)", "v(port4)")
        emf, output = lnad_func.differential(plot)
        result = fit_waveform(plot.vector("time"), emf, output, *ladder,
                              resistance=DIFFERENTIAL_RESISTANCE)
    else:
        plot = post.load(post.run_folder(), "tone.raw", "time", "v(emf)", "v(port2)")
        result = fit_waveform(plot.vector("time"), plot.vector("v(emf)"),
                              plot.vector("v(port2)"), *ladder)
    if arguments.mixer_iip3_dbm is not None:
        return figures(result) + [("cascade_iip3_dbm", cascade_dbm(
            result["iip3_dbm"], result["a1_db"], arguments.mixer_iip3_dbm))]
    return figures(result)


def ladder_options(parser):
    # the stepped tone's ladder, as the tone bench's deck sets it
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--t0", type=float, required=True)
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--settle", type=int, required=True)
    return parser


if __name__ == "__main__":
    parser = ladder_options(argparse.ArgumentParser(prog="kelvane.tone"))
    parser.add_argument("--differential", action="store_true",
                        help="lnad: v(emfp) - v(emfn) into v(port3) - v(port4), 100 ohm")
    parser.add_argument("--mixer-iip3-dbm", type=float,
                        help="also print the cascade's IIP3 with a mixer of this IIP3")
    arguments = parser.parse_args()
    post.main("kelvane.tone", lambda: compute(arguments))
