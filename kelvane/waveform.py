import numpy

# fewest raw transient points a cycle that linear resampling is trusted with
MINIMUM_PER_CYCLE = 16


def check_time(time, *waves):
    time = numpy.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("transient has fewer than 2 time points")
    if not numpy.all(numpy.isfinite(time)):
        raise ValueError("transient time is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("transient time runs backwards")
    for wave in waves:
        if numpy.shape(wave) != time.shape:
            raise ValueError("waveform and time differ in length")
        if not numpy.all(numpy.isfinite(wave)):
            raise ValueError("waveform is not finite")
    return time


def phasors(time, values, frequencies, start, stop, samples):
    # complex amplitudes X, value = Re(X exp(j 2 pi f t)); the window must hold whole
    # cycles of every frequency, else the other tones leak into each bin
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    frequencies = numpy.atleast_1d(numpy.asarray(frequencies, dtype=float))
    if not stop > start:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    span = time[-1] - time[0]
    slack = 1e-9 * max(span, stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s lies outside the transient "
                         f"[{time[0]:.6g}, {time[-1]:.6g}] s")
    inside = numpy.count_nonzero((time >= start) & (time <= stop))
    needed = MINIMUM_PER_CYCLE * (stop - start) * frequencies.max()
    if inside < needed:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s has {inside} time steps, "
                         f"fewer than {needed:.0f} ({MINIMUM_PER_CYCLE} a cycle)")
    grid = start + (stop - start) * numpy.arange(samples) / samples
    uniform = numpy.interp(grid, time, values)
    turns = numpy.exp(-2j * numpy.pi * numpy.outer(frequencies, grid))
    return 2.0 * turns @ uniform / samples


def fundamental(time, values, frequency, start, cycles, per_cycle=64):
    if cycles < 1:
        raise ValueError(f"window of {cycles} cycles")
    stop = start + cycles / frequency
    return phasors(time, values, [frequency], start, stop, per_cycle * cycles)[0]


def available_dbm(amplitude, resistance=50.0):
    # power a source of EMF amplitude A delivers into a matched load: A^2 / (8 R)
    return 10.0 * numpy.log10(numpy.abs(amplitude) ** 2 / (8.0 * resistance) / 1e-3)
