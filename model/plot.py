#------------------------------------------------------------------------------
# plot.py   tuning-curve and phase-noise figures of model runs
#------------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

import numpy as np

from model import blocks, phase_noise
from model.loop import ModelError

TARGETS_HZ = (350e6, 700e6)
LABELS = {"ring_white": "ring, white",
          "ring_flicker": "ring, flicker",
          "bias": "bias through VCTRL",
          "sum": "sum"}


#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------

def read_tuning(path):
    """(VCTRL grid, band_f_hz table) of one tuning.json, checked."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        vctrl = np.array(record["vctrl_v"], dtype=float)
        table = np.array(record["band_f_hz"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from error
    if vctrl.ndim != 1 or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0):
        raise ModelError(f"{path}: VCTRL grid too short or not ascending")
    if table.shape != (blocks.BANDS, vctrl.size):
        raise ModelError(f"{path}: band table is {table.shape}, not {blocks.BANDS} x {vctrl.size}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ModelError(f"{path}: band table holds a value that is not a positive number")
    return vctrl, table


def band_spans(vctrl, table, window=blocks.WINDOW):
    """Each band's frequency at VLO and VHI, in Hz."""
    return [(float(np.interp(window[0], vctrl, row)), float(np.interp(window[1], vctrl, row)))
            for row in table]


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, output):
    """PNG with an adaptive palette, which keeps line plots to a few tens of kB."""
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)


def plot_tuning(output, runs, title, dpi=80):
    """One panel for each (label, vctrl, table) run, every band in it."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(runs), figsize=(3.4 * len(runs), 3.9), sharey=True, dpi=dpi)
    axes = np.atleast_1d(axes)
    colours = plt.cm.viridis(np.linspace(0, 0.9, blocks.BANDS))
    for axis, (label, vctrl, table) in zip(axes, runs):
        for band, row in enumerate(table):
            axis.plot(vctrl, row / 1e6, "o-", color=colours[band], markersize=2.5,
                      linewidth=1, label=f"band {band}")
        for target in TARGETS_HZ:
            axis.axhline(target / 1e6, color="red", linestyle="--", linewidth=0.8)
        for edge in blocks.WINDOW:
            axis.axvline(edge, color="grey", linestyle=":", linewidth=1)
        axis.set_title(label, fontsize=9)
        axis.set_xlim(blocks.WINDOW[0] - 0.05, blocks.WINDOW[1] + 0.05)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[0].legend(fontsize=6.5, loc="upper left", ncol=2)
    low, high = blocks.WINDOW
    axes[-1].text(low, axes[-1].get_ylim()[0], " VLO", fontsize=7, color="grey", va="bottom")
    axes[-1].text(high, axes[-1].get_ylim()[0], "VHI ", fontsize=7, color="grey",
                  va="bottom", ha="right")
    for target in TARGETS_HZ:
        axes[-1].text(high, target / 1e6, f"{target / 1e6:.0f} MHz ", fontsize=7, color="red",
                      va="bottom", ha="right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, output)
    plt.close(figure)


def plot_phase_noise(output, record, title, dpi=80):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.4, 4.8), dpi=dpi)
    styles = {"ring_white": ("tab:blue", "-", 1.0),
              "ring_flicker": ("tab:orange", "-", 1.0),
              "bias": ("tab:green", "-", 1.0),
              "sum": ("black", "-", 1.8)}
    freq = record["offset_hz"]
    for name in phase_noise.SOURCES:
        colour, style, width = styles[name]
        axis.semilogx(freq, record["l_dbc_hz"][name], color=colour, linestyle=style,
                      linewidth=width,
                      label=f"{LABELS[name]}, {record['rms_ps'][name]:.2f} ps rms")
    axis.plot([], [], " ", label=f"per-edge model rj_ps {record['rj_ps']:.2f} ps")
    axis.set_xlim(freq[0], freq[-1])
    lowest = min(np.min(level) for level in record["l_dbc_hz"].values())
    highest = max(np.max(level) for level in record["l_dbc_hz"].values())
    axis.set_ylim(10 * math.floor(lowest / 10) - 5, 5 * math.ceil(highest / 5) + 5)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7.5, loc="lower right", title="rms jitter, 10 kHz to 25 MHz",
                title_fontsize=7.5)
    figure.tight_layout()
    save(figure, output)
    plt.close(figure)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("--run", nargs=2, action="append", required=True,
                        metavar=("LABEL", "FOLDER"),
                        help="a model run folder with tuning.json, and its label")
    parser.add_argument("--noise-run", required=True, metavar="FOLDER",
                        help="the run folder whose phase_noise.json is drawn")
    parser.add_argument("--noise-label", default="tt")
    parser.add_argument("--command", default="signoff sim signoff/hohmdll.toml model",
                        help="the run that wrote the tuning.json files")
    parser.add_argument("--noise-command", help="the run that wrote phase_noise.json, if another")
    parser.add_argument("--tuning", required=True, help="tuning-curve PNG to write")
    parser.add_argument("--phase-noise", required=True, help="phase-noise PNG to write")
    args = parser.parse_args(argv)

    try:
        runs = [(label, *read_tuning(os.path.join(folder, "tuning.json")))
                for label, folder in args.run]
        record = phase_noise.read(os.path.join(args.noise_run, "phase_noise.json"))
    except ModelError as error:
        print(f"model.plot: {error}", file=sys.stderr)
        return 1

    # band spans for the log
    print(f"{'run':<24} {'band':>4} {'f(VLO) MHz':>11} {'f(VHI) MHz':>11}")
    for label, vctrl, table in runs:
        for band, (low, high) in enumerate(band_spans(vctrl, table)):
            print(f"{label:<24} {band:>4} {low / 1e6:>11.1f} {high / 1e6:>11.1f}")
    for name in phase_noise.SOURCES:
        print(f"{name:<24} {record['rms_ps'][name]:.3f} ps rms")
    print(f"{'rj_ps':<24} {record['rj_ps']:.3f} ps rms")

    plot_tuning(args.tuning, runs,
                f"Ring frequency by band, extracted dline, model bench's ring runs\n{args.command}")
    f_out = record["f_out_hz"]
    ratio = record["ratio"] if record["ratio"] is not None else round(f_out / blocks.F_REF)
    plot_phase_noise(args.phase_noise, record,
                     f"L(f) at {f_out / 1e6:.0f} MHz (N = {ratio}), {args.noise_label}, "
                     f"extracted dline\nestimate from .noise and the ISF (model)\n"
                     f"{args.noise_command or args.command}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
