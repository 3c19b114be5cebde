#------------------------------------------------------------------------------
# plot_lock.py   lock-transient figure from a loop run
#------------------------------------------------------------------------------
"""Phase error per reference cycle and VCTRL of loop runs, as one PNG."""

import argparse
import sys

import numpy as np

from measure import loop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--run", nargs=3, action="append", required=True,
                        metavar=("LABEL", "VDD", "FOLDER"),
                        help="a loop run: its label, supply in V, and folder with loop.dat and vctrl.dat")
    parser.add_argument("--title", default="loop bench, schematic")
    parser.add_argument("--ratio", type=int, default=14)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=80)
    for label, vdd, folder in args.run:
        try:
            waves = loop.read_waveforms(f"{folder}/loop.dat")
            vctrl = loop.read_waveforms(f"{folder}/vctrl.dat", loop.VCTRL_COLUMNS)
        except loop.MeasureError as error:
            print(f"plot_lock: {label}: {error}", file=sys.stderr)
            return 1
        rows = loop.cycle_errors(waves, float(vdd), args.ratio, 50e6)
        if not rows:
            print(f"plot_lock: {label}: no cycle with an FB edge near REF", file=sys.stderr)
            return 1
        edges = np.array([row[0] for row in rows])
        errors = np.array([row[1] for row in rows])
        top.plot(edges * 1e6, errors * 1e12, "o-", markersize=2, linewidth=0.8, label=label)
        bottom.plot(vctrl["time"] * 1e6, vctrl["vctrl"], linewidth=0.8, label=label)

    top.axhline(25, color="grey", linestyle="--", linewidth=0.8)
    top.axhline(-25, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("FB - REF at detector (ps)")
    top.set_title(args.title)
    top.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("VCTRL (V)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
