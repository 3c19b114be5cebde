#------------------------------------------------------------------------------
# phase_noise.py   output phase noise of the loop by source
#------------------------------------------------------------------------------

import json
import math

import numpy as np

from model.jitter import BAND
from model.loop import ModelError

SOURCES = ("ring_white", "ring_flicker", "bias", "sum")
POINTS = 200


#------------------------------------------------------------------------------
# Spectra
#------------------------------------------------------------------------------

def offset_grid(band=BAND, points=POINTS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


def log_interp(freq, grid, psd):
    """psd(grid) at freq, straight in log-log and held beyond the ends, as the bench draws it."""
    logp = np.log(np.clip(np.asarray(psd, dtype=float), 1e-300, None))
    return np.exp(np.interp(np.log(freq), np.log(np.asarray(grid, dtype=float)), logp))


def free_running_tie(freq, s_y):
    """S_x = S_y / (2 pi f)^2, the TIE of a free-running ring, s^2/Hz."""
    return np.asarray(s_y) / (2 * np.pi * np.asarray(freq)) ** 2


def error_transfer(gain, freq, f_ref):
    """|E| = |(1 - z^-1) / (1 - (1 - G) z^-1)|, cycle span error to detector error."""
    z = np.exp(-2j * np.pi * np.asarray(freq) / f_ref)
    return np.abs((1 - z) / (1 - (1 - gain) * z))


def edge_weight(ratio, freq, f_ref):
    """|P/N| = |(1/N) sum_j (j/N) z^j| with z = exp(-i 2 pi f / f_ring).

    Edge j of a cycle carries j/N of the cycle's detector error.
    """
    j = np.arange(ratio)[:, None]
    z = np.exp(-2j * np.pi * np.asarray(freq)[None, :] * j / (ratio * f_ref))
    return np.abs(np.mean(j / ratio * z, axis=0))


def ring_transfer(gain, ratio, freq, f_ref):
    """|H|^2 = (2 pi f T_ref |P/N| |E|)^2, free-running ring TIE to output TIE."""
    t_ref = 1 / f_ref
    h = 2 * np.pi * np.asarray(freq) * t_ref * edge_weight(ratio, freq, f_ref) \
        * error_transfer(gain, freq, f_ref)
    return h ** 2


def within_cycle_tie(white, ratio, freq, f_ref):
    """TIE PSD of white frequency noise about the line through each cycle's ends.

    The reference edge restarts the ring, so the walk of every ring period's
    noise is cut at each cycle. Its part that is not the cycle's end error is
    a bridge, cov(b_j, b_k) = T^2 sigma^2 (min(j, k) - j k / N) with
    sigma^2 = S_y f_ring / 2, and independent from cycle to cycle.
    """
    f_ring = ratio * f_ref
    j = np.arange(ratio)
    cov = np.minimum(j[:, None], j[None, :]) - np.outer(j, j) / ratio
    z = np.exp(-2j * np.pi * np.asarray(freq)[:, None] * j[None, :] / f_ring)
    quadratic = np.einsum("fj,jk,fk->f", z.conj(), cov, z).real
    return white / (f_ring ** 2 * ratio) * quadratic


def by_source(gain, ratio, f_ref, white, flicker, bias, freq):
    """Output TIE PSD (s^2/Hz) of each source and their sum at freq.

    flicker and bias are (grid, PSD) pairs of fractional frequency noise in
    1/Hz, white a level in 1/Hz.
    """
    if not (0 < gain < 2):
        raise ModelError(f"loop gain {gain:.4g} outside 0..2")
    shape = ring_transfer(gain, ratio, freq, f_ref)
    tie = {
        "ring_white": shape * free_running_tie(freq, white)
        + within_cycle_tie(white, ratio, freq, f_ref),
        "ring_flicker": shape * free_running_tie(freq, log_interp(freq, *flicker)),
        "bias": shape * free_running_tie(freq, log_interp(freq, *bias)),
    }
    tie["sum"] = tie["ring_white"] + tie["ring_flicker"] + tie["bias"]
    return tie


def phase_noise_dbc(tie_psd, f_out):
    """L(f) = (2 pi f_out)^2 S_x / 2 in dBc/Hz."""
    return 10 * np.log10((2 * np.pi * f_out) ** 2 * np.asarray(tie_psd) / 2)


def rms_jitter(freq, tie_psd):
    """sqrt of the integral of S_x over freq, taken in log f."""
    freq = np.asarray(freq)
    return math.sqrt(np.trapezoid(np.asarray(tie_psd) * freq, np.log(freq)))


#------------------------------------------------------------------------------
# Run folder record
#------------------------------------------------------------------------------

def linear_gain(loop, vctrl):
    """G = Kn Icp T_ref / C with the mean of the UP and DN currents."""
    return loop.ring.kn(vctrl) * 0.5 * (loop.up_per_s + loop.dn_per_s) * loop.t_ref


def check_inputs(white, flicker, bias):
    if not (math.isfinite(white) and white > 0):
        raise ModelError(f"white frequency noise {white} is not a positive number")
    for name, (grid, psd) in (("flicker", flicker), ("bias", bias)):
        grid = np.asarray(grid, dtype=float)
        psd = np.asarray(psd, dtype=float)
        if grid.ndim != 1 or grid.size < 2 or psd.shape != grid.shape:
            raise ModelError(f"{name} noise needs two or more points on its own grid")
        if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(psd))):
            raise ModelError(f"{name} noise holds a value that is not a number")
        if np.any(grid <= 0) or np.any(np.diff(grid) <= 0) or np.any(psd < 0):
            raise ModelError(f"{name} noise grid does not ascend or its PSD is negative")


def spectra(ratio, f_ref, gain, white, flicker, bias):
    """L(f) in dBc/Hz and rms jitter in ps of each source over BAND."""
    check_inputs(white, flicker, bias)
    freq = offset_grid()
    tie = by_source(gain, ratio, f_ref, white, flicker, bias, freq)
    return {"offset_hz": freq.tolist(),
            "l_dbc_hz": {name: phase_noise_dbc(tie[name], ratio * f_ref).tolist()
                         for name in SOURCES},
            "rms_ps": {name: rms_jitter(freq, tie[name]) * 1e12 for name in SOURCES}}


def write(path, loop, vctrl, white, flicker, bias, rj_ps):
    """phase_noise.json: the inputs, each source's L(f) and rms, beside rj_ps."""
    f_ref = 1 / loop.t_ref
    gain = linear_gain(loop, vctrl)
    record = {"source": "python3 -m model.bench model, estimate from .noise and the ISF",
              "ratio": loop.ratio,
              "f_ref_hz": f_ref,
              "f_out_hz": loop.ratio * f_ref,
              "gain": gain,
              "vctrl_v": vctrl,
              "white_per_hz": float(white),
              "flicker_f_hz": [float(f) for f in flicker[0]],
              "flicker_per_hz": [float(p) for p in flicker[1]],
              "bias_f_hz": [float(f) for f in bias[0]],
              "bias_per_hz": [float(p) for p in bias[1]],
              "rj_ps": rj_ps}
    record.update(spectra(loop.ratio, f_ref, gain, white, flicker, bias))
    with open(path, "w") as handle:
        json.dump(record, handle, indent=2)
    return record


def read(path):
    """phase_noise.json, checked; a missing key or a bad value is a ModelError."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        freq = np.array(record["offset_hz"], dtype=float)
        levels = {name: np.array(record["l_dbc_hz"][name], dtype=float) for name in SOURCES}
        rms = {name: float(record["rms_ps"][name]) for name in SOURCES}
        f_out = float(record["f_out_hz"])
        rj_ps = float(record["rj_ps"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error!r}") from error
    if freq.ndim != 1 or freq.size < 10 or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: offset grid too short or not ascending")
    for name in SOURCES:
        if levels[name].shape != freq.shape or not np.all(np.isfinite(levels[name])):
            raise ModelError(f"{path}: {name} does not match the offset grid")
        if not (math.isfinite(rms[name]) and rms[name] > 0):
            raise ModelError(f"{path}: {name} rms is not a positive number")
    if not (math.isfinite(rj_ps) and rj_ps > 0 and f_out > 0):
        raise ModelError(f"{path}: rj_ps or f_out_hz is not a positive number")
    return {"offset_hz": freq, "l_dbc_hz": levels, "rms_ps": rms, "f_out_hz": f_out,
            "rj_ps": rj_ps, "ratio": record.get("ratio"), "gain": record.get("gain")}
