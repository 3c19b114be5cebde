#------------------------------------------------------------------------------
# blocks.py   block runs at the corner and their reduction
#------------------------------------------------------------------------------

import collections
import os

import numpy as np

from measure import holdrun
from model import spice
from model.loop import ModelError, Ring
from model.spice import SpiceError

F_REF = 50e6
VCTRL_GRID = [round(0.45 + 0.1 * i, 2) for i in range(9)]
WINDOW = (0.45, 1.25)
BANDS = 8
LOAD_VCTRL = 0.85

# kicks of the ISF run
KICKS = 30
KICK_CHARGE = 1e-15
KICK_WIDTH = 10e-12
KICK_SPACING = 3

# bias points of the stage noise, and the largest share of a point's noise
# that its bias part may take
NOISE_POINTS = 24
BIAS_SHARE_MAX = 1.05

# sweeps of the detector run: FB minus REF from start upward, points values step apart
Sweep = collections.namedtuple("Sweep", "start step points")
# -240 to +240 ps, past the flags' highest threshold of 160 ps
SWEEP_FULL = Sweep(-240e-12, 20e-12, 25)
# -120 to +120 ps, which holds the lines that pdcp_figures fits from 15 to
# 100 ps either side of an offset of up to 20 ps, and neither flag
SWEEP_TRANSFER = Sweep(-120e-12, 20e-12, 13)


#------------------------------------------------------------------------------
# Corner
#------------------------------------------------------------------------------

class Corner:
    def __init__(self, environ=os.environ):
        def need(name):
            value = environ.get(name)
            if not value:
                raise SpiceError(f"{name} is not set")
            return value
        self.name = need("SIGNOFF_CORNER")
        self.vdd = float(need("SIGNOFF_VDD"))
        self.temp = float(need("SIGNOFF_TEMP"))
        self.header = need("SIGNOFF_HEADER")
        self.netlist = need("SIGNOFF_NETLIST")
        self.folder = need("SIGNOFF_DIR")
        self.seed = int(environ.get("SIGNOFF_SEED") or 1)
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SpiceError(f"no file {path}")
        if not (1.0 < self.vdd < 2.5):
            raise SpiceError(f"supply {self.vdd} V out of range")

    def values(self, **extra):
        values = {"HEADER": self.header, "NETLIST": self.netlist, "ROOT": spice.ROOT,
                  "VMID": f"{self.vdd / 2:.4f}"}
        values.update(extra)
        return values


def band_bits(band):
    return {"B2": (band >> 2) & 1, "B1": (band >> 1) & 1, "B0": band & 1}


#------------------------------------------------------------------------------
# Tuning
#------------------------------------------------------------------------------

def tune_jobs(corner):
    """Delay-line curves in two halves, and the loaded ring at LOAD_VCTRL."""
    grid = " ".join(f"{v:.2f}" for v in VCTRL_GRID)
    jobs = []
    for name, bands in (("tune_low", "0 1 2 3"), ("tune_high", "4 5 6 7")):
        text = spice.deck_text("tune", corner.values(GRID=grid, BANDS=bands))
        jobs.append(spice.Job(name, text, os.path.join(corner.folder, name)))
    text = spice.deck_text("tune_load", corner.values(
        GRID=f"{LOAD_VCTRL:.2f}", BANDS=" ".join(str(b) for b in range(BANDS))))
    jobs.append(spice.Job("tune_load", text, os.path.join(corner.folder, "tune_load")))
    return jobs


def tuning_table(log_texts, grid):
    rows = np.concatenate([spice.tagged_rows(log, "tune_point", 3) for log in log_texts])
    table = np.full((BANDS, len(grid)), np.nan)
    for band, vctrl, freq in rows:
        b = int(round(band))
        matches = [i for i, v in enumerate(grid) if abs(v - vctrl) < 1e-6]
        if not (0 <= b < BANDS) or len(matches) != 1:
            raise SpiceError(f"tuning point band {band} at {vctrl} V is off the grid")
        table[b, matches[0]] = freq
    if np.any(np.isnan(table)):
        raise SpiceError("tuning grid has missing points")
    return table


def tuning_curves(line_logs, load_log):
    """band_f_hz[band][point]: delay-line curves scaled to the loaded ring.

    The loop's loads on the taps slow the ring by a ratio that holds within
    0.5 % over the window, so each band's curve is scaled by the ratio that
    the loaded ring gives at LOAD_VCTRL.
    """
    table = tuning_table(line_logs, VCTRL_GRID)
    loaded = tuning_table([load_log], [LOAD_VCTRL])[:, 0]
    ratios = np.zeros(BANDS)
    for b in range(BANDS):
        ring = Ring(VCTRL_GRID, table[b])
        ratios[b] = loaded[b] / ring.frequency(LOAD_VCTRL)
        if not (0.5 < ratios[b] < 1.05):
            raise ModelError(f"band {b}: loaded ring at {ratios[b]:.3f} of the bare delay line")
    return table * ratios[:, None], ratios


def lock_point(band_f_hz, ratio, f_ref=F_REF, preset_v=None):
    """Band that the band search leaves for N f_ref, and the VCTRL for it.

    The search keeps the highest band still at or below the target at the
    preset VCTRL, and the frequency loop steps it by one where the target lies
    outside the VCTRL window.
    """
    target = ratio * f_ref
    preset = 0.5 * (WINDOW[0] + WINDOW[1]) if preset_v is None else preset_v
    rings = [Ring(VCTRL_GRID, freqs) for freqs in band_f_hz]
    band = 0
    for index, ring in enumerate(rings):
        if ring.frequency(preset) <= target:
            band = index
    for _ in range(2):
        ring = rings[band]
        if target > ring.frequency(WINDOW[1]) and band < len(rings) - 1:
            band += 1
        elif target < ring.frequency(WINDOW[0]) and band > 0:
            band -= 1
        else:
            break
    v = rings[band].vctrl_for(target)
    if v is None:
        raise ModelError(f"no band reaches {target / 1e6:.0f} MHz inside the VCTRL window")
    return band, v


#------------------------------------------------------------------------------
# Pump, filter and hold
#------------------------------------------------------------------------------

def filter_job(corner, band, vlock):
    settle = 3e-6
    segment = 100e-9
    edge = 1e-9
    icp, up, dn = [], [], []
    level = corner.vdd
    for k, v in enumerate(VCTRL_GRID):
        start = settle + 2 * k * segment
        icp += [(start - edge, v), (start, v)] if k else [(0, v), (start, v)]
        up += [(start, 0), (start + 0.05e-9, level), (start + segment, level),
               (start + segment + 0.05e-9, 0)]
        dn += [(start + segment, 0), (start + segment + 0.05e-9, level),
               (start + 2 * segment, level), (start + 2 * segment + 0.05e-9, 0)]
    stop = settle + 2 * len(VCTRL_GRID) * segment + 10e-9
    up = [(0, 0)] + up
    dn = [(0, 0)] + dn
    values = corner.values(
        VLOCK=f"{vlock:.4f}", GRID=" ".join(f"{v:.2f}" for v in VCTRL_GRID),
        ICP_PWL=spice.pwl(icp), UP_PWL=spice.pwl(up), DN_PWL=spice.pwl(dn),
        UPB_PWL=spice.pwl([(t, level - v) for t, v in up]),
        DNB_PWL=spice.pwl([(t, level - v) for t, v in dn]),
        TSTOP=f"{stop:.6g}", TSETTLE=f"{settle:.6g}", **band_bits(band))
    text = spice.deck_text("filter", values)
    return spice.Job("filter", text, os.path.join(corner.folder, "filter"))


def hold_job(corner, band, vlock):
    values = corner.values(VLOCK=f"{vlock:.4f}", GRID=" ".join(f"{v:.2f}" for v in VCTRL_GRID),
                           **band_bits(band))
    text = spice.deck_text("hold", values)
    return spice.Job("hold", text, os.path.join(corner.folder, "hold"))


class KeptJob(spice.Job):
    """A run whose failure is kept for its own reduction, so that the other runs go on."""

    error = None

    def finish(self):
        try:
            return super().finish()
        except SpiceError as error:
            self.error = error
            return ""


def hold_droop_job(corner, vlock):
    """The hold transient of measure.holdrun with VCTRL held from vlock."""
    text = holdrun.hold_deck(vlock, corner.header, corner.netlist, corner.name)
    job = KeptJob("hold_droop", text, os.path.join(corner.folder, "hold_droop"))
    job.vstart = vlock
    return job


def filter_figures(log):
    """Pump, loop capacitance, leakage and preset from the filter and hold logs, joined."""
    rows = spice.tagged_rows(log, "pump_point", 3)
    if rows.shape[0] != len(VCTRL_GRID):
        raise SpiceError(f"{rows.shape[0]} pump points, not {len(VCTRL_GRID)}")
    if np.any(rows[:, 1:] <= 0):
        raise SpiceError("pump current of the wrong sign")
    figures = {
        "pump_v": rows[:, 0], "icp_up_a": rows[:, 1], "icp_dn_a": rows[:, 2],
        "c_f": spice.named_value(log, "c_f"),
        "leak_v": spice.tagged_rows(log, "leak_point", 2)[:, 0],
        "leak_curve_a": spice.tagged_rows(log, "leak_point", 2)[:, 1],
        "preset_v": spice.named_value(log, "preset_v"),
    }
    if not (1e-12 < figures["c_f"] < 1e-9):
        raise SpiceError(f"loop capacitance {figures['c_f']:.3g} F out of range")
    return figures


#------------------------------------------------------------------------------
# Window comparator
#------------------------------------------------------------------------------

VWIN_STOP = 40e-6


def vwin_job(corner):
    text = spice.deck_text("vwin", corner.values(TSTOP=f"{VWIN_STOP:.6g}"))
    return spice.Job("vwin", text, os.path.join(corner.folder, "vwin"))


def vwin_figures(folder, vdd):
    """Time from EN rising to the right window flag, the later of VLO and VHI.

    VLO of the comparator below the window and VHI of the one above must
    rise once and stay high, and the other two flags must never rise.
    """
    data = spice.read_columns(os.path.join(folder, "vwin.dat"), 6)
    time = data[:, 0]
    en = rising_edges(time, data[:, 1], vdd / 2)
    if en.size != 1:
        raise ModelError(f"EN rises {en.size} times")
    ready = []
    for name, column in (("VLO", 2), ("VHI", 5)):
        edges = rising_edges(time, data[:, column], vdd / 2)
        if edges.size != 1 or data[-1, column] < vdd / 2:
            raise ModelError(f"{name} outside the window rises {edges.size} times "
                             f"and ends at {data[-1, column]:.2f} V")
        ready.append(edges[0] - en[0])
    for name, column in (("VHI below the window", 3), ("VLO above the window", 4)):
        if np.max(data[:, column]) > vdd / 2:
            raise ModelError(f"{name} rises")
    return {"vwin_ready_s": max(ready)}


#------------------------------------------------------------------------------
# Detector and pump
#------------------------------------------------------------------------------

def pdcp_job(corner, band, vlock, sweep=SWEEP_FULL):
    # the deck moves REF, so its skew is REF minus FB
    values = corner.values(
        VLOCK=f"{vlock:.4f}", NSWEEP=sweep.points, RATIO=14,
        SKEW0=f"{-(sweep.start + sweep.step * (sweep.points - 1)):.4g}",
        SKEWSTEP=f"{sweep.step:.4g}", **band_bits(band))
    text = spice.deck_text("pdcp", values)
    return spice.Job("pdcp", text, os.path.join(corner.folder, "pdcp"))


def zero_crossing(errors, steps):
    """Error at which the VCTRL step changes sign, interpolated."""
    order = np.argsort(errors)
    errors, steps = np.asarray(errors)[order], np.asarray(steps)[order]
    crossings = np.nonzero((steps[:-1] < 0) & (steps[1:] >= 0))[0]
    if crossings.size != 1:
        raise ModelError(f"net charge changes sign {crossings.size} times over the sweep")
    i = crossings[0]
    return errors[i] - steps[i] * (errors[i + 1] - errors[i]) / (steps[i + 1] - steps[i])


def flag_threshold(errors, flags):
    """Smallest |error| that sets a flag, from the points either side of it."""
    errors = np.asarray(errors)
    flags = np.asarray(flags, dtype=bool)
    order = np.argsort(errors)
    errors, flags = errors[order], flags[order]
    if not flags.any():
        raise ModelError("flag never set over the sweep")
    if flags.all():
        raise ModelError("flag set at every point of the sweep")
    changes = np.nonzero(flags[:-1] != flags[1:])[0]
    if changes.size != 1:
        raise ModelError("flag changes more than once over the sweep")
    i = changes[0]
    return 0.5 * abs(errors[i] + errors[i + 1])


def pdcp_sweep(log, sweep=SWEEP_FULL):
    """Sweep slots (error, VCTRL step, EARLY, LATE) of a detector run."""
    slots = spice.tagged_rows(log, "pdcp_slot", 5)[2:]
    if slots.shape[0] != sweep.points:
        raise SpiceError(f"detector run gave {slots.shape[0]} sweep slots, not {sweep.points}")
    return slots[:, 1:]


def pdcp_figures(log, c_f, sweep=SWEEP_FULL):
    rows = pdcp_sweep(log, sweep)
    errors, steps = rows[:, 0], rows[:, 1]
    offset = zero_crossing(errors, steps)

    # Lines either side of the crossing, within the flags. The detector's
    # transfer bends at zero net charge, so the offset is refined as the mean
    # of the two lines' zeros.
    up = (errors > offset + 15e-12) & (errors < offset + 100e-12)
    dn = (errors < offset - 15e-12) & (errors > offset - 100e-12)
    if up.sum() < 2 or dn.sum() < 2:
        raise ModelError("too few sweep points either side of the offset")
    slope_up, cut_up = np.polyfit(errors[up], steps[up], 1)
    slope_dn, cut_dn = np.polyfit(errors[dn], steps[dn], 1)
    if slope_up <= 0 or slope_dn <= 0:
        raise ModelError("net charge falls as FB comes later")
    offset = 0.5 * (-cut_up / slope_up - cut_dn / slope_dn)
    return {
        "pd_offset_s": offset,
        "pulse_icp_up_a": slope_up * c_f,
        "pulse_icp_dn_a": slope_dn * c_f,
    }


#------------------------------------------------------------------------------
# Acquisition in the frequency loop
#------------------------------------------------------------------------------

ACQ_COLUMNS = ("time", "vctrl", "up", "dn", "acqup", "acqdn", "pdrstn", "injen", "pumpen",
               "st3", "st2", "st1", "st0")
FLL_STATE = 3
# VCTRL is averaged over this span before a request pin rises and after it
# falls; the pump pulse lies 10 ns inside the request.
ACQ_AVERAGE = 2e-9
ACQ_LINES = ("FLL with band", "ACQUP train of one", "ACQDN train of one")
COSIM_PREFIX = "mdll_logic_cosim:"


def acq_job(corner, band, vlock):
    """mdll_core at the lock point with the shipped logic in FLL (decks/acq.sp).

    The logic is compiled for d_cosim into the job's folder first.
    """
    from measure import loopbench

    folder = os.path.join(corner.folder, "acq")
    os.makedirs(folder, exist_ok=True)
    try:
        loopbench.compile_logic(folder)
    except loopbench.BenchError as error:
        raise SpiceError(f"acquisition run: {error}") from None
    text = spice.deck_text("acq", corner.values(VLOCK=f"{vlock:.4f}", BAND=band))
    job = KeptJob("acq", text, folder)
    job.band = band
    return job


def acq_cosim(log, band):
    """The logic must have entered FLL with the band and loaded both trains, once each."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(COSIM_PREFIX)]
    errors = [line for line in lines if line.startswith(f"{COSIM_PREFIX} error:")]
    if errors:
        raise ModelError(f"the logic testbench failed: {errors[0]}")
    for text in ACQ_LINES:
        found = [line for line in lines if line.startswith(f"{COSIM_PREFIX} {text}")]
        if len(found) != 1:
            raise ModelError(f"the acquisition log has '{text}' {len(found)} times, not once")
    if not any(line.startswith(f"{COSIM_PREFIX} FLL with band {band} at ") for line in lines):
        raise ModelError(f"the logic did not enter FLL with band {band}")


def _span_edges(time, signal, vdd, name):
    """(rise, fall) of a pin that is high once."""
    rises = rising_edges(time, signal, vdd / 2)
    falls = rising_edges(time, -signal, -vdd / 2)
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise ModelError(f"{name} rises {rises.size} and falls {falls.size} times, "
                         "not once each in that order")
    return rises[0], falls[0]


def _mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ModelError(f"fewer than 2 points of VCTRL from {start * 1e9:.2f} to "
                         f"{stop * 1e9:.2f} ns")
    return float(np.mean(values[inside]))


def acq_figures(data, vdd):
    """Pump pulses and VCTRL steps of one ACQUP and one ACQDN request in FLL.

    data maps ACQ_COLUMNS to arrays. A request counts the pump pulses (rising
    edges of pd's UP and DN) from its pin's rise to its fall, and its step is
    VCTRL's mean over ACQ_AVERAGE after the fall less that before the rise,
    DN taken positive downwards. The idle pulses are those from the FLL
    entry to the end of the run outside both requests.
    """
    time = np.asarray(data["time"], dtype=float)
    bits = [np.asarray(data[f"st{index}"]) > vdd / 2 for index in range(4)]
    states = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    inside = np.nonzero(states == FLL_STATE)[0]
    if inside.size == 0:
        raise ModelError("the logic never shows FLL")
    entry = time[inside[0]]
    if np.any(states[inside[0]:] != FLL_STATE):
        raise ModelError("the logic leaves FLL during the acquisition run")

    up = rising_edges(time, np.asarray(data["up"]), vdd / 2)
    dn = rising_edges(time, np.asarray(data["dn"]), vdd / 2)
    vctrl = np.asarray(data["vctrl"], dtype=float)
    figures = {}
    spans = []
    for name, own, other, sign in (("up", up, dn, 1.0), ("dn", dn, up, -1.0)):
        rise, fall = _span_edges(time, np.asarray(data[f"acq{name}"]), vdd, f"ACQ{name.upper()}")
        if rise < entry:
            raise ModelError(f"ACQ{name.upper()} rises before the FLL entry")
        if fall + ACQ_AVERAGE > time[-1]:
            raise ModelError(f"the run ends within {ACQ_AVERAGE * 1e9:.0f} ns of "
                             f"ACQ{name.upper()}'s fall")
        spans.append((rise, fall))
        during = (own >= rise) & (own <= fall)
        figures[f"acq_{name}_pulses"] = float(np.count_nonzero(during))
        figures.setdefault("acq_wrong_pulses", 0.0)
        figures["acq_wrong_pulses"] += float(np.count_nonzero((other >= rise) & (other <= fall)))
        before = _mean(time, vctrl, rise - ACQ_AVERAGE, rise)
        after = _mean(time, vctrl, fall, fall + ACQ_AVERAGE)
        figures[f"acq_step_{name}_mv"] = sign * (after - before) * 1e3
        figures[f"acq_pdrstn_{name}_v"] = float(np.interp(0.5 * (rise + fall), time,
                                                          np.asarray(data["pdrstn"])))
    idle = 0
    for edges in (up, dn):
        outside = edges >= entry
        for rise, fall in spans:
            outside &= ~((edges >= rise) & (edges <= fall))
        idle += int(np.count_nonzero(outside))
    figures["acq_idle_pulses"] = float(idle)
    return figures


def acq_run_figures(job, log, vdd):
    """Figures of the acquisition job from its log and acq.dat."""
    if job.error is not None:
        raise job.error
    acq_cosim(log, job.band)
    columns = spice.read_columns(os.path.join(job.folder, "acq.dat"), len(ACQ_COLUMNS))
    return acq_figures(dict(zip(ACQ_COLUMNS, columns.T)), vdd)


def pdcp_flag(log, vdd, side):
    """Threshold of EARLY (set by a late FB) or LATE (by an early one), in s."""
    errors, _, early, late = pdcp_sweep(log).T
    if side == "early":
        return flag_threshold(errors[errors > 0], early[errors > 0] > vdd / 2)
    if side == "late":
        return flag_threshold(errors[errors < 0], late[errors < 0] > vdd / 2)
    raise ValueError(f"no flag {side}")


#------------------------------------------------------------------------------
# Impulse sensitivity
#------------------------------------------------------------------------------

def isf_job(corner, band, vlock, f_ring):
    """Kicks at every phase of the bare delay line, whose frequency is f_ring."""
    period = 1 / f_ring
    start = 10e-9
    spacing = (KICK_SPACING + 1 / KICKS) * period
    times = start + spacing * np.arange(KICKS)
    amplitude = KICK_CHARGE / (KICK_WIDTH + 2e-12)
    points = [(0, 0)]
    for t in times:
        points += [(t, 0), (t + 2e-12, amplitude), (t + 2e-12 + KICK_WIDTH, amplitude),
                   (t + 4e-12 + KICK_WIDTH, 0)]
    stop = times[-1] + (KICK_SPACING + 1) * period
    values = corner.values(
        VLOCK=f"{vlock:.4f}", KICK_PWL=spice.pwl(points),
        TSTEP=f"{period / 400:.4g}", TSTOP=f"{stop:.6g}", **band_bits(band))
    job = spice.Job("isf", spice.deck_text("isf", values), os.path.join(corner.folder, "isf"))
    job.kick_times = times
    return job


def rising_edges(time, signal, threshold):
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def isf_figures(folder, kick_times, vdd, log):
    data = spice.read_columns(os.path.join(folder, "isf.dat"), 5)
    time, fb1, fb2, tap2, cko2 = data.T
    edges1 = rising_edges(time, fb1, vdd / 2)
    edges2 = rising_edges(time, fb2, vdd / 2)
    count = min(edges1.size, edges2.size)
    if count < KICKS * KICK_SPACING:
        raise ModelError(f"ISF run has {count} FB edges, too few")
    edges1, edges2 = edges1[:count], edges2[:count]
    period = float(np.median(np.diff(edges2)))
    if np.max(np.abs(edges1 - edges2)) > period / 4:
        raise ModelError("kicked ring lost its twin's edge order")

    shifts, phases = [], []
    bounds = list(kick_times) + [time[-1]]
    for i, kick in enumerate(kick_times):
        before = np.nonzero(edges1 < kick)[0]
        after = np.nonzero(edges1 < bounds[i + 1] - 0.3 * period)[0]
        if before.size == 0 or after.size == 0 or after[-1] <= before[-1]:
            raise ModelError(f"no FB edge either side of kick {i}")
        b, a = before[-1], after[-1]
        shifts.append((edges1[a] - edges2[a]) - (edges1[b] - edges2[b]))
        phases.append(((kick - edges1[b]) / period) % 1.0)
    phases = np.array(phases)
    sensitivity = np.array(shifts) / KICK_CHARGE
    order = np.argsort(phases)

    # bias points of the stage that drives TAP, after a settled FB edge
    reference = edges2[count // 2]
    samples = reference + period * np.arange(NOISE_POINTS) / NOISE_POINTS
    v_in = np.interp(samples, time, cko2)
    v_out = np.interp(samples, time, tap2)
    if "isf_done" not in log:
        raise SpiceError("ISF run did not finish")
    return {
        "period_s": period,
        "isf_phase": phases[order],
        "isf_s_per_c": sensitivity[order],
        "noise_phase": np.arange(NOISE_POINTS) / NOISE_POINTS,
        "noise_vin": v_in,
        "noise_vout": v_out,
    }


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

def noise_job(corner, band, vlock, isf):
    """Stage 2 of a parked dline at the ISF run's bias points, then the bias pairs.

    Each bias pair holds stage 1 and stage 5 at the same point with one
    switch on, so their currents share the bias noise of that side and
    differ only by their own. The sign of each stage point's gain from VCTRL
    tells which side carries its current.
    """
    mid = corner.vdd / 2
    points = list(zip(isf["noise_vin"], isf["noise_vout"]))
    runs = []

    def hold(levels):
        return [f"alter {source} dc = {level:.5f}" for source, level in
                zip(("vtapb", "vcko", "vtap", "vfb"), levels)]

    def run(levels, output, name, spectra):
        plot = f"noise{2 * len(runs) + 1}"
        runs.append(hold(levels) + [f"noise {output} vctrl dec 5 1k 10g", f"setplot {plot}",
                                    f"wrdata {name}.dat {spectra}", "setplot const"])

    for k, (v_in, v_out) in enumerate(points):
        run((0, v_in, v_out, mid), "v(stap)", f"stage_{k}", "onoise_spectrum inoise_spectrum")
    for side, level in (("n", corner.vdd), ("p", 0.0)):
        run((level, mid, level, mid), "v(scko,sfbn)", f"bias_{side}_sum",
            "onoise_spectrum inoise_spectrum")
        run((level, mid, level, mid), "v(scko,sfb)", f"bias_{side}_diff", "onoise_spectrum")
    gains = []
    for k, (v_in, v_out) in enumerate(points):
        gains += hold((0, v_in, v_out, mid)) + [
            "ac lin 1 1k 1k", "let gain = real(v(stap))", f"echo stage_gain {k} $&gain"]
    stage_runs = runs[:len(points)]
    bias_runs = runs[len(points):]
    values = corner.values(
        VLOCK=f"{vlock:.4f}", STAGE_RUNS="\n".join(sum(stage_runs, [])),
        BIAS_RUNS="\n".join(sum(bias_runs, [])), GAIN_RUNS="\n".join(gains),
        **band_bits(band))
    return spice.Job("noise", spice.deck_text("noise", values),
                     os.path.join(corner.folder, "noise"))


def bias_referred(sum_on, sum_in, diff_on):
    """Bias noise of one side referred to VCTRL, from a pair's sum and difference.

    The sum carries four times one stage's bias part and the difference none,
    and the sum's gain from VCTRL is twice one stage's.
    """
    share = 1 - (diff_on / sum_on) ** 2
    return sum_in ** 2 * np.clip(share, 0, None)


def noise_figures(folder, log):
    """Stage noise less its bias part, and the bias noise referred to VCTRL.

    The bias part of a stage's current is its VCTRL gain times the referred
    bias noise of the side that carries the current, PMOS where the gain is
    positive and NMOS where it is negative.
    """
    if "noise_done" not in log:
        raise SpiceError("noise run did not finish")
    gains = spice.tagged_rows(log, "stage_gain", 2)
    if sorted(gains[:, 0].astype(int).tolist()) != list(range(NOISE_POINTS)):
        raise SpiceError(f"{gains.shape[0]} stage gains, not one for each of {NOISE_POINTS} points")
    sign = dict(zip(gains[:, 0].astype(int), gains[:, 1]))

    def spectra(name, count):
        return spice.read_columns(os.path.join(folder, f"{name}.dat"), count)

    freq = None

    def same_grid(name, data):
        if data.shape[0] != freq.size or np.any(np.abs(data[:, 0] - freq) > 1e-6 * freq):
            raise SpiceError(f"{name}.dat has another frequency grid")

    # ngspice writes noise spectra as densities, V/sqrt(Hz)
    referred = {}
    for side in ("n", "p"):
        total = spectra(f"bias_{side}_sum", 3)
        apart = spectra(f"bias_{side}_diff", 2)
        if freq is None:
            freq = total[:, 0]
        same_grid(f"bias_{side}_sum", total)
        same_grid(f"bias_{side}_diff", apart)
        referred[side] = bias_referred(total[:, 1], total[:, 2], apart[:, 1])

    stage = []
    for k in range(NOISE_POINTS):
        data = spectra(f"stage_{k}", 3)
        same_grid(f"stage_{k}", data)
        onoise, inoise = data[:, 1], data[:, 2]

        # An output beyond a rail turns one switch's current round, and with
        # it the gain's sign. There the sign's side would take off more than
        # the stage's whole noise, so the other side is taken.
        sides = ("p", "n") if sign[k] >= 0 else ("n", "p")
        for side in sides:
            share = referred[side] / inoise ** 2
            if np.all(share <= BIAS_SHARE_MAX):
                break
        else:
            raise ModelError(f"noise point {k}: the bias part of either side exceeds the stage noise")
        stage.append(onoise ** 2 * np.clip(1 - share, 0, None))
    return {"stage_f": freq, "stage_psd": np.array(stage),
            "bias_f": freq, "bias_n_psd": referred["n"], "bias_p_psd": referred["p"]}
