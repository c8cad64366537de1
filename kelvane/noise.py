import argparse

import numpy

from kelvane import post

BOLTZMANN = 1.380649e-23
T0 = 290.0
RESISTANCE = 50.0
FREQUENCY = 2.44e9
AGREEMENT = 0.01


def power_density(plot, name):
    # ngspice writes V/sqrt(Hz) ("voltage-density") unless the deck sets sqrnoise,
    # which writes V^2/Hz ("voltage^2-density"); an input current source writes A
    values = numpy.asarray(plot.vector(name), dtype=float)
    kind = plot.types[name]
    if kind == "voltage-density":
        return values ** 2
    if kind == "voltage^2-density":
        return values
    raise ValueError(f"{name} is '{kind}', not a voltage noise density "
                     f"(is the input source a voltage source?)")


def at_frequency(frequency, frequency_wanted, name):
    frequency = numpy.asarray(frequency.real, dtype=float)
    matches = numpy.flatnonzero(numpy.abs(frequency - frequency_wanted)
                                <= 1e-6 * frequency_wanted)
    if len(matches) != 1:
        raise ValueError(f"{name} has {len(matches)} points at {frequency_wanted:.6g} Hz")
    return matches[0]


def noise_figure(noise_plot, ac_plot, frequency=FREQUENCY, resistance=RESISTANCE,
                 output_name="v(port2)"):
    index = at_frequency(noise_plot.vector("frequency"), frequency, "noise plot")
    output = power_density(noise_plot, "onoise_spectrum")[index]
    referred = power_density(noise_plot, "inoise_spectrum")[index]
    gain = numpy.abs(ac_plot.vector(output_name)[
        at_frequency(ac_plot.vector("frequency"), frequency, "AC plot")])
    return figure(output, referred, gain, resistance)


def figure(output, referred, gain, resistance=RESISTANCE):
    # one frequency: output and input-referred densities in V^2/Hz, |gain| from the EMF
    if not (gain > 0 and numpy.isfinite(gain)):
        raise ValueError(f"gain from the EMF to port2 is {gain}")
    if not (output > 0 and referred > 0):
        raise ValueError(f"noise densities are not positive: {output}, {referred}")
    # ngspice refers onoise to its input source by its own gain; a mismatch means the
    # AC run drove another source or read another node than the noise run
    mismatch = referred / (output / gain ** 2) - 1
    if abs(mismatch) > AGREEMENT:
        raise ValueError(f"inoise and onoise/|gain|^2 differ by {100 * mismatch:.2f} %")
    factor = 1 + output / (4 * BOLTZMANN * T0 * resistance * gain ** 2)
    return 10 * numpy.log10(factor)


def sweep_frequency(plot, name):
    frequency = numpy.asarray(plot.vector("frequency").real, dtype=float)
    if len(frequency) < 2 or not numpy.all(numpy.isfinite(frequency)) or numpy.any(
            numpy.diff(frequency) <= 0):
        raise ValueError(f"{name} frequency does not rise over at least 2 points")
    return frequency


def noise_figures(noise_plot, ac_plot, resistance=RESISTANCE, output_name="v(port2)"):
    # the figure at each point of a noise sweep and an AC sweep on the same grid
    frequency = sweep_frequency(noise_plot, "noise plot")
    frequency_ac = sweep_frequency(ac_plot, "AC plot")
    if len(frequency) != len(frequency_ac) or not numpy.allclose(
            frequency, frequency_ac, rtol=1e-9, atol=0):
        raise ValueError(f"noise and AC plots have different frequency grids "
                         f"({len(frequency)} and {len(frequency_ac)} points)")
    output = power_density(noise_plot, "onoise_spectrum")
    referred = power_density(noise_plot, "inoise_spectrum")
    gain = numpy.abs(ac_plot.vector(output_name))
    figures = numpy.empty(len(frequency))
    for index, point in enumerate(frequency):
        try:
            figures[index] = figure(output[index], referred[index], gain[index], resistance)
        except ValueError as error:
            raise ValueError(f"at {point:.6g} Hz: {error}") from None
    return frequency, figures


def compute(frequency, output_name="v(port2)", resistance=RESISTANCE):
    # the AC run drives a 1 V EMF from the source resistance into output_name
    folder = post.run_folder()
    noise_plot = post.load(folder, "noise.raw", "frequency", "onoise_spectrum",
                           "inoise_spectrum")
    ac_plot = post.load(folder, "noise_ac.raw", "frequency", output_name)
    return [("nf_db", float(noise_figure(noise_plot, ac_plot, frequency, resistance,
                                         output_name)))]


def options(parser):
    # the noise bench's post-line options
    parser.add_argument("--f0", type=float, default=FREQUENCY)
    parser.add_argument("--output", default="v(port2)")
    parser.add_argument("--resistance", type=float, default=RESISTANCE)
    return parser


if __name__ == "__main__":
    arguments = options(argparse.ArgumentParser(prog="kelvane.noise")).parse_args()
    post.main("kelvane.noise",
              lambda: compute(arguments.f0, arguments.output, arguments.resistance))
