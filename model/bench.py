#------------------------------------------------------------------------------
# bench.py   model and agree benches of the sign-off runs
#------------------------------------------------------------------------------

import argparse
import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from measure import hold, holdrun
from model import blocks, jitter, spice
from model.loop import (Loop, ModelError, Ring, jitter_transfer, loop_gain,
                        modulation_grid, peaking_db, reference_spur_dbc, settle,
                        tracking_bandwidth)
from model.spice import SpiceError

F_REF = blocks.F_REF
RATIOS = (7, 14)
LOGIC_CASES = ("cold_lock_n7", "cold_lock_n14", "relock_n14")
COLD_CASES = tuple(case for case in LOGIC_CASES if case.startswith("cold"))


class BenchError(Exception):
    pass


class RunError(BenchError):
    """A run that could not run, as against a measurement that failed."""


#------------------------------------------------------------------------------
# Block measurements
#------------------------------------------------------------------------------

class Missed:
    """Measurements that could not be made at the corner.

    A measurement that fails leaves its own figures out, so that their rows
    fail, and the bench goes on to the rest. A run that cannot run at all
    (a logic case that exits with an error) is kept apart, because the bench
    must then exit non-zero.
    """

    def __init__(self):
        self.names = []
        self.run_failed = False

    def attempt(self, name, function, *args, **kwargs):
        try:
            return function(*args, **kwargs)
        except RunError as error:
            self.run_failed = True
            self.note(name, error)
        except (SpiceError, ModelError, BenchError, ValueError) as error:
            self.note(name, error)
        return None

    def note(self, name, reason):
        self.names.append(name)
        print(f"model.bench: {name} not measured: {reason}", file=sys.stderr, flush=True)


def measure(corner, missed, parallel=2, noise=True, hold_run=True, acq_run=True,
            sweep=blocks.SWEEP_FULL):
    """Run the block decks at the corner and reduce them.

    Without noise, the impulse sensitivity and .noise runs, which only
    random jitter needs, are left out. The detector run sweeps the skews of
    sweep; blocks.SWEEP_FULL reaches both flags at N = 14, and
    blocks.SWEEP_TRANSFER only the transfer's lines either side of zero. With hold_run,
    the hold transient at the N = 14 lock point gives the standby droop. With
    acq_run, mdll_core at that point with the shipped logic in FLL gives the
    acquisition steps (decks/acq.sp). The tuning tables go to tuning.json in the corner's folder as soon as they
    are known.
    """
    found = {}

    def done(job, text):
        extra = []
        if job.name in ("tune_low", "tune_high", "tune_load"):
            found[job.name] = text
            if all(name in found for name in ("tune_low", "tune_high", "tune_load")):
                curves, ratios = blocks.tuning_curves(
                    [found["tune_low"], found["tune_high"]], found["tune_load"])
                write_tuning(corner, curves)
                band, vlock = blocks.lock_point(curves, 14, preset_v=corner.vdd / 2)
                found["curves"] = curves
                found["lock14"] = (band, vlock)
                f_ring = Ring(blocks.VCTRL_GRID, curves[band]).frequency(vlock) / ratios[band]
                extra.append(blocks.pdcp_job(corner, band, vlock, sweep=sweep))
                if noise:
                    isf_job = blocks.isf_job(corner, band, vlock, f_ring)
                    found["isf_job"] = isf_job
                    extra.append(isf_job)
                if acq_run:
                    job = missed.attempt("acquisition run", blocks.acq_job, corner, band, vlock)
                    if job is not None:
                        found["acq_job"] = job
                        extra.append(job)
                if hold_run:
                    job = missed.attempt("hold transient", hold_job, corner, vlock)
                    if job is not None:
                        found["hold_job"] = job
                        extra.append(job)
        elif job.name == "isf":
            band, vlock = found["lock14"]
            isf = missed.attempt("impulse sensitivity", blocks.isf_figures, job.folder,
                                 found["isf_job"].kick_times, corner.vdd, text)
            if isf is not None:
                found["isf"] = isf
                extra.append(blocks.noise_job(corner, band, vlock, isf))
        return extra

    # The loaded ring takes longest of the tuning runs, so it starts first,
    # and the detector run, which waits for all three, starts sooner.
    tuning = {job.name: job for job in blocks.tune_jobs(corner)}
    jobs = [tuning["tune_load"], tuning["tune_low"], tuning["tune_high"],
            blocks.filter_job(corner, 3, blocks.LOAD_VCTRL),
            blocks.hold_job(corner, 3, blocks.LOAD_VCTRL),
            blocks.vwin_job(corner)]
    logs = spice.run_jobs(jobs, parallel=parallel, on_done=done)

    result = {"curves": found["curves"], "hold": None, "acq": None}
    if "acq" in logs:
        result["acq"] = missed.attempt("acquisition steps", blocks.acq_run_figures,
                                       found["acq_job"], logs["acq"], corner.vdd)
    if "hold_droop" in logs:
        result["hold"] = missed.attempt("hold transient", hold_figures, found["hold_job"],
                                        logs["hold_droop"])
    result["filter"] = missed.attempt("pump and filter", blocks.filter_figures,
                                      logs["filter"] + logs["hold"])
    if result["filter"] is not None:
        result["pdcp"] = missed.attempt("detector transfer", blocks.pdcp_figures,
                                        logs["pdcp"], result["filter"]["c_f"], sweep)
    else:
        result["pdcp"] = None
    # the flags lie outside the transfer's sweep
    flags = {}
    if sweep == blocks.SWEEP_FULL and "pdcp" in logs:
        for side in ("early", "late"):
            value = missed.attempt(f"{side.upper()} threshold at N = 14", blocks.pdcp_flag,
                                   logs["pdcp"], corner.vdd, side)
            if value is not None:
                flags[f"{side}_n14"] = value
    result["flags"] = flags
    result["vwin"] = missed.attempt("window comparator start", blocks.vwin_figures,
                                    os.path.join(corner.folder, "vwin"), corner.vdd)
    if noise:
        result["isf"] = found.get("isf")
        result["noise"] = None
        if "noise" in logs:
            result["noise"] = missed.attempt("stage noise", blocks.noise_figures,
                                             os.path.join(corner.folder, "noise"), logs["noise"])
    return result


def hold_job(corner, vlock):
    try:
        return blocks.hold_droop_job(corner, vlock)
    except holdrun.RunError as error:
        raise RunError(f"hold transient: {error}") from None


def hold_figures(job, text):
    """Figures of the hold transient, with its VCTRL start as vstart_v.

    ngspice failing is a run that could not run, while a figure that the
    waveform does not give is a measurement that failed.
    """
    if job.error is not None:
        raise RunError(f"hold transient: {job.error}")
    try:
        figures = holdrun.figures(job.folder, text, job.vstart)
    except holdrun.RunError as error:
        raise RunError(f"hold transient: {error}") from None
    except hold.MeasureError as error:
        raise BenchError(f"hold transient: {error}") from None
    figures["vstart_v"] = job.vstart
    return figures


def leak_current(c_f, droop_mv):
    """Current out of the held VCTRL node that gives droop_mv over the hold span.

    model/plant.py lowers VCTRL by leak_a / c_f each reference period of
    standby, so a falling VCTRL gives a positive current.
    """
    return -c_f * droop_mv * 1e-3 / hold.HOLD_SPAN


def write_tuning(corner, curves):
    with open(os.path.join(corner.folder, "tuning.json"), "w") as handle:
        json.dump({"source": f"python3 -m model.bench at {corner.name}",
                   "corner": corner.name,
                   "vctrl_v": list(blocks.VCTRL_GRID),
                   "band_f_hz": [[float(f) for f in row] for row in curves]}, handle, indent=2)


def plant_parameters(corner, blocks_found):
    """The plant parameter file of the corner, or None without its parts.

    The pump currents are the charge per second of detector error near lock,
    from the detector run, which is what moves VCTRL each cycle. The currents
    into a held node are printed beside them. The acquisition steps come from
    the acquisition run, mdll_core with the shipped logic in FLL; without it
    (the agree bench leaves it out) they are None and the logic cases cannot
    run. The flag threshold is the mean
    of EARLY's and LATE's at N = 14, and vwin_ready_s the window
    comparator's start; without either, it is None and the logic cases
    cannot run. leak_a is the current that gives the hold transient's droop
    on the loop capacitance; without that run it is None and relock cannot
    run.
    """
    curves = blocks_found["curves"]
    filt = blocks_found["filter"]
    pdcp = blocks_found["pdcp"]
    acq = blocks_found.get("acq")
    if filt is None or pdcp is None:
        return None
    flags = blocks_found["flags"]
    flag_s = None
    if "early_n14" in flags and "late_n14" in flags:
        flag_s = 0.5 * (flags["early_n14"] + flags["late_n14"])

    # the frequency loop must reach N = 14 from the filter's own preset
    blocks.lock_point(curves, 14, preset_v=filt["preset_v"])
    held = blocks_found.get("hold")
    leak_a = None if held is None else leak_current(filt["c_f"], held["droop_1ms_mv"])
    return {
        "source": f"python3 -m model.bench model at {corner.name}",
        "corner": corner.name,
        "f_ref_hz": F_REF,
        "vctrl_v": list(blocks.VCTRL_GRID),
        "band_f_hz": [[float(f) for f in row] for row in curves],
        "icp_up_a": float(pdcp["pulse_icp_up_a"]),
        "icp_dn_a": float(pdcp["pulse_icp_dn_a"]),
        "c_f": float(filt["c_f"]),
        "leak_a": None if leak_a is None else float(leak_a),
        "acq_dv_up_v": None if acq is None else float(acq["acq_step_up_mv"]) * 1e-3,
        "acq_dv_dn_v": None if acq is None else float(acq["acq_step_dn_mv"]) * 1e-3,
        "pd_offset_s": float(pdcp["pd_offset_s"]),
        "flag_s": None if flag_s is None else float(flag_s),
        "preset_v": float(filt["preset_v"]),
        "vlo_v": blocks.WINDOW[0],
        "vhi_v": blocks.WINDOW[1],
        "vwin_ready_s": None if blocks_found.get("vwin") is None
        else float(blocks_found["vwin"]["vwin_ready_s"]),
    }


#------------------------------------------------------------------------------
# Model figures
#------------------------------------------------------------------------------

def build_loop(plant, ratio, band=None, vlock=None, pump=None):
    """Per-edge loop at the lock point of N = ratio.

    With band and vlock given (a transistor loop's presets), the band's curve
    is scaled so that the loop settles at vlock, which keeps Kn at that point.
    pump, if given, is (icp_up, icp_dn) in place of the plant's currents.
    """
    curves = np.array(plant["band_f_hz"])
    if band is None:
        band, _ = blocks.lock_point(curves, ratio, plant["f_ref_hz"], plant["preset_v"])
    freqs = curves[band]
    t_ref = 1 / plant["f_ref_hz"]
    if vlock is not None:
        ring = Ring(plant["vctrl_v"], freqs)
        target = ratio / (t_ref + plant["pd_offset_s"])
        freqs = freqs * target / ring.frequency(vlock)
    ring = Ring(plant["vctrl_v"], freqs)
    icp_up, icp_dn = pump if pump is not None else (plant["icp_up_a"], plant["icp_dn_a"])
    loop = Loop(ring, ratio, plant["f_ref_hz"], icp_up, icp_dn, plant["c_f"],
                pd_offset=plant["pd_offset_s"],
                capture=t_ref / ratio / 4)
    v = loop.lock_vctrl()
    gain = loop_gain(ring.kn(v), 0.5 * (icp_up + icp_dn), t_ref, plant["c_f"])
    return loop, band, v, gain


def model_figures(plant, found, seed, missed):
    """Bandwidth, peaking, jitter and spur at the band that the search leaves."""
    figures = {}
    loops = {}
    filt = found["filter"]

    def transfer(ratio):
        loop, band, v, gain = build_loop(plant, ratio)
        held = (float(np.interp(v, filt["pump_v"], filt["icp_up_a"])),
                float(np.interp(v, filt["pump_v"], filt["icp_dn_a"])))
        held_gain = build_loop(plant, ratio, band=band, pump=held)[3]
        _, gains = jitter_transfer(loop, modulation_grid(F_REF, points=80))
        loops[ratio] = loop
        return {f"bw_n{ratio}_mhz": tracking_bandwidth(gain, F_REF) / 1e6,
                f"peak_n{ratio}_db": peaking_db(gains),
                f"g_n{ratio}": gain,
                f"g_held_n{ratio}": held_gain,
                f"band_n{ratio}": band,
                f"vctrl_n{ratio}_v": v}

    for ratio in RATIOS:
        figures.update(missed.attempt(f"loop at N = {ratio}", transfer, ratio) or {})
    if 14 not in loops:
        return figures

    def random_jitter():
        if found.get("isf") is None or found.get("noise") is None:
            raise BenchError("no impulse sensitivity or stage noise")
        loop = loops[14]
        white, flicker_f, flicker = jitter.ring_noise(found["isf"], found["noise"])
        kn = loop.ring.kn(figures["vctrl_n14_v"])
        bias_f, bias = jitter.bias_noise(found["noise"], kn)
        grid = np.logspace(3, math.log10(F_REF / 2), 200)
        slow = (np.exp(np.interp(np.log(grid), np.log(flicker_f), np.log(np.clip(flicker, 1e-300, None))))
                + np.exp(np.interp(np.log(grid), np.log(bias_f), np.log(np.clip(bias, 1e-300, None)))))
        rj = jitter.random_jitter(loop, white, grid, slow, seed=seed) * 1e12

        # per-source spectra for the phase-noise plot
        if os.environ.get("SIGNOFF_DIR"):
            from model import phase_noise
            phase_noise.write(os.path.join(os.environ["SIGNOFF_DIR"], "phase_noise.json"), loop,
                              figures["vctrl_n14_v"], white, (flicker_f, flicker), (bias_f, bias), rj)
        return rj

    rj = missed.attempt("random jitter", random_jitter)
    if rj is not None:
        figures["rj_ps"] = rj
    spur = missed.attempt("reference spur", reference_spur_dbc, loops[14])
    if spur is not None:
        figures["ref_spur_dbc"] = spur
    return figures


#------------------------------------------------------------------------------
# Logic bench
#------------------------------------------------------------------------------

def logic_case(plant_path, case, folder, module="logic.tb.run"):
    """name = number lines of one logic-bench case; an error if it cannot run."""
    command = [sys.executable, "-m", module, "--params", plant_path,
               "--case", case, "--workdir", folder]
    os.makedirs(folder, exist_ok=True)
    result = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr.strip().splitlines() or ["no output"])[-1]
        raise RunError(f"logic bench case {case} exited with {result.returncode}: {tail}")
    values = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, text = parts[0].strip(), parts[1].strip()
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"logic bench case {case}: unreadable line '{line}'") from None
    return values


def logic_plant(corner, plant, missed):
    """Plant file, its contents and the logic cases that it can serve.

    Without the hold transient, relock is left out. The cold lock cases never
    hold VCTRL, so they run on a file of another name whose leak_a is zero,
    which make plant-cases does not take.
    """
    if plant["leak_a"] is not None:
        return os.path.join(corner.folder, "plant.json"), plant, LOGIC_CASES
    missed.note("relock_cycles", "no droop from the hold transient for the plant")
    written = dict(plant, leak_a=0.0,
                   source=f"{plant['source']}, leak_a unmeasured and set to zero for cold lock alone")
    return os.path.join(corner.folder, "plant_cold.json"), written, COLD_CASES


def logic_figures(plant_path, folder, module="logic.tb.run", cases=LOGIC_CASES):
    """cold_lock_us (worse of N = 7 and 14) and relock_cycles from the logic bench.

    A cold-lock case that fails its checks and prints no lock time did not
    lock within the case's limit, or its lock time could not be measured;
    cold_lock_us is then left out, so that the row has no value at the
    corner, and the case is named in unlocked.
    """
    figures = {}
    lock_times = []
    unlocked = []
    failures = 0
    bands = {}
    for case in cases:
        values = logic_case(plant_path, case, os.path.join(folder, case), module)
        cold = case.startswith("cold")
        if cold and "lock_time_us" not in values and values.get("case_failures", 0) >= 1:
            unlocked.append(case)
            failures += values["case_failures"]
            continue
        wanted = ["case_failures"] + (["lock_time_us", "band"] if cold else ["relock_cycles"])
        for name in wanted:
            if name not in values or not math.isfinite(values[name]):
                raise BenchError(f"logic bench case {case} printed no {name}")
        failures += values["case_failures"]
        if cold:
            lock_times.append(values["lock_time_us"])
            band = int(round(values["band"]))
            if not (0 <= band < blocks.BANDS):
                raise BenchError(f"logic bench case {case} locked in band {band}")
            bands[int(case.rsplit("_n", 1)[1])] = band
        else:
            figures["relock_cycles"] = values["relock_cycles"]
    if not unlocked:
        figures["cold_lock_us"] = max(lock_times)
    figures["logic_case_failures"] = failures
    for ratio, band in sorted(bands.items()):
        figures[f"logic_band_n{ratio}"] = band
    return figures, bands, unlocked


#------------------------------------------------------------------------------
# Agreement with the transistor loop
#------------------------------------------------------------------------------

def transistor_step(folder, vdd, ratio=14):
    """REF edges and N T_ring of every cycle from the loop's waveforms.

    The ring is parked for the first reference cycles, so the cycles start at
    the first REF edge with an FB edge near the next one, and every later
    cycle must have exactly one.
    """
    data = spice.read_columns(os.path.join(folder, "loop.dat"), 5)
    time_axis, refm, fb = data[:, 0], data[:, 1], data[:, 2]
    ref_edges = blocks.rising_edges(time_axis, refm, vdd / 2)
    fb_edges = blocks.rising_edges(time_axis, fb, vdd / 2)
    t_ring = 1 / (ratio * F_REF)
    spans = []
    for k in range(ref_edges.size - 1):
        near = fb_edges[np.abs(fb_edges - ref_edges[k + 1]) < t_ring / 2]
        if near.size == 1:
            spans.append(near[0] - ref_edges[k])
        elif spans:
            raise BenchError(f"no single FB edge at REF edge {k + 1}")
        else:
            ref_edges[k] = np.nan
    if len(spans) < 20:
        raise BenchError(f"{len(spans)} cycles with an FB edge, too few")
    return ref_edges[~np.isnan(ref_edges)], np.array(spans)


def step_error_pct(measured, predicted):
    """Largest difference over the peak of the measured change, in %."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size == 0 or measured.size != predicted.size:
        raise BenchError("step responses of unequal length")
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise BenchError("the transistor loop shows no change after the step")
    return 100 * float(np.max(np.abs(measured - predicted))) / peak


def transistor_loop(corner, step_ps=200.0, step_cycle=25, cycles=45):
    """The transistor loop with a reference step: (band, vlock, run folder)."""
    try:
        from measure import loopbench
    except ImportError as error:
        raise BenchError(f"no transistor loop runner: {error}") from None
    folder = os.path.join(corner.folder, "loop")
    os.makedirs(folder, exist_ok=True)
    try:
        band, vlock = loopbench.find_presets(folder)
        # The step response is the loop's linear one, and the logic stays in
        # LOCKED through the 200 ps step (a run at ff_cold), so the controls
        # come from sources, which run in half the time of the logic's d_cosim.
        run_folder = loopbench.run_loop(folder, band, vlock, step_ps=step_ps,
                                        step_cycle=step_cycle, cycles=cycles, logic=False)
    except loopbench.BenchError as error:
        raise BenchError(f"transistor loop: {error}") from None
    return band, vlock, run_folder


def agree_figures(plant, found, corner, loop_run):
    band, vlock, run_folder = loop_run
    ref_edges, spans = transistor_step(run_folder, corner.vdd)
    figures = compare_step(plant, found, ref_edges, spans, band, vlock)
    figures["agree_band"] = band
    figures["agree_vctrl_v"] = vlock
    return figures


def compare_step(plant, found, ref_edges, spans, band, vlock, ratio=14):
    """step_err_pct of the transistor spans against the model on the same REF edges."""
    # the restart edge leaves the grid at the start, so the step is looked
    # for from the third cycle on
    periods = np.diff(ref_edges)
    nominal = float(np.median(periods))
    deviation = periods - nominal
    deviation[:2] = 0
    index = int(np.argmax(np.abs(deviation)))
    step = deviation[index]
    if abs(step) < 20e-12:
        raise BenchError("no reference step found in the REF edges")
    step_cycle = index + 1
    if step_cycle < 8 or step_cycle > spans.size - 8:
        raise BenchError("the reference step is too close to an end of the run")

    loop, _, v, gain = build_loop(plant, ratio, band=band, vlock=vlock)
    ideal = np.arange(ref_edges.size) * (1 / plant["f_ref_hz"])
    ideal[step_cycle:] += step
    v0 = settle(loop, v)
    _, _, model_spans, _ = loop.run(ideal, v0)

    measured = spans[step_cycle:] - np.mean(spans[step_cycle - 6: step_cycle])
    predicted = model_spans[step_cycle:] - model_spans[step_cycle - 1]
    return {"step_err_pct": step_error_pct(measured, predicted),
            "step_ps": step * 1e12,
            "step_peak_ps": float(np.max(np.abs(measured))) * 1e12,
            "step_peak_model_ps": float(np.max(np.abs(predicted))) * 1e12,
            "g_agree": gain}


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def print_figures(figures, missed):
    """name = value lines; a value that is not a number is left out as missed."""
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            missed.note(name, "not a number")
            continue
        print(f"{name} = {value:.5g}", flush=True)


def block_figures(found, plant):
    figures = {}
    filt = found["filter"]
    if filt is not None:
        figures.update({
            "icp_held_up_ua": float(np.interp(blocks.LOAD_VCTRL, filt["pump_v"], filt["icp_up_a"])) * 1e6,
            "icp_held_dn_ua": float(np.interp(blocks.LOAD_VCTRL, filt["pump_v"], filt["icp_dn_a"])) * 1e6,
            "icp_held_spread_pct": 100 * (np.ptp(np.concatenate((filt["icp_up_a"], filt["icp_dn_a"])))
                                          / np.mean(filt["icp_up_a"])),
            "c_f_pf": filt["c_f"] * 1e12,
            "preset_v": filt["preset_v"],
        })
    held = found.get("hold")
    if held is not None:
        # change of VCTRL over 1 ms of the hold transient, a rise positive
        figures.update({
            "hold_vctrl_v": held["vstart_v"],
            "droop_1ms_mv": held["droop_1ms_mv"],
            "hold_step_in_mv": held["hold_step_in_mv"],
            "hold_step_out_mv": held["hold_step_out_mv"],
        })
    if plant is not None:
        if plant["leak_a"] is not None:
            figures["leak_fa"] = plant["leak_a"] * 1e15
        figures.update({
            "icp_up_ua": plant["icp_up_a"] * 1e6,
            "icp_dn_ua": plant["icp_dn_a"] * 1e6,
            "pd_offset_ps": plant["pd_offset_s"] * 1e12,
        })
    if found.get("acq") is not None:
        figures.update(found["acq"])
    if found.get("vwin") is not None:
        figures["vwin_ready_us"] = found["vwin"]["vwin_ready_s"] * 1e6
    for key, value in sorted(found["flags"].items()):
        side, ratio = key.split("_")
        figures[f"flag_{side}_{ratio}_ps"] = value * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("mode", choices=("model", "agree"))
    parser.add_argument("--parallel", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    started = time.monotonic()
    missed = Missed()
    try:
        corner = blocks.Corner()
        if args.mode == "agree":
            # The transistor loop needs nothing from the block decks, so it
            # runs beside them, and the block decks run one at a time.
            with ThreadPoolExecutor(max_workers=1) as pool:
                loop_future = pool.submit(transistor_loop, corner)
                found = measure(corner, missed, parallel=1, noise=False, hold_run=False,
                                acq_run=False, sweep=blocks.SWEEP_TRANSFER)
                try:
                    loop_run = loop_future.result()
                except BenchError as error:
                    loop_run = None
                    missed.run_failed = True
                    missed.note("transistor loop", error)
        else:
            found = measure(corner, missed, parallel=args.parallel)
        plant = missed.attempt("plant parameters", plant_parameters, corner, found)
        print_figures(block_figures(found, plant), missed)
        if plant is None:
            missed.note("every loop figure", "no pump, filter or detector transfer")
        elif args.mode == "agree":
            if loop_run is not None:
                figures = missed.attempt("step response", agree_figures, plant, found, corner,
                                         loop_run)
                print_figures(figures or {}, missed)
        else:
            print("rj_ps is an estimate from .noise and the ISF (model)", flush=True)
            print_figures(model_figures(plant, found, corner.seed, missed), missed)
            if plant["flag_s"] is None or plant["vwin_ready_s"] is None:
                missed.note("cold lock and relock",
                            "no flag threshold at N = 14 or window comparator start for the plant")
            elif plant["acq_dv_up_v"] is None:
                missed.note("cold lock and relock", "no acquisition step for the plant")
            else:
                plant_path, written, cases = logic_plant(corner, plant, missed)
                with open(plant_path, "w") as handle:
                    json.dump(written, handle, indent=2)
                result = missed.attempt("cold lock and relock", logic_figures, plant_path,
                                        os.path.join(corner.folder, "logic"), cases=cases)
                if result is not None:
                    figures, _, unlocked = result
                    print_figures(figures, missed)
                    if unlocked:
                        missed.note("cold_lock_us", f"{' and '.join(unlocked)} failed its checks "
                                    "with no lock time (see the case's run.log)")
    except (SpiceError, ModelError, BenchError, OSError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"model.bench: {time.monotonic() - started:.0f} s", file=sys.stderr)
    if missed.names:
        print(f"model.bench: not measured: {', '.join(missed.names)}", file=sys.stderr)
    return 1 if missed.run_failed else 0


if __name__ == "__main__":
    sys.exit(main())
