import numpy
import skrf

Z0 = 50.0
BAND = (2.400e9, 2.4835e9)
WIDE = (10e6, 10e9)
CENTRE = 2.44e9
MINIMUM_BAND_POINTS = 5


def port_voltages(plot, source):
    if not plot.complex:
        raise ValueError(f"{source}: plot '{plot.name}' is real, an AC sweep is complex")
    frequency = numpy.asarray(plot.vector("frequency").real, dtype=float)
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{source}: frequency does not rise over at least 2 points")
    return frequency, plot.vector("v(port1)"), plot.vector("v(port2)")


def network(plot_port1, plot_port2, name="pair"):
    # file pN drives port N from a 1 V EMF through Z0 and ends the other port in Z0,
    # so the incident wave is 1/2 and S_NN = 2 V_N - 1, S_MN = 2 V_M
    frequency, v11, v21 = port_voltages(plot_port1, f"{name} p1")
    frequency2, v12, v22 = port_voltages(plot_port2, f"{name} p2")
    if len(frequency) != len(frequency2) or not numpy.allclose(
            frequency, frequency2, rtol=1e-9, atol=0):
        raise ValueError(f"{name}: p1 and p2 have different frequency grids "
                         f"({len(frequency)} and {len(frequency2)} points)")
    for part, values in (("p1 v(port1)", v11), ("p1 v(port2)", v21),
                         ("p2 v(port1)", v12), ("p2 v(port2)", v22)):
        # skrf reads a NaN as -100 dB, so a broken sweep would pass as a deep null
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError(f"{name} {part} is not finite at some frequency")
    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v11 - 1
    s[:, 1, 0] = 2 * v21
    s[:, 0, 1] = 2 * v12
    s[:, 1, 1] = 2 * v22 - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=s, z0=Z0, name=name)


def covers(frequency, low, high, name):
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"{name} sweep {frequency[0]:.6g}-{frequency[-1]:.6g} Hz "
                         f"does not cover {low:.6g}-{high:.6g} Hz")


def rollett(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = numpy.abs(s11 * s22 - s12 * s21)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        k = (1 - numpy.abs(s11) ** 2 - numpy.abs(s22) ** 2 + delta ** 2) / (
            2 * numpy.abs(s12 * s21))
    if not numpy.all(numpy.isfinite(k)):
        raise ValueError("Rollett K is not finite (S12 or S21 is zero or not finite)")
    return k, delta


def band_figures(net, centre=CENTRE):
    frequency = net.f
    covers(frequency, *BAND, "band")
    if len(frequency) < MINIMUM_BAND_POINTS:
        raise ValueError(f"band has {len(frequency)} points, fewer than {MINIMUM_BAND_POINTS}")
    s21_db = net.s_db[:, 1, 0]
    s11_db = net.s_db[:, 0, 0]
    if not (numpy.all(numpy.isfinite(s21_db)) and numpy.all(numpy.isfinite(s11_db))):
        raise ValueError("band S21 or S11 is not finite")
    return [
        ("s21_min_db", float(s21_db.min())),
        ("s21_max_db", float(s21_db.max())),
        ("s11_max_db", float(s11_db.max())),
        ("s21_db", float(numpy.interp(centre, frequency, s21_db))),
    ]


def wide_figures(net):
    covers(net.f, *WIDE, "wide")
    k, delta = rollett(net.s)
    return [
        ("k_min", float(k.min())),
        ("delta_max", float(delta.max())),
    ]
