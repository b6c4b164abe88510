"""Measurements of the bench conditions: steps, DNL, best-fit line, SNDR."""
import numpy as np

NBITS = 10
NCODES = 1 << NBITS
VREF = 1.0
LSB = 2.0 * VREF / NCODES


def ideal_code(v, vref=VREF):
    """The ideal (real-valued) code at the centre of the step of input v."""
    return NCODES / 2 + np.asarray(v, dtype=float) / (2.0 * vref / NCODES) - 0.5


def dnl(levels):
    """DNL at the forced transitions, as the DNL bench condition defines it.

    levels: {code: differential top-plate voltage with that code forced}; it must hold 0 and 1023.
    The LSB is the end-point average (V(1023) - V(0)) / 1023; for every k with k and k + 1 present,
    step = V(k + 1) - V(k) and DNL = step / LSB - 1. Returns (lsb, {k: (step, dnl)}).
    """
    if 0 not in levels or NCODES - 1 not in levels:
        raise ValueError("levels must hold codes 0 and 1023")
    lsb = (levels[NCODES - 1] - levels[0]) / (NCODES - 1)
    if lsb == 0:
        raise ValueError("the end points are equal")
    out = {}
    for k in sorted(levels):
        if k + 1 in levels:
            step = levels[k + 1] - levels[k]
            out[k] = (step, step / lsb - 1.0)
    return lsb, out


def best_fit(inputs, codes, vref=VREF):
    """The least-squares line through (input, code) points, as the six-DC-inputs condition defines.

    Returns a dict: inl_lsb (largest distance of a code from the line), slope (codes per volt),
    intercept (code at 0 V), gain_error_pct (slope against the ideal 1 / LSB), offset_error_lsb
    (the line's code at 0 V against the ideal 511.5), residuals.
    """
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("need at least two (input, code) pairs of equal length")
    a = np.vstack([x, np.ones_like(x)]).T
    (slope, intercept), *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - (slope * x + intercept)
    ideal_slope = NCODES / (2.0 * vref)
    return {
        "inl_lsb": float(np.max(np.abs(resid))),
        "slope": float(slope),
        "intercept": float(intercept),
        "gain_error_pct": float((slope / ideal_slope - 1.0) * 100.0),
        "offset_error_lsb": float(intercept - (NCODES / 2 - 0.5)),
        "residuals": resid,
    }


def sndr_db(samples, signal_bin=None):
    """SNDR of a coherently sampled tone: the FFT over the whole band, DC and the signal bin excluded.

    With coherent sampling (a whole number of cycles in the record, no window) the signal falls in one
    bin and has no leakage. samples: the record (codes or volts); signal_bin: the number of cycles, or
    None for the largest non-DC bin. Returns (sndr_db, signal_bin).
    """
    x = np.asarray(samples, dtype=float)
    n = x.size
    if n < 8:
        raise ValueError("record too short")
    spec = np.abs(np.fft.rfft(x - np.mean(x))) ** 2
    if signal_bin is None:
        signal_bin = int(np.argmax(spec[1:]) + 1)
    p_sig = spec[signal_bin]
    noise = np.delete(spec[1:], signal_bin - 1)
    p_noise = np.sum(noise)
    if p_noise <= 0:
        raise ValueError("no noise or distortion in the record")
    return float(10.0 * np.log10(p_sig / p_noise)), signal_bin


def coherent_tone(n, cycles, amplitude, offset=0.0, phase=0.0):
    """A coherently sampled sine: n samples holding `cycles` whole cycles."""
    k = np.arange(n)
    return offset + amplitude * np.sin(2.0 * np.pi * cycles * k / n + phase)


def quantise(v, vref=VREF):
    """The ideal 10-bit converter: code = floor(v / LSB) + 512, clipped to 0..1023."""
    lsb = 2.0 * vref / NCODES
    return np.clip(np.floor(np.asarray(v, dtype=float) / lsb) + NCODES / 2, 0, NCODES - 1).astype(int)


def prime_near(x):
    """The prime nearest to x from below or equal (for a coherent tone's cycle count)."""
    def isprime(m):
        return m > 1 and all(m % p for p in range(2, int(m ** 0.5) + 1))
    m = int(x)
    while m > 1 and not isprime(m):
        m -= 1
    return m
