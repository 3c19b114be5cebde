#------------------------------------------------------------------------------
# loopstandby.py   the loop bench: lock transient and standby run side by side
#------------------------------------------------------------------------------
"""Loop bench of the sign-off: the lock transient and the standby run.

Both runs start from the corner's band and lock VCTRL, which
measure.loopbench finds once on mdll_core's free-running ring. The lock
transient (benches/loop.sp, measure.loop) runs in the bench's folder, and
the hold transient and standby deck (measure.standbybench) run beside it in
its standby/ folder, so that the longest deck of the sign-off starts with
the first benches rather than after them. The lock figures are printed
first, then the standby figures; a name printed by both is an error, and so
is a failure of either run.
"""

import argparse
import contextlib
import io
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from flow.power import PowerError, read_logic_power
from measure import loop, loopbench, standbybench
from measure.loop import MeasureError


class BenchError(Exception):
    pass


def printed_names(text):
    """Names of the name = value lines of a text, in order."""
    names = []
    for line in text.splitlines():
        name, sep, _ = line.partition(" = ")
        if sep and name and " " not in name:
            names.append(name)
    return names


def clashes(lock_text, standby_figures):
    """Names that both runs print."""
    return sorted(set(printed_names(lock_text)) & set(standby_figures))


def lock_run(workdir, band, vctrl, logic_mw):
    """The lock transient and its figures: (exit status, printed text)."""
    loopbench.run_loop(workdir, band, vctrl)
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = loop.main(["--data", os.path.join(workdir, "loop.dat"),
                            "--logic-power", f"{logic_mw:.6g}"])
    return status, out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        workdir = args.workdir or loopbench._environment("SIGNOFF_DIR")
        corner = loopbench._environment("SIGNOFF_CORNER")
        vdd = float(loopbench._environment("SIGNOFF_VDD"))
        lock_mw = read_logic_power(loopbench.LOGIC_POWER, corner, loopbench.LOGIC_LOCK_MODE)
        standby_mw = read_logic_power(loopbench.LOGIC_POWER, corner,
                                      standbybench.LOGIC_STANDBY_MODE)
        band, vctrl = loopbench.find_presets(workdir)
        print(f"preset_band = {band}")
        print(f"preset_vctrl_v = {vctrl:.4f}")
        sys.stdout.flush()
        folder = os.path.join(workdir, "standby")
        os.makedirs(folder, exist_ok=True)
        with ThreadPoolExecutor(max_workers=1) as pool:
            standby = pool.submit(standbybench.standby_run, folder, vdd, standby_mw, band, vctrl)
            try:
                status, text = lock_run(workdir, band, vctrl, lock_mw)
            finally:
                # the standby run is waited for whatever the lock run gave
                standby_error = standby.exception()
        sys.stdout.write(text)
        sys.stdout.flush()
        if status != 0:
            raise BenchError("the lock transient gave no figures (measure.loop above)")
        if standby_error is not None:
            raise standby_error
        figures = standby.result()
        if both := clashes(text, figures):
            raise BenchError(f"the lock and standby runs both print {', '.join(both)}")
    except (BenchError, loopbench.BenchError, standbybench.BenchError, MeasureError,
            PowerError, ValueError) as error:
        print(f"measure.loopstandby: {error}", file=sys.stderr)
        return 1
    if not standbybench.print_figures(figures):
        return 1
    print(f"measure.loopstandby: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
