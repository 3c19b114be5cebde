#------------------------------------------------------------------------------
# jitter.py   random-jitter estimate from device noise and the ISF
#------------------------------------------------------------------------------

import math

import numpy as np

from model.loop import ModelError, output_tie, reference_grid, settle

# the mux output and the five stages each load the ring with one node
RING_NODES = 6
BAND = (10e3, 25e6)


#------------------------------------------------------------------------------
# Fractional frequency noise of the ring
#------------------------------------------------------------------------------

def periodic_interp(phase, x, y):
    """y(x) of a periodic function sampled at x in [0, 1), at phase."""
    x = np.asarray(x)
    y = np.asarray(y)
    xs = np.concatenate((x - 1, x, x + 1))
    ys = np.concatenate((y, y, y))
    return np.interp(phase, xs, ys)


def ring_noise(isf, noise, white_f=1e9):
    """White and flicker parts of the ring's fractional frequency noise.

    The stage's short-circuit output noise at each bias point of the cycle is
    weighted by the ISF at that phase: the white floor by the mean of h^2 S,
    the low-frequency excess by the square of the mean of h sqrt(S).
    Returns (white level in 1/Hz, frequency grid, flicker PSD in 1/Hz).
    """
    h = periodic_interp(isf["noise_phase"], isf["isf_phase"], isf["isf_s_per_c"])
    freq = noise["stage_f"]
    psd = noise["stage_psd"]
    if psd.shape != (h.size, freq.size):
        raise ModelError("stage noise does not match the bias points")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ModelError("stage noise is negative or not a number")
    floor_index = np.argmin(np.abs(np.log(freq / white_f)))
    floor = psd[:, floor_index]
    excess = np.clip(psd - floor[:, None], 0, None)
    white = RING_NODES * float(np.mean(h ** 2 * floor))
    flicker = RING_NODES * np.mean(h[:, None] * np.sqrt(excess), axis=0) ** 2
    return white, freq, flicker


def bias_noise(noise, kn):
    """Fractional frequency noise of the bias, referred through VCTRL.

    The NMOS and PMOS sides are referred to VCTRL each, and the two are taken
    as fully correlated because VBN and VBP come from the same legs.
    """
    vn = np.sqrt(noise["bias_n_psd"])
    vp = np.sqrt(noise["bias_p_psd"])
    return noise["bias_f"], (kn * 0.5 * (vn + vp)) ** 2


#------------------------------------------------------------------------------
# Noise sequences
#------------------------------------------------------------------------------

def shaped_noise(rng, count, rate, freq, psd):
    """Real sequence at rate whose one-sided PSD follows psd(freq), log-interpolated."""
    bins = np.fft.rfftfreq(count, 1 / rate)
    level = np.zeros(bins.size)
    inside = bins > 0
    logf = np.log(np.asarray(freq))
    logp = np.log(np.clip(np.asarray(psd), 1e-300, None))
    level[inside] = np.exp(np.interp(np.log(bins[inside]), logf, logp))
    scale = np.sqrt(level * count * rate / 2)
    spectrum = scale * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2)
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, count)


def tie_rms(tie, rate, band=BAND, segment=2 ** 19):
    """rms of a TIE sequence over band, from its Welch PSD."""
    from scipy.signal import welch
    segment = min(segment, tie.size)
    freq, psd = welch(tie - np.mean(tie), fs=rate, window="hann", nperseg=segment,
                      detrend="linear")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 10:
        raise ModelError("too few PSD points in the jitter band")
    return math.sqrt(np.trapezoid(psd[inside], freq[inside]))


def random_jitter(loop, white, flicker_f, flicker_psd, seed=1, cycles=2 ** 17, lead=2000):
    """rms TIE of CLKOUT from BAND[0] to BAND[1] with the ring's noise in the loop.

    white is the ring's white fractional frequency noise (1/Hz), which is
    drawn afresh for every ring period; the flicker and bias part is drawn once
    a reference cycle, which holds up to f_ref/2, the top of the band.
    """
    rng = np.random.default_rng(seed)
    ratio = loop.ratio
    f_ref = 1 / loop.t_ref
    v0 = settle(loop, loop.lock_vctrl())
    f_ring = ratio * f_ref
    total = cycles + lead
    slow = shaped_noise(rng, total, f_ref, flicker_f, flicker_psd)
    fast = rng.standard_normal((total, ratio)) * math.sqrt(white * f_ring / 2)
    ref = reference_grid(total, f_ref)
    _, _, _, edges = loop.run(ref, v0, frequency_noise=fast + slow[:, None], edges=True)
    tie = output_tie(loop, edges[lead:])
    return tie_rms(tie, f_ring)
