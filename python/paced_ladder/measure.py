"""Measurements of the bench conditions: steps, DNL, best-fit line, SNDR."""
import numpy as np

NBITS = 10                  # the converter's resolution: the default nbits of every function below
NCODES = 1 << NBITS
VREF = 1.0
LSB = 2.0 * VREF / NCODES


def ncodes(nbits=NBITS):
    """The number of codes 2^n of an n-bit converter (n = nbits, a whole number 2..24: the end-point
    LSB needs a code between the two end codes, and arrays indexed by code have 2^n entries)."""
    if isinstance(nbits, bool) or not isinstance(nbits, (int, np.integer)) or not 2 <= nbits <= 24:
        raise ValueError("nbits must be a whole number in 2..24, not %r" % (nbits,))
    return 1 << int(nbits)


def lsb_volts(vref=VREF, *, nbits=NBITS):
    """1 LSB of the differential input in volts: 2 vref / 2^n (n = nbits)."""
    return 2.0 * vref / ncodes(nbits)


def ideal_code(v, vref=VREF, *, nbits=NBITS):
    """The ideal (real-valued) code at the centre of the step of input v: 2^(n-1) + v / LSB - 0.5,
    with LSB = 2 vref / 2^n (n = nbits; 511.5 at zero input at 10 bits, 2047.5 at 12)."""
    m = ncodes(nbits)
    return m / 2 + np.asarray(v, dtype=float) / (2.0 * vref / m) - 0.5


def dnl(levels, *, nbits=NBITS):
    """DNL at the forced transitions, as the DNL bench condition defines it.

    levels: {code: differential top-plate voltage with that code forced}, codes in 0..2^n - 1
    (n = nbits); it must hold 0 and 2^n - 1. The LSB is the end-point average
    (V(2^n - 1) - V(0)) / (2^n - 1); for every k with k and k + 1 present, step = V(k + 1) - V(k)
    and DNL = step / LSB - 1. Returns (lsb, {k: (step, dnl)}).
    """
    top = ncodes(nbits) - 1
    if any(not (0 <= k <= top and k == int(k)) for k in levels):
        raise ValueError("the codes of levels must be whole numbers in 0..%d" % top)
    if 0 not in levels or top not in levels:
        raise ValueError("levels must hold codes 0 and %d" % top)
    lsb = (levels[top] - levels[0]) / top
    if lsb == 0:
        raise ValueError("the end points are equal")
    out = {}
    for k in sorted(levels):
        if k + 1 in levels:
            step = levels[k + 1] - levels[k]
            out[k] = (step, step / lsb - 1.0)
    return lsb, out


def best_fit(inputs, codes, vref=VREF, *, nbits=NBITS):
    """The least-squares line through (input, code) points, as the six-DC-inputs condition defines.

    Returns a dict: inl_lsb (largest distance of a code from the line), slope (codes per volt),
    intercept (code at 0 V), gain_error_pct (slope against the ideal 1 / LSB = 2^n / (2 vref),
    n = nbits), offset_error_lsb (the line's code at 0 V against the ideal 2^(n-1) - 0.5),
    residuals.
    """
    m = ncodes(nbits)
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ValueError("need at least two (input, code) pairs of equal length")
    a = np.vstack([x, np.ones_like(x)]).T
    (slope, intercept), *_ = np.linalg.lstsq(a, y, rcond=None)
    resid = y - (slope * x + intercept)
    ideal_slope = m / (2.0 * vref)
    return {
        "inl_lsb": float(np.max(np.abs(resid))),
        "slope": float(slope),
        "intercept": float(intercept),
        "gain_error_pct": float((slope / ideal_slope - 1.0) * 100.0),
        "offset_error_lsb": float(intercept - (m / 2 - 0.5)),
        "residuals": resid,
    }


def sndr_db(samples, signal_bin=None):
    """SNDR of a coherently sampled tone: the FFT over the whole band, DC and the signal bin excluded.

    With coherent sampling (a whole number of cycles in the record, no window) the signal falls in one
    bin and has no leakage. samples: the record (codes or volts); signal_bin: the number of cycles, or
    None for the largest non-DC bin. Returns (sndr_db, signal_bin). Nothing here depends on the
    resolution: a ratio of powers in one record, whatever its codes' range.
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


def quantise(v, vref=VREF, *, nbits=NBITS):
    """The ideal n-bit converter (n = nbits): code = floor(v / LSB) + 2^(n-1), LSB = 2 vref / 2^n,
    clipped to 0..2^n - 1 (at 10 bits: floor(v / LSB) + 512 in 0..1023)."""
    m = ncodes(nbits)
    lsb = 2.0 * vref / m
    return np.clip(np.floor(np.asarray(v, dtype=float) / lsb) + m / 2, 0, m - 1).astype(int)


def prime_near(x):
    """The prime nearest to x from below or equal (for a coherent tone's cycle count)."""
    def isprime(m):
        return m > 1 and all(m % p for p in range(2, int(m ** 0.5) + 1))
    m = int(x)
    while m > 1 and not isprime(m):
        m -= 1
    return m


# ---------------------------------------------------------------------------------------------
# Linearity over every code: transition levels from a ramp or a sine histogram, then DNL and INL.
# At n bits (n = nbits) transition k (k = 1..2^n - 1) is the input at which the output first
# reaches code k; the arrays below have 2^n entries indexed by k (1024 at 10 bits), entry 0 unused
# (NaN).


def _check_codes(codes, nbits=NBITS):
    """The record's codes as an int array; a garbled record (empty, NaN, non-integer, out of
    0..2^n - 1) raises ValueError."""
    top = ncodes(nbits) - 1
    c = np.asarray(codes, dtype=float)
    if c.ndim != 1 or c.size == 0:
        raise ValueError("the record of codes is empty or not one-dimensional")
    if not np.all(np.isfinite(c)):
        raise ValueError("the record of codes holds NaN or infinity")
    if np.any(c != np.round(c)) or c.min() < 0 or c.max() > top:
        raise ValueError("codes must be whole numbers in 0..%d" % top)
    return c.astype(int)


def _below_counts(c, nbits=NBITS):
    """C[k] = the number of samples with code < k, for k = 0..2^n - 1 (the cumulative histogram)."""
    hist = np.bincount(c, minlength=ncodes(nbits))
    return np.concatenate([[0], np.cumsum(hist)[:-1]])


def transitions_ramp(vin, codes, *, nbits=NBITS):
    """Transition levels from a slow monotonic ramp (many samples a code), in the units of vin.

    Definition: with the samples ordered along the ramp (rising input), C[k] counts the samples
    whose code is below k, wherever they lie in the record. In a noiseless record these are the
    first C[k] samples, so transition k lies between sample C[k] - 1 and sample C[k]; T[k] is the
    ramp's input halfway between them (vin interpolated at index C[k] - 0.5). With noise the codes
    flicker near a transition, but the count still gives one T per k (the level at which half
    the flicker lies on each side). T[k] is NaN when no sample lies below k or none at or above k
    (a transition the ramp never crossed). A falling ramp is reversed first.

    vin: the ramp's inputs, monotonic; codes: the output codes in 0..2^n - 1 (n = nbits), the same
    length. Returns T, an array of 2^n entries with T[0] = NaN.
    """
    m = ncodes(nbits)
    v = np.asarray(vin, dtype=float)
    c = _check_codes(codes, nbits)
    if v.ndim != 1 or v.shape != c.shape:
        raise ValueError("vin and codes must be one-dimensional and of equal length")
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ValueError("the ramp needs at least two finite inputs")
    if v[-1] < v[0]:
        v, c = v[::-1], c[::-1]
    if np.any(np.diff(v) < 0):
        raise ValueError("the ramp is not monotonic")
    n = v.size
    below = _below_counts(c, nbits)
    t = np.full(m, np.nan)
    k = np.arange(1, m)
    ok = (below[k] > 0) & (below[k] < n)
    t[k[ok]] = np.interp(below[k[ok]] - 0.5, np.arange(n), v)
    return t


def transitions_sine(codes, amplitude=None, offset=None, *, nbits=NBITS):
    """Transition levels from the histogram of a coherently sampled sine (IEEE Std 1241 style).

    At n bits (n = nbits), codes 0..2^n - 1. Units: LSB of the input, with the ideal transition k
    at k - 2^(n-1) (the transition from code 2^(n-1) - 1 to 2^(n-1) at zero input: 511/512 at 10
    bits, 2047/2048 at 12). The sine is x(t) = offset - A cos(phi), phi uniform on 0..pi over a
    whole number of cycles, so the fraction of samples below a level T is acos((offset - T) / A) / pi.
    With C[k] = the number of samples with code < k and N the record's length:
        T[k] = offset - A cos(pi C[k] / N).
    Estimator of A and offset when not given: the sine overdrives both ends (some samples at code 0
    and at 2^n - 1), and the two end transitions are taken at their ideal levels,
    T[1] = -(2^(n-1) - 1) and T[2^n - 1] = +(2^(n-1) - 1) (-511 and +511 at 10 bits); with
    c1 = cos(pi C[1] / N) and c2 = cos(pi C[2^n - 1] / N) that gives A = (2^n - 2) / (c1 - c2) and
    offset = -(2^(n-1) - 1) + A c1. The result is thus end-point referenced: gain and offset of the
    converter do not show in it, DNL and end-point INL do.
    With amplitude given and offset not: offset = A (c1 + c2) / 2 when both ends are clipped (the
    two end equations in the mean), else offset = mean(codes) - (2^(n-1) - 0.5) (a sine that does
    not overdrive; the mean code of an ideal converter is the input's mean + 2^(n-1) - 0.5).
    T[k] is NaN for a transition the sine never crossed (C[k] = 0 or N).
    Returns T, an array of 2^n entries with T[0] = NaN.
    """
    m = ncodes(nbits)
    c = _check_codes(codes, nbits)
    n = c.size
    below = _below_counts(c, nbits)
    clipped = below[1] > 0 and below[m - 1] < n
    c1 = np.cos(np.pi * below[1] / n)
    c2 = np.cos(np.pi * below[m - 1] / n)
    if amplitude is None:
        if not clipped:
            raise ValueError("amplitude not given and the sine does not overdrive both ends")
        if c1 - c2 <= 0:
            raise ValueError("the clipped ends give no amplitude")
        amplitude = (m - 2) / (c1 - c2)
        if offset is None:
            offset = -(m / 2 - 1) + amplitude * c1
    elif offset is None:
        offset = amplitude * (c1 + c2) / 2 if clipped else float(np.mean(c)) - (m / 2 - 0.5)
    if not amplitude > 0:
        raise ValueError("the amplitude must be positive")
    t = np.full(m, np.nan)
    k = np.arange(1, m)
    ok = (below[k] > 0) & (below[k] < n)
    t[k[ok]] = offset - amplitude * np.cos(np.pi * below[k[ok]] / n)
    return t


def linearity(t, *, nbits=NBITS):
    """DNL and end-point INL over every code from the transition levels T (2^n entries, T[0] unused).

    At n bits (n = nbits): W[k] = T[k + 1] - T[k] for codes k = 1..2^n - 2;
    W_avg = (T[2^n - 1] - T[1]) / (2^n - 2) (end points); DNL[k] = W[k] / W_avg - 1.
    INL[k] = (T[k] - T[1]) / W_avg - (k - 1) for transitions k = 1..2^n - 1: the distance of T[k]
    from the straight line through T[1] and T[2^n - 1], in LSB (0 at both ends). A missing code is
    one with W <= 0 or W undefined (NaN, a transition not found).
    Returns a dict: dnl and inl (arrays of 2^n indexed by code, NaN where undefined), lsb (W_avg),
    dnl_min, dnl_min_code, dnl_max, dnl_max_code, inl_min, inl_min_code, inl_max, inl_max_code,
    missing (list of codes). The first code wins where the worst value occurs more than once.
    """
    m = ncodes(nbits)
    t = np.asarray(t, dtype=float)
    if t.shape != (m,):
        raise ValueError("T must have %d entries at %d bits (T[0] unused)" % (m, nbits))
    if not (np.isfinite(t[1]) and np.isfinite(t[m - 1])):
        raise ValueError("the end transitions T[1] and T[%d] are needed" % (m - 1))
    lsb = (t[m - 1] - t[1]) / (m - 2)
    if not lsb > 0:
        raise ValueError("T[%d] is not above T[1]" % (m - 1))
    k = np.arange(1, m - 1)
    w = t[k + 1] - t[k]
    dnl_arr = np.full(m, np.nan)
    dnl_arr[k] = w / lsb - 1.0
    inl_arr = np.full(m, np.nan)
    kt = np.arange(1, m)
    inl_arr[kt] = (t[kt] - t[1]) / lsb - (kt - 1)
    missing = [int(x) for x in k[~(w > 0)]]

    def worst(a, pick):
        if not np.any(np.isfinite(a)):
            return float("nan"), -1
        i = int(pick(np.where(np.isfinite(a), a, np.nan)))
        return float(a[i]), i

    out = {"dnl": dnl_arr, "inl": inl_arr, "lsb": float(lsb), "missing": missing}
    out["dnl_min"], out["dnl_min_code"] = worst(dnl_arr, np.nanargmin)
    out["dnl_max"], out["dnl_max_code"] = worst(dnl_arr, np.nanargmax)
    out["inl_min"], out["inl_min_code"] = worst(inl_arr, np.nanargmin)
    out["inl_max"], out["inl_max_code"] = worst(inl_arr, np.nanargmax)
    return out


# ---------------------------------------------------------------------------------------------
# The sampler's tracking error: the model's sampler equation fitted to sampled values.


def fit_tracking(vd, dvdt, vs):
    """Least-squares fit of the sampler equation vs = (1 + a1) vd - (tau0 + tau2 vd^2) dvd/dt + c.

    vd: the input at the sampling instants (V); dvdt: its slope there (V/s); vs: the sampled values
    (V). The four unknowns (1 + a1, tau0, tau2, c) enter linearly; the columns are scaled to unit
    rms before the solve so that volts and volts a second do not spoil its conditioning.
    Returns a dict: a1, tau0 (s), tau2 (s/V^2), c (V), rms (the rms residual, V).
    """
    x = np.asarray(vd, dtype=float)
    d = np.asarray(dvdt, dtype=float)
    y = np.asarray(vs, dtype=float)
    if x.ndim != 1 or x.shape != d.shape or x.shape != y.shape:
        raise ValueError("vd, dvdt and vs must be one-dimensional and of equal length")
    if x.size < 8:
        raise ValueError("need at least 8 samples for the four unknowns")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(d)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinity in the samples")
    a = np.vstack([x, -d, -x * x * d, np.ones_like(x)]).T
    scale = np.sqrt(np.mean(a * a, axis=0))
    if np.any(scale == 0) or np.linalg.matrix_rank(a / scale) < 4:
        raise ValueError("the samples do not determine the four unknowns (need a moving input)")
    p, *_ = np.linalg.lstsq(a / scale, y, rcond=None)
    p = p / scale
    resid = y - a @ p
    return {"a1": float(p[0] - 1.0), "tau0": float(p[1]), "tau2": float(p[2]), "c": float(p[3]),
            "rms": float(np.sqrt(np.mean(resid * resid)))}
