import numpy

from kelvane import mixedmode, post, sparams

BAND = (2.401e9, 2.495e9)
CENTRE = 2.44e9
SETTINGS = range(4)
STEP_DB = 20 * numpy.log10(2)
# |Sdc21| of a perfectly symmetric netlist can be exactly 0; floored here, so a
# mode rejection near Sdd21 + 300 dB reads as the floor, not as a measurement
FLOOR = 1e-15


def decibels(values, floor=0.0):
    with numpy.errstate(divide="ignore"):
        return 20 * numpy.log10(numpy.maximum(numpy.abs(values), floor))


def band_blocks(net, setting):
    frequency = net.f
    sparams.covers(frequency, *BAND, f"band g{setting}")
    if len(frequency) < sparams.MINIMUM_BAND_POINTS:
        raise ValueError(f"band g{setting} has {len(frequency)} points, fewer than "
                         f"{sparams.MINIMUM_BAND_POINTS}")
    return mixedmode.blocks(net)


def steps(centre_db):
    # each setting over the one below it, against 6.02 dB
    return numpy.diff(numpy.asarray(centre_db, dtype=float))


def band_figures(nets, centre=CENTRE):
    # nets: the band sweep of each setting, lowest gain first
    sdd21_db, sdd11_db, rejection_db, centre_db, centre_rejection_db = [], [], [], [], []
    for setting, net in enumerate(nets):
        block = band_blocks(net, setting)
        gain_db = decibels(block["dd"][:, 1, 0])
        sdd21_db.append(gain_db)
        sdd11_db.append(decibels(block["dd"][:, 0, 0]))
        rejection_db.append(gain_db - decibels(block["dc"][:, 1, 0], FLOOR))
        centre_db.append(float(numpy.interp(centre, net.f, gain_db)))
        centre_rejection_db.append(float(numpy.interp(centre, net.f, rejection_db[-1])))
    step = steps(centre_db)
    top = sdd21_db[-1]
    return [
        ("sdd21_min_db", float(top.min())),
        ("sdd21_max_db", float(top.max())),
        *[(f"sdd21_g{setting}_db", value) for setting, value in enumerate(centre_db)],
        ("step_err_db", float(numpy.abs(step - STEP_DB).max())),
        ("step_min_db", float(step.min())),
        ("step_max_db", float(step.max())),
        ("sdd11_max_db", float(numpy.concatenate(sdd11_db).max())),
        ("mode_rejection_db", float(numpy.concatenate(rejection_db).min())),
        ("mode_rejection_centre_db", min(centre_rejection_db)),
    ]


def wide_figures(nets):
    # Rollett K and |Delta| of the differential and of the common-mode 2-port
    found = {"dd": ([], []), "cc": ([], [])}
    for setting, net in enumerate(nets):
        sparams.covers(net.f, *sparams.WIDE, f"wide g{setting}")
        block = mixedmode.blocks(net)
        for mode, (k_all, delta_all) in found.items():
            try:
                k, delta = sparams.rollett(block[mode])
            except ValueError as error:
                raise ValueError(f"wide g{setting} S{mode}: {error}") from None
            k_all.append(k)
            delta_all.append(delta)
    return [(name, float(pick(numpy.concatenate(found[mode][index]))))
            for mode in ("dd", "cc")
            for name, index, pick in ((f"k_{mode}_min", 0, numpy.min),
                                      (f"delta_{mode}_max", 1, numpy.max))]


def compute():
    folder = post.run_folder()
    band = [mixedmode.load(folder, f"lnad_band_g{setting}") for setting in SETTINGS]
    wide = [mixedmode.load(folder, f"lnad_wide_g{setting}") for setting in SETTINGS]
    return band_figures(band) + wide_figures(wide)


if __name__ == "__main__":
    post.main("kelvane.lnad_sp", compute)
