import sys

from kelvane import lna_plots, lnad_plots, mode_plot


def main():
    # python3 -m kelvane.plots mode-change ... draws lnad's mode change, lnad ... lnad's
    # datasheet plots; else lna's plots
    if sys.argv[1:2] == ["mode-change"]:
        mode_plot.mode_change_main(sys.argv[2:])
    elif sys.argv[1:2] == ["lnad"]:
        lnad_plots.lnad_main(sys.argv[2:])
    else:
        lna_plots.main(sys.argv[1:])


if __name__ == "__main__":
    main()
