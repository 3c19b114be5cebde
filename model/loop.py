#------------------------------------------------------------------------------
# loop.py   per-edge phase-domain model of the injection loop
#------------------------------------------------------------------------------

import math

import numpy as np


class ModelError(Exception):
    pass


#------------------------------------------------------------------------------
# Ring and loop gain
#------------------------------------------------------------------------------

class Ring:
    """Free-running frequency of one band against VCTRL, from measured points."""

    def __init__(self, vctrl, freq):
        vctrl = np.asarray(vctrl, dtype=float)
        freq = np.asarray(freq, dtype=float)
        if vctrl.size < 3 or vctrl.size != freq.size:
            raise ModelError("a tuning curve needs three or more matching points")
        if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
            raise ModelError("tuning curve holds a value that is not a number")
        if np.any(np.diff(vctrl) <= 0):
            raise ModelError("tuning curve VCTRL grid does not ascend")
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise ModelError("tuning curve frequency does not rise with VCTRL")
        self.vctrl = vctrl
        self.log_freq = np.log(freq)

    def frequency(self, v):
        return float(np.exp(self._log_freq(v)))

    def _log_freq(self, v):
        # Piecewise-cubic Hermite in log f keeps the curve monotonic between
        # grid points, so Kn stays positive.
        from scipy.interpolate import PchipInterpolator
        return PchipInterpolator(self.vctrl, self.log_freq, extrapolate=True)(v)

    def kn(self, v):
        """Kn = (1/f) df/dVCTRL in 1/V."""
        from scipy.interpolate import PchipInterpolator
        curve = PchipInterpolator(self.vctrl, self.log_freq, extrapolate=True)
        return float(curve.derivative()(v))

    def vctrl_for(self, freq):
        """VCTRL that gives freq, or None outside the measured grid."""
        target = math.log(freq)
        if not (self.log_freq[0] <= target <= self.log_freq[-1]):
            return None
        low, high = self.vctrl[0], self.vctrl[-1]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self._log_freq(middle) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def loop_gain(kn, icp, t_ref, c_f):
    """G = Kn Icp T_ref / C, the share of the error removed each cycle."""
    if c_f <= 0:
        raise ModelError("loop capacitance must be positive")
    return kn * icp * t_ref / c_f


def tracking_bandwidth(gain, f_ref):
    """-3 dB point of G z^-1 / (1 - (1 - G) z^-1), in Hz."""
    if not (0 < gain < 1):
        raise ModelError(f"loop gain {gain:.4g} outside 0..1")
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    if cosine <= -1:
        return f_ref / 2
    return math.acos(cosine) * f_ref / (2 * math.pi)


def tracking_transfer(gain, f_mod, f_ref):
    """|G z^-1 / (1 - (1 - G) z^-1)| at f_mod."""
    z = np.exp(-2j * np.pi * np.asarray(f_mod) / f_ref)
    return np.abs(gain * z / (1 - (1 - gain) * z))


def jitter_transfer_linear(gain, ratio, f_mod, f_ref):
    """Closed form of the all-edge transfer of the linear loop.

    Edge j of cycle k sits at the reference phase plus j/N of the change of
    N T_ring, u_k, which follows u_{k+1} = (1 - G) u_k + G (r_{k+1} - r_k).
    """
    omega = 2 * np.pi * np.asarray(f_mod, dtype=float) / f_ref
    z = np.exp(-1j * omega)
    tracking = gain * (1 - z) / (1 - (1 - gain) * z)
    j = np.arange(ratio)[:, None]
    phase = np.exp(-1j * omega[None, :] * j / ratio)
    return np.abs(np.mean(phase * (1 + (j / ratio) * tracking[None, :]), axis=0))


#------------------------------------------------------------------------------
# Per-edge loop
#------------------------------------------------------------------------------

class Loop:
    """One reference cycle per step: the reference edge restarts the ring,
    the Nth ring edge meets the next reference edge at the detector, and the
    pump moves VCTRL by Icp times the error over C."""

    def __init__(self, ring, ratio, f_ref, icp_up, icp_dn, c_f, pd_offset=0.0,
                 capture=None):
        if ratio < 1 or f_ref <= 0 or icp_up <= 0 or icp_dn <= 0 or c_f <= 0:
            raise ModelError("loop parameter out of range")
        self.ring = ring
        self.ratio = int(ratio)
        self.t_ref = 1 / f_ref
        self.up_per_s = icp_up / c_f
        self.dn_per_s = icp_dn / c_f
        self.pd_offset = pd_offset
        self.capture = capture

    def pump(self, error):
        """VCTRL step for a detector error (FB minus REF, s)."""
        net = error - self.pd_offset
        if self.capture is not None and abs(error) > self.capture:
            return 0.0
        if net >= 0:
            return self.up_per_s * net
        return self.dn_per_s * net

    def lock_vctrl(self):
        """VCTRL at which the loop settles, net charge zero at pd_offset."""
        target = self.ratio / (self.t_ref + self.pd_offset)
        v = self.ring.vctrl_for(target)
        if v is None:
            raise ModelError(
                f"{target / 1e6:.1f} MHz is outside the band's measured range")
        return v

    def run(self, ref_edges, vctrl, frequency_noise=None, edges=False):
        """Run the loop over the reference edges.

        frequency_noise, if given, is a (cycles, N) array of fractional
        frequency deviations of every ring period. Returns the detector error
        of each cycle, VCTRL during each cycle, N T_ring of each cycle and,
        with edges, the ring's rising edge times (cycles, N).
        """
        ref_edges = np.asarray(ref_edges, dtype=float)
        cycles = ref_edges.size - 1
        ratio = self.ratio
        errors = np.zeros(cycles)
        vctrls = np.zeros(cycles)
        spans = np.zeros(cycles)
        ring_edges = np.zeros((cycles, ratio)) if edges else None

        # Period against VCTRL, tabulated once so the loop stays cheap
        grid = np.linspace(self.ring.vctrl[0] - 0.2, self.ring.vctrl[-1] + 0.2, 4001)
        periods = 1 / np.exp(self.ring._log_freq(grid))

        v = float(vctrl)
        for k in range(cycles):
            period = float(np.interp(v, grid, periods))
            if frequency_noise is None:
                steps = np.full(ratio, period)
            else:
                steps = period / (1 + frequency_noise[k])
            if edges:
                ring_edges[k] = ref_edges[k] + np.concatenate(([0.0], np.cumsum(steps[:-1])))
            span = float(np.sum(steps))
            error = ref_edges[k] + span - ref_edges[k + 1]
            vctrls[k] = v
            spans[k] = span
            errors[k] = error
            v += self.pump(error)
        return errors, vctrls, spans, ring_edges


def reference_grid(cycles, f_ref):
    return np.arange(cycles + 1) / f_ref


def settle(loop, vctrl, cycles=400):
    """VCTRL after cycles of clean reference from vctrl."""
    ref = reference_grid(cycles, 1 / loop.t_ref)
    errors, vctrls, _, _ = loop.run(ref, vctrl)
    return vctrls[-1] + loop.pump(errors[-1])


def output_tie(loop, ring_edges):
    """TIE of every ring edge against an ideal clock at N times the reference."""
    cycles, ratio = ring_edges.shape
    ideal = (np.arange(cycles)[:, None] + np.arange(ratio)[None, :] / ratio) * loop.t_ref
    return (ring_edges - ideal).ravel()


def jitter_transfer(loop, f_mods, amplitude=1e-12, settle_cycles=400, periods=3):
    """|H| of the all-edge TIE against a sinusoidal reference phase modulation.

    Each frequency is moved to a whole number of periods in a whole number of
    reference cycles, so the DFT bin holds the modulation alone.
    """
    v0 = settle(loop, loop.lock_vctrl(), settle_cycles)
    f_ref = 1 / loop.t_ref
    gains = []
    used = []
    for f_mod in f_mods:
        cycles = max(int(round(periods * f_ref / f_mod)), 2 * periods + 1)
        f_exact = periods * f_ref / cycles
        lead = settle_cycles
        k = np.arange(lead + cycles + 1)
        ref = k * loop.t_ref + amplitude * np.sin(2 * np.pi * f_exact * (k - lead) * loop.t_ref)
        ref[:lead] = k[:lead] * loop.t_ref
        _, _, _, ring_edges = loop.run(ref, v0, edges=True)
        tie = output_tie(loop, ring_edges[lead:])
        tie = tie - np.mean(tie)
        samples = tie.size
        n = np.arange(samples)
        bin_value = np.sum(tie * np.exp(-2j * np.pi * periods * n / samples))
        gains.append(2 * abs(bin_value) / samples / amplitude)
        used.append(f_exact)
    return np.array(used), np.array(gains)


def peaking_db(gains):
    return float(20 * np.log10(np.max(gains)))


def modulation_grid(f_ref, low=10e3, points=60):
    return np.logspace(math.log10(low), math.log10(f_ref / 2), points)


#------------------------------------------------------------------------------
# Reference spur and phase step
#------------------------------------------------------------------------------

def reference_spur_dbc(loop, settle_cycles=2000, cycles=64):
    """Sideband at f_ref from the TIE pattern that the locked loop repeats."""
    v0 = settle(loop, loop.lock_vctrl(), settle_cycles)
    ref = reference_grid(cycles, 1 / loop.t_ref)
    _, _, _, ring_edges = loop.run(ref, v0, edges=True)
    tie = output_tie(loop, ring_edges)
    samples = tie.size
    n = np.arange(samples)
    amplitude = 2 * abs(np.sum(tie * np.exp(-2j * np.pi * cycles * n / samples))) / samples
    f_out = loop.ratio / loop.t_ref
    sideband = math.pi * f_out * amplitude
    if sideband <= 0:
        raise ModelError("reference spur is zero: the locked pattern has no error")
    return 20 * math.log10(sideband)


def step_response(loop, step, step_cycle, cycles, vctrl=None):
    """Change of N T_ring in every cycle after a reference phase step.

    Returns the change against the cycle before the step, one value for each
    cycle from the step on.
    """
    v0 = settle(loop, loop.lock_vctrl()) if vctrl is None else vctrl
    ref = reference_grid(cycles, 1 / loop.t_ref)
    ref[step_cycle:] += step
    _, _, spans, _ = loop.run(ref, v0)
    return spans[step_cycle:] - spans[step_cycle - 1]
