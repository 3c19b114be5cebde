#------------------------------------------------------------------------------
# loop.py   lock error, output jitter and power of the loop bench
#------------------------------------------------------------------------------
"""Figures of the closed-loop bench, from the columns that its deck writes.

The deck writes time, the detector's REF and FB (at the mux pins), CLKOUT and
the supply current with wrdata, and VCTRL in a file of its own.  Phase error
at the detector is the time of the FB rising edge framed by each REF rising
edge, minus that REF edge, so a positive error is a slow ring.  Jitter is the
time interval error of CLKOUT's rising edges against an ideal clock at N times
the reference, over the same last cycles.  The edge times are the mean 20-80 %
rise of REF and of the framed FB edges, and the ripple is VCTRL's peak to peak,
over the same cycles.

The logic samples EARLY and LATE on REFD's falling edge, half a reference
period after the detector's window. A file of REFD, EARLY and LATE gives how
close any flag edge of the run comes to such a sampling edge, and how many
sampling edges of the judged cycles find a flag set.

A file of RINGEN, LOCK and the sequencer's state code gives the reference
cycle at which LOCK rose (lock_cycle).  The restart edge, the first REF
rising edge at the detector after RINGEN rises, is cycle 0, and LOCK, which
changes just after a REFD rising edge, is given the cycle of the nearest REF
edge, from the reference periods between the two.  LOCK must rise before the
judged cycles and hold, with the state code at LOCKED, to the end of the run.
"""

import argparse
import math
import os
import sys

import numpy as np

COLUMNS = ("time", "ref", "fb", "clkout", "ivdd")
VCTRL_COLUMNS = ("time", "vctrl")
FLAG_COLUMNS = ("time", "refd", "early", "late")
LOGIC_COLUMNS = ("time", "ringen", "lock", "state3", "state2", "state1", "state0")
LOCKED = 6


class MeasureError(Exception):
    pass


# Waveform file

def read_waveforms(path, columns=COLUMNS):
    """Columns of a wrdata file with vector names, keyed as columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != len(columns):
            raise MeasureError(
                f"{path}: expected {len(columns)} columns "
                f"({' '.join(columns)}), header has {len(header)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != len(columns):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(columns)}


# Edges

def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


# Figures

def phase_errors(ref_edges, fb_edges, window):
    """Signed FB-minus-REF error of each REF edge with an FB edge within window."""
    errors = []
    for edge in ref_edges:
        if fb_edges.size == 0:
            raise MeasureError("FB has no rising edge")
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        error = nearest - edge
        if abs(error) > window:
            raise MeasureError(
                f"no FB edge within {window * 1e12:.0f} ps of the REF edge at "
                f"{edge * 1e9:.3f} ns")
        errors.append(error)
    return np.array(errors)


def rise_time(time, signal, edge, vdd, span):
    """20-80 % rise time of the rising edge whose mid-supply crossing is at edge."""
    low = rising_edges(time, signal, 0.2 * vdd)
    high = rising_edges(time, signal, 0.8 * vdd)
    before = low[(low <= edge) & (low >= edge - span)]
    after = high[(high >= edge) & (high <= edge + span)]
    if before.size == 0 or after.size == 0:
        raise MeasureError(
            f"no 20 % or 80 % crossing within {span * 1e12:.0f} ps of the edge at "
            f"{edge * 1e9:.3f} ns")
    return float(after[0] - before[-1])


def peak_to_peak(time, signal, start, stop):
    """Peak-to-peak of signal from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the ripple window")
    return float(np.max(signal[inside]) - np.min(signal[inside]))


def worst(values):
    """Largest magnitude of a non-empty sequence."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no value to take the worst of")
    return float(np.max(np.abs(values)))


def tie_peak_to_peak(edges, period):
    """Peak-to-peak time interval error of edges against an ideal clock."""
    if edges.size < 3:
        raise MeasureError(f"{edges.size} CLKOUT edges, too few for a TIE")
    count = np.round((edges - edges[0]) / period)
    if np.any(np.diff(count) != 1):
        raise MeasureError("CLKOUT misses or adds an edge against N times the reference")
    tie = edges - edges[0] - count * period
    return float(np.max(tie) - np.min(tie))


def average_power(time, current, vdd, start, stop):
    """Mean supply power from start to stop; current into the source is negative."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points in the power window")
    energy = np.trapezoid(-current[inside] * vdd, time[inside])
    return float(energy / (time[inside][-1] - time[inside][0]))


def judged_edges(waves, vdd, ratio, fref, cycles):
    """The last cycles REF edges that still have a whole ring period after them."""
    tring = 1 / fref / ratio
    ref_edges = rising_edges(waves["time"], waves["ref"], vdd / 2)
    usable = ref_edges[ref_edges <= waves["time"][-1] - tring]
    if usable.size < cycles + 1:
        raise MeasureError(f"{usable.size} REF edges, fewer than {cycles + 1}")
    return usable[-cycles - 1:]


def loop_figures(waves, vdd, ratio, fref, cycles, vctrl=None):
    """Lock error, jitter, power, edge times and VCTRL ripple over the last cycles."""
    time = waves["time"]
    tring = 1 / fref / ratio

    edges = judged_edges(waves, vdd, ratio, fref, cycles)
    window_refs = edges[1:]
    start, stop = edges[0], edges[-1]
    fb_edges = rising_edges(time, waves["fb"], vdd / 2)
    clk_edges = rising_edges(time, waves["clkout"], vdd / 2)

    errors = phase_errors(window_refs, fb_edges, tring / 2)
    in_window = clk_edges[(clk_edges > start) & (clk_edges <= stop)]
    ref_rise = [rise_time(time, waves["ref"], edge, vdd, tring / 2) for edge in window_refs]
    fb_rise = [rise_time(time, waves["fb"], edge, vdd, tring / 2)
               for edge in window_refs + errors]
    figures = {
        "lock_err_ps": worst(errors) * 1e12,
        "dj_pp_ps": tie_peak_to_peak(in_window, tring) * 1e12,
        "power_mw": average_power(time, waves["ivdd"], vdd, start, stop) * 1e3,
        "ref_rise_ps": float(np.mean(ref_rise)) * 1e12,
        "fb_rise_ps": float(np.mean(fb_rise)) * 1e12,
    }
    if vctrl is not None:
        figures["vctrl_ripple_mv"] = peak_to_peak(
            vctrl["time"], vctrl["vctrl"], start, stop) * 1e3
    return figures, errors


def flag_figures(flags, vdd, start, stop):
    """Flag edges over the run, their least distance to a REFD falling edge, and
    the sampling edges from start to stop that find a flag set.

    Without a flag edge in the run, flag_margin_ns is left out.
    """
    time = flags["time"]
    samples = rising_edges(time, -flags["refd"], -vdd / 2)
    if samples.size == 0:
        raise MeasureError("no falling REFD edge")
    changes = np.concatenate([
        np.concatenate((rising_edges(time, flags[name], vdd / 2),
                        rising_edges(time, -flags[name], -vdd / 2)))
        for name in ("early", "late")])
    judged = samples[(samples >= start) & (samples <= stop)]
    if judged.size == 0:
        raise MeasureError("no falling REFD edge in the judged cycles")
    set_at = (np.interp(judged, time, flags["early"]) > vdd / 2) | \
             (np.interp(judged, time, flags["late"]) > vdd / 2)
    figures = {"flag_edges": float(changes.size), "flags_in_lock": float(np.sum(set_at))}
    if changes.size:
        gaps = np.abs(changes[:, None] - samples[None, :])
        figures["flag_margin_ns"] = float(np.min(gaps)) * 1e9
    return figures


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def state_codes(logic, vdd):
    """Sequencer state code at every point, from its four bits."""
    bits = [logic[f"state{index}"] > vdd / 2 for index in range(4)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def lock_figures(logic, ref_edges, vdd, judged_start):
    """Cycle at which LOCK rose, counted from the restart edge."""
    time = logic["time"]
    releases = rising_edges(time, logic["ringen"], vdd / 2)
    if releases.size == 0:
        raise MeasureError("RINGEN never rises, so the ring was never released")
    restart = ref_edges[ref_edges > releases[0]]
    if restart.size == 0:
        raise MeasureError(f"no REF edge after RINGEN rose at {releases[0] * 1e9:.3f} ns")
    restart = restart[0]

    states = state_codes(logic, vdd)
    rises = rising_edges(time, logic["lock"], vdd / 2)
    rises = rises[rises > restart]
    if rises.size == 0:
        raise MeasureError(f"LOCK never rises; the run ends in state {states[-1]}")
    falls = falling_edges(time, logic["lock"], vdd / 2)
    falls = falls[falls > rises[0]]
    if falls.size:
        raise MeasureError(f"LOCK falls at {falls[0] * 1e9:.3f} ns after rising at "
                           f"{rises[0] * 1e9:.3f} ns")
    if rises[0] >= judged_start:
        raise MeasureError(f"LOCK rises at {rises[0] * 1e9:.3f} ns, within the judged cycles "
                           f"from {judged_start * 1e9:.3f} ns")
    held = time > rises[0] + 1e-9
    if np.any(states[held] != LOCKED):
        raise MeasureError(f"LOCK is high in state {states[held][states[held] != LOCKED][0]}, "
                           f"not {LOCKED} (LOCKED)")

    following = ref_edges[ref_edges >= restart]
    if following.size < 3:
        raise MeasureError("fewer than 3 REF edges from the restart edge on")
    period = float(np.median(np.diff(following)))
    return {"lock_cycle": float(round((rises[0] - restart) / period))}


def cycle_errors(waves, vdd, ratio, fref):
    """Signed phase error of every REF edge that has an FB edge near it."""
    time = waves["time"]
    ref_edges = rising_edges(time, waves["ref"], vdd / 2)
    fb_edges = rising_edges(time, waves["fb"], vdd / 2)
    tring = 1 / fref / ratio
    rows = []
    for edge in ref_edges[ref_edges <= time[-1] - tring]:
        if fb_edges.size == 0:
            break
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) <= tring / 2:
            rows.append((edge, nearest - edge))
    return rows


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/loop.dat)")
    parser.add_argument("--vctrl", help="wrdata file of VCTRL (default vctrl.dat beside --data)")
    parser.add_argument("--flags", help="wrdata file of REFD, EARLY and LATE "
                        "(default flags.dat beside --data)")
    parser.add_argument("--logic", help="wrdata file of RINGEN, LOCK and the state code "
                        "(default logic.dat beside --data)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--ratio", type=int, default=14, help="multiplication N")
    parser.add_argument("--fref", type=float, default=50e6, help="reference in Hz")
    parser.add_argument("--cycles", type=int, default=10, help="reference cycles judged")
    parser.add_argument("--errors", help="CSV of every cycle's phase error, written if given")
    parser.add_argument("--logic-power", type=float,
                        help="the logic's power in lock in mW, added to power_mw")
    args = parser.parse_args(argv)

    try:
        data = args.data or os.path.join(_environment("SIGNOFF_DIR"), "loop.dat")
        vdd = args.vdd if args.vdd is not None else float(_environment("SIGNOFF_VDD"))
        if not (0.5 < vdd < 3.0):
            raise MeasureError(f"supply {vdd} V out of range")
        waves = read_waveforms(data)
        vctrl = read_waveforms(
            args.vctrl or os.path.join(os.path.dirname(data), "vctrl.dat"), VCTRL_COLUMNS)
        figures, _ = loop_figures(waves, vdd, args.ratio, args.fref, args.cycles, vctrl)
        figures.update(power_figures(figures.pop("power_mw"), args.logic_power))
        flags = read_waveforms(
            args.flags or os.path.join(os.path.dirname(data), "flags.dat"), FLAG_COLUMNS)
        edges = judged_edges(waves, vdd, args.ratio, args.fref, args.cycles)
        figures.update(flag_figures(flags, vdd, edges[0], edges[-1]))
        logic = read_waveforms(
            args.logic or os.path.join(os.path.dirname(data), "logic.dat"), LOGIC_COLUMNS)
        ref_edges = rising_edges(waves["time"], waves["ref"], vdd / 2)
        figures.update(lock_figures(logic, ref_edges, vdd, edges[0]))
        if "flag_margin_ns" not in figures:
            print("measure.loop: no EARLY or LATE edge in the run, so flag_margin_ns "
                  "is not printed", file=sys.stderr)
        if args.errors:
            with open(args.errors, "w") as handle:
                handle.write("ref_edge_ns,error_ps\n")
                for edge, error in cycle_errors(waves, vdd, args.ratio, args.fref):
                    handle.write(f"{edge * 1e9:.4f},{error * 1e12:.3f}\n")
    except (MeasureError, ValueError) as error:
        print(f"measure.loop: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.loop: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4g}")
    return 0


def power_figures(core_mw, logic_mw):
    """The core's supply power and the logic's, and their sum as power_mw.

    Without the logic's figure only the core's is given, so that power_mw is
    never printed without the logic in it.
    """
    figures = {"power_core_mw": core_mw}
    if logic_mw is None:
        print("measure.loop: no logic power given, so power_mw is not printed", file=sys.stderr)
        return figures
    if not (math.isfinite(logic_mw) and logic_mw >= 0):
        raise MeasureError(f"logic power {logic_mw} mW is not a power")
    figures["power_logic_mw"] = logic_mw
    figures["power_mw"] = core_mw + logic_mw
    return figures


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
