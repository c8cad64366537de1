import argparse

from kelvane import func, lnad_func, post


def compute(arguments):
    # func's idle current with no tone: the same power-up and window, for the mismatch samples
    plot = post.load(post.run_folder(), "idle.raw", "time", "i(vdd)")
    idd = func.mean_current(plot.vector("time"), lnad_func.supply(plot), *arguments.idle_high)
    return [("idd_high_ma", float(idd * 1e3))]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="kelvane.lnad_idle")
    parser.add_argument("--idle-high", type=float, nargs=2, required=True,
                        metavar=("T1", "T2"))
    arguments = parser.parse_args()
    post.main("kelvane.lnad_idle", lambda: compute(arguments))
