import numpy
import skrf

from kelvane import post

Z0 = 50.0
PORTS = ("RF_INP", "RF_INN", "RF_OUTP", "RF_OUTN")
VOLTAGES = tuple(f"v(port{k})" for k in range(1, len(PORTS) + 1))
VECTORS = ("frequency",) + VOLTAGES
# se2gmm pairs single-ended ports (0, 1) and (2, 3), as RF_INP, RF_INN and RF_OUTP, RF_OUTN
# stand, so no renumbering; it orders the result d1 d2 c1 c2 with d = (p - n)/sqrt(2),
# c = (p + n)/sqrt(2), at 2 Z0 differential and Z0/2 common mode
DIFFERENTIAL = slice(0, 2)
COMMON = slice(2, 4)


def port_run(plot, source):
    if not plot.complex:
        raise ValueError(f"{source}: plot '{plot.name}' is real, an AC sweep is complex")
    frequency = numpy.asarray(plot.vector("frequency").real, dtype=float)
    if len(frequency) < 2 or not numpy.all(numpy.isfinite(frequency)) or numpy.any(
            numpy.diff(frequency) <= 0):
        raise ValueError(f"{source}: frequency does not rise over at least 2 points")
    voltages = [numpy.asarray(plot.vector(name), dtype=complex) for name in VOLTAGES]
    for name, values in zip(VOLTAGES, voltages):
        # skrf reads a NaN as -100 dB, so a broken sweep would pass as a deep null
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{source} {name} is not finite at some frequency")
    return frequency, voltages


def network(plots, name="quad"):
    # run k drives port k from a 1 V EMF through Z0 and ends the others in Z0, so the
    # incident wave is 1/2 and S_jk = 2 V_j - delta_jk
    if len(plots) != len(PORTS):
        raise ValueError(f"{name}: {len(plots)} port runs, {len(PORTS)} are needed")
    frequency = None
    s = None
    for k, plot in enumerate(plots):
        grid, voltages = port_run(plot, f"{name} p{k + 1}")
        if frequency is None:
            frequency = grid
            s = numpy.empty((len(grid), len(PORTS), len(PORTS)), dtype=complex)
        elif len(grid) != len(frequency) or not numpy.allclose(grid, frequency, rtol=1e-9,
                                                               atol=0):
            raise ValueError(f"{name}: p1 and p{k + 1} have different frequency grids "
                             f"({len(frequency)} and {len(grid)} points)")
        for j, values in enumerate(voltages):
            s[:, j, k] = 2 * values - (j == k)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0,
                        name=name, port_names=list(PORTS))


def load(folder, stem):
    plots = [post.load(folder, f"{stem}_p{k}.raw", *VECTORS) for k in range(1, len(PORTS) + 1)]
    return network(plots, stem)


def mixed(net):
    result = net.copy()
    result.se2gmm(p=2)
    return result


def blocks(net):
    # the four 2-ports of a single-ended 4-port: dd, dc (common in, differential out),
    # cd and cc, each indexed [frequency, out pair, in pair]
    s = mixed(net).s
    return {"dd": s[:, DIFFERENTIAL, DIFFERENTIAL], "dc": s[:, DIFFERENTIAL, COMMON],
            "cd": s[:, COMMON, DIFFERENTIAL], "cc": s[:, COMMON, COMMON]}
