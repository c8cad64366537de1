import argparse

from kelvane import func, post


def differential(plot):
    # EMF and output across each pair; the 4 |Vout/Vemf|^2 of func holds for a 100 ohm
    # source into a 100 ohm load as for 50 into 50
    return (plot.vector("v(emfp)") - plot.vector("v(emfn)"),
            plot.vector("v(port3)") - plot.vector("v(port4)"))


def supply(plot):
    # ngspice's source current flows into its + node, so the supply delivers -i(vdd)
    return -plot.vector("i(vdd)")


def compute(arguments):
    plot = post.load(post.run_folder(), "func.raw", "time", "v(emfp)", "v(emfn)", "v(port3)",
                     "v(port4)", "i(vdd)")
    time = plot.vector("time")
    current = supply(plot)
    idd_low = func.mean_current(time, current, *arguments.idle_low)
    idd_high = func.mean_current(time, current, *arguments.idle_high)
    emf, output = differential(plot)
    gain = func.transducer_gain_db(time, emf, output, arguments.f0, *arguments.tone)
    return [("idd_low_ma", float(idd_low * 1e3)), ("idd_high_ma", float(idd_high * 1e3)),
            ("gain_db", float(gain))]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.lnad_func")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--idle-low", type=float, nargs=2, required=True, metavar=("T1", "T2"))
    parser.add_argument("--idle-high", type=float, nargs=2, required=True,
                        metavar=("T3", "T4"))
    parser.add_argument("--tone", type=float, nargs=2, required=True, metavar=("T5", "T6"))
    arguments = parser.parse_args()
    post.main("kelvane.lnad_func", lambda: compute(arguments))
