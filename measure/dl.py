#------------------------------------------------------------------------------
# dl.py   range and band overlap of the delay-line bench
#------------------------------------------------------------------------------
"""Range, band overlap and gain spread from the band-edge frequencies of the dl deck.

The deck prints dl_f_b<band>_v<edge>_mhz for bands 0 to 7, edge 0 at VCTRL
0.45 V and edge 1 at 1.25 V.  The overlap of two adjacent bands is the part of
the window they share, as a share of the narrower band's own span.

A band's ring gain Kn = (1/f)·df/dVCTRL, averaged over the window, is
ln(f_high/f_low) / (1.25 V - 0.45 V).  Every leg of dl_bias carries a fixed
part and a VCTRL part in one ratio, so Kn is the same in every band; the gain
spread is the largest band's Kn over the smallest's.
"""

import argparse
import math
import os
import re
import sys

BANDS = 8
# VCTRL at the deck's two band edges, in V
WINDOW_V = (0.45, 1.25)
LINE = re.compile(r"^dl_f_b(\d)_v([01])_mhz\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


def read_table(path):
    """Band-edge frequencies in MHz as table[band] = (low, high)."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match:
                if line.startswith("dl_f_"):
                    raise MeasureError(f"{path}: unreadable line: {line.strip()}")
                continue
            try:
                value = float(match.group(3))
            except ValueError:
                raise MeasureError(f"{path}: unreadable line: {line.strip()}") from None
            key = (int(match.group(1)), int(match.group(2)))
            if key in found:
                raise MeasureError(f"{path}: band {key[0]} edge {key[1]} printed twice")
            found[key] = value
    table = []
    for band in range(BANDS):
        pair = []
        for edge in (0, 1):
            if (band, edge) not in found:
                raise MeasureError(f"{path}: band {band} edge {edge} missing")
            pair.append(found[(band, edge)])
        table.append(tuple(pair))
    return table


def dl_figures(table):
    """fmin_mhz, fmax_mhz and overlap_min_pct of a band table."""
    if len(table) != BANDS:
        raise MeasureError(f"{len(table)} bands, expected {BANDS}")
    for band, (low, high) in enumerate(table):
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0:
            raise MeasureError(f"band {band}: frequency not positive")
        if high <= low:
            raise MeasureError(f"band {band}: does not rise with VCTRL ({low} to {high} MHz)")
    overlaps = []
    for band in range(BANDS - 1):
        low_a, high_a = table[band]
        low_b, high_b = table[band + 1]
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100 * (high_a - low_b) / narrower)
    gains = band_gains(table)
    return {
        "fmin_mhz": min(low for low, _ in table),
        "fmax_mhz": max(high for _, high in table),
        "overlap_min_pct": min(overlaps),
        "kn_min_per_v": min(gains),
        "kn_max_per_v": max(gains),
        "kn_spread": max(gains) / min(gains),
    }


def band_gains(table):
    """Each band's Kn = (1/f)·df/dVCTRL averaged over the window, in 1/V."""
    span = WINDOW_V[1] - WINDOW_V[0]
    return [math.log(high / low) / span for low, high in table]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", help="deck log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        path = args.log
        if not path:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise MeasureError("SIGNOFF_DIR is not set")
            path = os.path.join(folder, "run.log")
        figures = dl_figures(read_table(path))
    except MeasureError as error:
        print(f"measure.dl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
