#------------------------------------------------------------------------------
# standbybench.py   standby power, hold droop and wake of the loop
#------------------------------------------------------------------------------
"""Standby bench: the hold transient, then the transistor loop through standby.

The corner's band and lock VCTRL come from measure.loopbench.  The hold
transient of lf and cp (measure.holdrun) at that VCTRL gives the droop of
1 ms of standby.  benches/standby.sp then runs the loop with its control pins
from the logic: the logic locks, takes the standby request, and the deck moves
VCTRL by the measured droop while HOLD is on before the wake request.
measure.standby reduces the waveforms.

The sign-off's loop bench (measure.loopstandby) calls standby_run beside its
lock transient; main runs it alone, with its own preset search.
"""

import argparse
import math
import os
import re
import sys
import time

import numpy as np

from flow.power import PowerError, read_logic_power
from measure import hold, holdrun, loopbench, standby
from measure.loop import MeasureError, read_waveforms, rising_edges, state_codes

RATIO = 14

# The logic's standby power from make logic-power, with PCLK running and the
# bus idle, the larger of its two standby figures.
LOGIC_STANDBY_MODE = "standby_pclk_on"
FREF = 50e6
TREF = 1 / FREF
RESTART = 10e-9 + 11 * TREF

# deck timing, from the start of the run
# LEAVE puts STANDBY two cycles after the request is taken, about 710 ns at
# every corner, and the power span ends seven cycles later.
STANDBY_NS = 550
STEP_NS = 877
WAKE_NS = 910

# run end
# The run stops END_CYCLES reference cycles after OUTEN rises again after the
# wake, so that the phases of CLKOUT's restart are judged; the wake itself is
# settled by then, because LOCK (and with it OUTEN) needs LOCK_COUNT clean
# cycles. The run is capped to a wake of WAKE_ROOM cycles from the request,
# the most the specification allows, and the lock count after it.
WAKE_ROOM = 40
LOCK_COUNT = 16
SPARE_CYCLES = 2
END_CYCLES = 2
CYCLES = (math.ceil((WAKE_NS * 1e-9 - RESTART) / TREF - 1e-9) + WAKE_ROOM + LOCK_COUNT
          + SPARE_CYCLES + END_CYCLES)
RUN_END = re.compile(r"^run_end_s\s+(\S+)\s*$", re.MULTILINE)

# OUTEN and LOCK come from one register of the logic
OUTEN_WITH_LOCK = 1e-9

STANDBY = 7
WAKE = 8
ALIGN = 4
INJECT = 5

# the supply and ring settle within two cycles of the entry
SETTLE_CYCLES = 2
POWER_CYCLES = 5
STEP_READ = 1.5e-9
STEP_TOLERANCE = 0.10
# below 0.1 mV of droop the step is judged to the deck's voltage tolerance
# (vntol), which is all a run resolves
STEP_FLOOR_MV = 0.01
SUM_TOLERANCE = 0.01

BLOCKS = ("refrx", "dline", "selcnt", "pd", "cp", "lf", "vwin", "outbuf")
WAVE_COLUMNS = ("time", "ref", "fb", "clkout", "ivdd")
SUPPLY_COLUMNS = ("time", "ivdd") + BLOCKS
LOGIC_COLUMNS = ("time", "en", "ringen", "lock", "state3", "state2", "state1", "state0",
                 "hold", "pumpen", "outen", "b2", "b1", "b0")
DATA_FILES = ("standby.dat", "vctrl.dat", "logic.dat", "supply.dat", "clock.dat")
# the locked ring runs at the reference times N within this share
RING_TOLERANCE = 0.02

DECK = os.path.join(loopbench.ROOT, "benches", "standby.sp")
CONTROLS = os.path.join(loopbench.ROOT, "benches", "cosim", "controls_logic.sp")


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Hold transient
#------------------------------------------------------------------------------

def hold_droop(times, vctrl, level):
    """(largest |change|, signed change) of VCTRL over 1 ms of hold, in mV.

    The span starts where measure.hold starts its droop, after the entry
    step has settled, and the waveform is cut at HOLD's fall.
    """
    times = np.asarray(times, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    level = np.asarray(level, dtype=float)
    middle = (level.min() + level.max()) / 2
    if level.max() - level.min() < hold.MIN_SWING:
        raise MeasureError("HOLD never swings in the hold transient")
    rise = hold.crossing(times, level, middle, times[0], rising=True)
    if rise is None:
        raise MeasureError("no rising HOLD edge in the hold transient")
    fall = hold.crossing(times, level, middle, rise, rising=False)
    start = rise + hold.SETTLED_IN[1]
    stop = start + hold.HOLD_SPAN
    if fall is None or fall < stop:
        raise MeasureError("HOLD falls before 1 ms of the hold transient has passed")
    kept = times <= fall
    return standby.droop_mv(times[kept], vctrl[kept], start, stop)


def run_hold(folder, vctrl_lock):
    """Hold figures of measure.holdrun and the droop of measure.standby."""
    try:
        figures = holdrun.run(folder, vctrl_lock)
        times, vctrl, level = hold.read_waveform(
            hold.read_lines(os.path.join(folder, holdrun.DATA), "hold waveform"))
    except (holdrun.RunError, hold.MeasureError) as error:
        raise BenchError(f"hold transient: {error}") from None
    try:
        largest, signed = hold_droop(times, vctrl, level)
    except MeasureError as error:
        raise BenchError(f"hold transient: {error}") from None
    return {
        "droop_1ms_mv": largest,
        "droop_signed_mv": signed,
        "hold_step_in_mv": float(figures["hold_step_in_mv"]),
        "hold_step_out_mv": float(figures["hold_step_out_mv"]),
    }


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def _substitute(text, pattern, line, what):
    text, count = re.subn(pattern, lambda _: line, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{what} has {count} lines matching {pattern}, not 1")
    return text


def controls_text(text, band, standby_ns, wake_ns):
    """controls_logic.sp with the band, the EN assist, and the standby and wake times."""
    if re.search(r'"\+(standby|wake)_ns=', text):
        raise BenchError("benches/cosim/controls_logic.sp already sets a standby or wake time")
    text = _substitute(text, r'"\+band=\d+"', f'"+band={band}"', "the control pins")
    # The EN pin is held high from the start as in the loop bench. With the
    # logic's own EN alone, the transient stopped where EN rose
    # (doc/failures/standby-enable-write-timestep.md).
    text = _substitute(text, r'"\+en_assist=\d+"', '"+en_assist=1"', "the control pins")
    last = re.findall(r'"\+align_ns=[0-9.]+"\]', text)
    if len(last) != 1:
        raise BenchError("the control pins do not end their settings with +align_ns once")
    times = f' "+standby_ns={standby_ns:g}" "+wake_ns={wake_ns:g}"]'
    return text.replace(last[0], last[0][:-1] + times)


def standby_deck(band, vctrl_lock, droop_mv, template=None, controls=None,
                 standby_ns=STANDBY_NS, step_ns=STEP_NS, wake_ns=WAKE_NS, cycles=CYCLES,
                 end_cycles=END_CYCLES):
    """benches/standby.sp with the corner's presets, the droop step and the
    logic's control pins inlined."""
    if not standby_ns < step_ns < wake_ns:
        raise BenchError(f"standby at {standby_ns} ns, step at {step_ns} ns and wake at "
                         f"{wake_ns} ns are out of order")
    if not (0 <= band <= 7):
        raise BenchError(f"band {band} is not 0 to 7")
    for name, value in (("VCTRL", vctrl_lock), ("droop", droop_mv)):
        if not math.isfinite(value):
            raise BenchError(f"{name} {value} is not a number")
    if template is None:
        template = _read(DECK)
    if controls is None:
        controls = _read(CONTROLS)
    if re.search(r"^\.include\s+\S*dline\.spice\s*$", template, flags=re.MULTILINE | re.IGNORECASE):
        raise BenchError("benches/standby.sp includes dline itself")

    text = template
    for pattern, line in (
            (r"^\.param band2=\S+ band1=\S+ band0=\S+$",
             f".param band2={(band >> 2) & 1} band1={(band >> 1) & 1} band0={band & 1}"),
            (r"^\.param vctrl_lock=\S+$", f".param vctrl_lock={vctrl_lock:.4f}"),
            (r"^\.param droop=\S+$", f".param droop={droop_mv * 1e-3:.6e}"),
            (r"^\.param standby_ns=\S+$", f".param standby_ns={standby_ns:g}"),
            (r"^\.param tstep=\S+$", f".param tstep={step_ns:g}n"),
            (r"^\.param wake_ns=\S+$", f".param wake_ns={wake_ns:g}"),
            (r"^\.param cycles=\S+$", f".param cycles={cycles}"),
            (r"^\.param endcycles=\S+$", f".param endcycles={end_cycles}"),
            (r"^\.include spice/mdll_core\.spice$",
             f".include {loopbench.ROOT}/spice/mdll_core.spice")):
        text = _substitute(text, pattern, line, "benches/standby.sp")

    # inlined, because ngspice's .if would keep the kit's unused models
    controls = controls_text(controls, band, standby_ns, wake_ns).rstrip("\n")
    text = _substitute(text, loopbench.CONTROLS_LINE, controls, "benches/standby.sp")
    head = (f"* standby run at {_environment('SIGNOFF_CORNER')}, band {band}, "
            f"VCTRL lock {vctrl_lock:.4f} V, droop {droop_mv:.4f} mV\n"
            f".include {_environment('SIGNOFF_HEADER')}\n"
            f".include {_environment('SIGNOFF_NETLIST')}\n")
    return head + text.split("\n", 1)[1]


def run_deck(workdir, band, vctrl_lock, droop_mv):
    deck = standby_deck(band, vctrl_lock, droop_mv)
    for name in DATA_FILES:
        if os.path.exists(os.path.join(workdir, name)):
            os.remove(os.path.join(workdir, name))
    loopbench.compile_logic(workdir)
    log = loopbench.run_ngspice(workdir, "standby", deck)
    for name in DATA_FILES:
        if not os.path.isfile(os.path.join(workdir, name)):
            raise BenchError(f"the standby run wrote no {name}")
    loopbench.check_cosim(log, band)
    loopbench.check_start(os.path.join(workdir, "vctrl.dat"),
                          vctrl_lock + loopbench.START_OFFSET)
    loopbench.check_pump_start(log, loopbench.pump_ic(deck))
    return log


def run_end(log):
    """Time at which the standby run stopped, from its log."""
    found = RUN_END.findall(log)
    if len(found) != 1:
        raise BenchError(f"the standby log gives the run's end {len(found)} times, not once")
    try:
        end = float(found[0])
    except ValueError:
        raise BenchError(f"the standby log gives the run's end as {found[0]}") from None
    if not (math.isfinite(end) and end > WAKE_NS * 1e-9):
        raise BenchError(f"the standby run ends at {end:.6g} s, before the wake request")
    return end


#------------------------------------------------------------------------------
# Reduction
#------------------------------------------------------------------------------

def read_run(folder):
    """The waveform files of a standby run."""
    return {
        "wave": read_waveforms(os.path.join(folder, "standby.dat"), WAVE_COLUMNS),
        "vctrl": read_waveforms(os.path.join(folder, "vctrl.dat"), standby.VCTRL_COLUMNS),
        "logic": read_waveforms(os.path.join(folder, "logic.dat"), LOGIC_COLUMNS),
        "supply": read_waveforms(os.path.join(folder, "supply.dat"), SUPPLY_COLUMNS),
        "clock": read_waveforms(os.path.join(folder, "clock.dat"), standby.CLOCK_COLUMNS),
    }


def state_spans(times, states, shortest=1e-9):
    """(state, start, stop) of every stretch of one state code lasting at least shortest."""
    changes = np.nonzero(np.diff(states) != 0)[0] + 1
    starts = np.concatenate(([0], changes))
    stops = np.concatenate((changes, [states.size]))
    spans = []
    for first, last in zip(starts, stops):
        begin = times[first]
        end = times[last] if last < times.size else times[-1]
        if end - begin >= shortest or last == times.size:
            if spans and spans[-1][0] == states[first]:
                spans[-1] = (spans[-1][0], spans[-1][1], end)
            else:
                spans.append((int(states[first]), float(begin), float(end)))
    return spans


def _level(logic, name, start, stop, vdd):
    """True if high over the whole span, False if low, else a MeasureError."""
    inside = (logic["time"] >= start) & (logic["time"] <= stop)
    values = logic[name][inside]
    if values.size == 0:
        raise MeasureError(f"no point of {name.upper()} from {start * 1e9:.3f} to "
                           f"{stop * 1e9:.3f} ns")
    if np.all(values > vdd / 2):
        return True
    if np.all(values < vdd / 2):
        return False
    raise MeasureError(f"{name.upper()} changes in standby between {start * 1e9:.3f} and "
                       f"{stop * 1e9:.3f} ns")


def run_figures(waves, vdd, band, droop_signed_mv, step_time, wake_time):
    """Every figure of the standby run from its waveforms."""
    wave, logic, supply, vctrl = waves["wave"], waves["logic"], waves["supply"], waves["vctrl"]

    # lock before standby
    releases = rising_edges(logic["time"], logic["ringen"], vdd / 2)
    if releases.size == 0:
        raise MeasureError("RINGEN never rises, so the ring was never released")
    ref_edges, errors = standby.cycle_errors_ps(wave["time"], wave["ref"], wave["fb"], vdd,
                                                RATIO, FREF)
    following = ref_edges[ref_edges > releases[0]]
    if following.size < 3:
        raise MeasureError("fewer than 3 REF edges after the ring's release")
    restart = following[0]
    period = float(np.median(np.diff(following)))
    if abs(period - TREF) > 0.01 * TREF:
        raise MeasureError(f"REF period {period * 1e9:.3f} ns, not {TREF * 1e9:.3f} ns")

    states = state_codes(logic, vdd)
    spans = state_spans(logic["time"], states)
    entries = [span for span in spans if span[0] == STANDBY]
    if len(entries) != 1:
        raise MeasureError(f"the logic enters STANDBY {len(entries)} times, not once")
    _, entry, leave = entries[0]
    lock_rises = rising_edges(logic["time"], logic["lock"], vdd / 2)
    before = lock_rises[(lock_rises > restart) & (lock_rises < entry)]
    if before.size == 0:
        raise MeasureError(f"LOCK never rises before STANDBY at {entry * 1e9:.3f} ns")
    lock_cycle = round((before[0] - restart) / period)

    # standby as the logic drives it
    start = entry + SETTLE_CYCLES * period
    stop = start + POWER_CYCLES * period
    if stop > step_time - 1e-9:
        raise MeasureError(f"the power span ends at {stop * 1e9:.3f} ns, after the droop step "
                           f"at {step_time * 1e9:.3f} ns")
    if leave < wake_time:
        raise MeasureError(f"STANDBY ends at {leave * 1e9:.3f} ns, before the wake request")
    held_to = step_time + STEP_READ
    # the band register holds the code while the pins park the bias at its base leg
    expected = {"hold": True, "en": True, "pumpen": False, "ringen": False, "outen": False,
                "b2": False, "b1": False, "b0": False}
    for name, want in expected.items():
        if _level(logic, name, start, held_to, vdd) != want:
            raise MeasureError(f"{name.upper()} is {'low' if want else 'high'} in standby")
    for name in ("fb", "clkout"):
        edges = rising_edges(wave["time"], wave[name], vdd / 2)
        if np.any((edges > start) & (edges < wake_time)):
            raise MeasureError(f"{name.upper()} toggles in standby, so the ring is not parked "
                               "or the output not disabled")

    # power of the core, total and by block
    figures = {"entry_lock_cycle": float(lock_cycle)}
    figures["standby_power_core_mw"] = standby.standby_power_mw(
        supply["time"], supply["ivdd"], vdd, start, stop)
    total = 0.0
    for name in BLOCKS:
        # vsup carries the block's current from VDD into its own supply pin
        power = standby.standby_power_mw(supply["time"], -supply[name], vdd, start, stop)
        figures[f"standby_power_{name}_uw"] = power * 1e3
        total += power
    core = figures["standby_power_core_mw"]
    if abs(total - core) > SUM_TOLERANCE * core:
        raise MeasureError(f"the blocks take {total:.4f} mW and the supply gives {core:.4f} mW")

    # droop step
    applied = (np.interp(step_time + STEP_READ, vctrl["time"], vctrl["vctrl"])
               - np.interp(step_time, vctrl["time"], vctrl["vctrl"])) * 1e3
    tolerance = max(STEP_TOLERANCE * abs(droop_signed_mv), STEP_FLOOR_MV)
    if abs(applied - droop_signed_mv) > tolerance:
        raise MeasureError(f"VCTRL stepped by {applied:.4f} mV, not the droop of "
                           f"{droop_signed_mv:.4f} mV within {tolerance:.4f} mV")
    figures["vctrl_step_mv"] = float(applied)

    # wake
    order = [span[0] for span in spans if span[1] >= leave - 1e-12][:3]
    if order != [WAKE, ALIGN, INJECT]:
        raise MeasureError(f"after STANDBY the logic goes through states {order}, "
                           "not WAKE, ALIGN and INJECT")
    # the clock returns only with LOCK
    relock = lock_rises[lock_rises > wake_time]
    outen_rises = rising_edges(logic["time"], logic["outen"], vdd / 2)
    outen_rises = outen_rises[outen_rises > wake_time]
    if relock.size == 0 or outen_rises.size == 0:
        raise MeasureError("LOCK or OUTEN does not rise again after the wake request")
    if abs(outen_rises[0] - relock[0]) > OUTEN_WITH_LOCK:
        raise MeasureError(f"OUTEN rises at {outen_rises[0] * 1e9:.3f} ns and LOCK at "
                           f"{relock[0] * 1e9:.3f} ns after the wake, not together")
    figures["wake_lock_cycles"] = float(math.ceil((relock[0] - wake_time) / period))

    after = ref_edges[ref_edges > wake_time]
    if after.size < 2 or np.max(np.diff(after)) > 1.5 * period or after[0] - wake_time > period:
        raise MeasureError("REF at the detector misses an edge after the wake request")
    tail = errors[-standby.MIN_JUDGED:]
    if tail.size < standby.MIN_JUDGED or np.any(np.isnan(tail)):
        raise MeasureError("no phase error at one of the last cycles of the run")
    settled = float(np.median(tail))
    locked_before = errors[(ref_edges > before[0] - 4 * period) & (ref_edges < entry)]
    if locked_before.size == 0 or np.any(np.isnan(locked_before)):
        raise MeasureError("no phase error in the cycles before STANDBY")
    figures["lock_err_before_ps"] = float(np.median(locked_before))
    figures["settled_phase_ps"] = settled
    figures["wake_cycles"] = float(standby.wake_cycles(ref_edges, errors, wake_time, settled))

    # clock stop
    clock = standby.clock_figures(waves["clock"], vdd, entry, wake_time, period)
    ring = clock["ring_period_ps"] * 1e-12
    if abs(ring * RATIO - period) > RING_TOLERANCE * period:
        raise MeasureError(f"the locked ring period is {ring * 1e12:.2f} ps, not 1/{RATIO} of "
                           f"the reference within {RING_TOLERANCE:.0%}")
    figures.update(clock)
    return figures


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def with_logic_power(figures, logic_mw):
    """The figures with the logic's standby power and the sum of core and logic."""
    if "standby_power_core_mw" not in figures:
        raise MeasureError("no standby power of the core to add the logic to")
    if not (math.isfinite(logic_mw) and logic_mw >= 0):
        raise MeasureError(f"logic power {logic_mw} mW is not a power")
    total = dict(figures)
    total["standby_power_logic_mw"] = logic_mw
    total["standby_power_mw"] = figures["standby_power_core_mw"] + logic_mw
    return total


def standby_run(workdir, vdd, logic_mw, band, vctrl_lock):
    """The hold transient, then the standby deck at the presets, in workdir.

    Returns the figures in the order printed: the hold figures, run_end_ns,
    then the figures of the run with the logic's standby power added.
    """
    lap = time.monotonic()
    held = run_hold(os.path.join(workdir, "hold"), vctrl_lock)
    _lap("hold transient", lap)

    lap = time.monotonic()
    log = run_deck(workdir, band, vctrl_lock, held["droop_signed_mv"])
    _lap("standby deck", lap)
    figures = dict(held)
    figures["run_end_ns"] = run_end(log) * 1e9
    figures.update(with_logic_power(
        run_figures(read_run(workdir), vdd, band, held["droop_signed_mv"],
                    STEP_NS * 1e-9, WAKE_NS * 1e-9), logic_mw))
    return figures


def print_figures(figures, stream=None):
    """Print the figures as name = value; False if one is not a number."""
    stream = stream or sys.stdout
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"measure.standbybench: {name} is not a number", file=sys.stderr)
            return False
        print(f"{name} = {value:.6g}", file=stream)
    stream.flush()
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        workdir = args.workdir or _environment("SIGNOFF_DIR")
        vdd = float(_environment("SIGNOFF_VDD"))
        logic_mw = read_logic_power(loopbench.LOGIC_POWER, _environment("SIGNOFF_CORNER"),
                                    LOGIC_STANDBY_MODE)
        band, vctrl_lock = loopbench.find_presets(workdir)
        _lap("preset search", started)
        print(f"preset_band = {band}")
        print(f"preset_vctrl_v = {vctrl_lock:.4f}")
        sys.stdout.flush()
        figures = standby_run(workdir, vdd, logic_mw, band, vctrl_lock)
    except (BenchError, loopbench.BenchError, MeasureError, PowerError, ValueError) as error:
        print(f"measure.standbybench: {error}", file=sys.stderr)
        return 1
    if not print_figures(figures):
        return 1
    print(f"measure.standbybench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 0


def _lap(part, since):
    print(f"measure.standbybench: {part} took {time.monotonic() - since:.0f} s",
          file=sys.stderr, flush=True)


def _read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


if __name__ == "__main__":
    sys.exit(main())
