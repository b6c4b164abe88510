"""Tests of python/paced_ladder/measure.py on the cases in tests/cases/."""
import os

import numpy as np
import pytest

from paced_ladder import measure as m

CASES = os.path.join(os.path.dirname(__file__), "cases")
RESOLUTIONS = (10, 12)             # nbits of the cases that are the same at both


def read_csv(name):
    rows = []
    with open(os.path.join(CASES, name)) as fh:
        for line in fh:
            line = line.strip()
            if not line or line.startswith("#") or line[0].isalpha():
                continue
            rows.append([float(x) for x in line.split(",")])
    return np.array(rows)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_ideal_code_and_quantise(nbits):
    top, mid = (1 << nbits) - 1, 1 << (nbits - 1)
    lsb = m.lsb_volts(nbits=nbits)
    assert lsb == pytest.approx(2.0 / (1 << nbits), rel=1e-15)
    assert m.ideal_code(0.0, nbits=nbits) == mid - 0.5           # the (mid - 1)/mid transition at 0 V
    assert m.quantise(0.0, nbits=nbits) == mid
    assert m.quantise(-0.01 * lsb, nbits=nbits) == mid - 1
    assert m.quantise(-1.5, nbits=nbits) == 0 and m.quantise(1.5, nbits=nbits) == top
    k = np.arange(top + 1)
    centres = (k - mid + 0.5) * lsb                              # the centre of each code's step
    assert np.array_equal(m.quantise(centres, nbits=nbits), k)
    assert np.allclose(m.ideal_code(centres, nbits=nbits), k, atol=1e-9)


@pytest.mark.parametrize("nbits", [1, 25, 10.0, True, "12"])
def test_nbits_must_be_a_whole_number_in_range(nbits):
    with pytest.raises(ValueError):
        m.ncodes(nbits)
    with pytest.raises(ValueError):
        m.quantise(0.0, nbits=nbits)


@pytest.mark.parametrize("name,nbits,expect", [
    ("dnl_levels_bent.csv", 10, {63: 0.5, 255: -0.2, 511: -0.3}),
    ("dnl_levels_bent_12bit.csv", 12, {255: -0.2, 1023: 0.5, 2047: -0.3}),
])
def test_dnl_bent_case(name, nbits, expect):
    rows = read_csv(name)
    levels = {int(c): v for c, v in rows}
    lsb, out = m.dnl(levels, nbits=nbits)
    assert lsb == pytest.approx(1e-3)
    assert sorted(out) == sorted(expect)
    for k, d in expect.items():
        assert out[k][1] == pytest.approx(d, abs=1e-9)
        assert out[k][0] == pytest.approx((1.0 + d) * 1e-3)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_dnl_ideal_levels_are_zero(nbits):
    mid = 1 << (nbits - 1)
    pairs = (63, mid // 2 - 1, mid - 1)               # 63, 255, 511 at 10 bits; 63, 1023, 2047 at 12
    codes = {0, (1 << nbits) - 1} | {k for p in pairs for k in (p, p + 1)}
    levels = {k: (k - (mid - 0.5)) * m.lsb_volts(nbits=nbits) for k in codes}
    lsb, out = m.dnl(levels, nbits=nbits)
    assert lsb == pytest.approx(m.lsb_volts(nbits=nbits), rel=1e-12)
    for k in pairs:
        assert out[k][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_dnl_needs_end_points(nbits):
    with pytest.raises(ValueError):
        m.dnl({63: 0.1, 64: 0.2}, nbits=nbits)
    with pytest.raises(ValueError):
        m.dnl({0: 0.0, 63: 0.1, 64: 0.2}, nbits=nbits)


def test_dnl_levels_of_the_other_resolution_raise():
    ten = {0: 0.0, 511: 0.511, 512: 0.512, 1023: 1.023}
    twelve = {0: 0.0, 2047: 2.047, 2048: 2.048, 4095: 4.095}
    with pytest.raises(ValueError):
        m.dnl(ten, nbits=12)                            # 1023 is not the 12-bit end point
    with pytest.raises(ValueError):
        m.dnl(twelve)                                   # codes above 1023 at 10 bits
    with pytest.raises(ValueError):
        m.dnl({**ten, 1024: 1.024})


@pytest.mark.parametrize("name,nbits", [("dc_six_outlier.csv", 10), ("dc_six_outlier_12bit.csv", 12)])
def test_best_fit_outlier_case(name, nbits):
    rows = read_csv(name)
    fit = m.best_fit(rows[:, 0], rows[:, 1], nbits=nbits)
    # least squares spreads the 3-code outlier: its own residual is the largest, below 3
    assert 2.0 < fit["inl_lsb"] < 3.0
    assert int(np.argmax(np.abs(fit["residuals"]))) == 3
    # the line otherwise lies on the ideal one: gain and offset error small against the outlier
    assert abs(fit["gain_error_pct"]) < 0.2 and abs(fit["offset_error_lsb"]) < 1.0


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_best_fit_ideal_line_has_no_errors(nbits):
    v = np.array([-0.90, -0.54, -0.18, 0.18, 0.54, 0.90])
    fit = m.best_fit(v, m.ideal_code(v, nbits=nbits), nbits=nbits)
    assert fit["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert fit["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert fit["offset_error_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_best_fit_gain_and_offset(nbits):
    v = np.array([-0.90, -0.54, -0.18, 0.18, 0.54, 0.90])
    mid = 1 << (nbits - 1)
    codes = mid - 0.5 + 2.0 + 1.05 * v / m.lsb_volts(nbits=nbits)     # 5 % gain error, +2 LSB offset
    fit = m.best_fit(v, codes, nbits=nbits)
    assert fit["slope"] == pytest.approx(1.05 * (1 << nbits) / 2.0, rel=1e-12)
    assert fit["gain_error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert fit["offset_error_lsb"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_sndr_of_ideal_quantiser_full_scale(nbits):
    n = 4096
    cycles = m.prime_near(n / 2 - 50)
    v = m.coherent_tone(n, cycles, amplitude=1.0 - m.lsb_volts(nbits=nbits) / 2, phase=0.1)
    sndr, k = m.sndr_db(m.quantise(v, nbits=nbits))
    assert k == cycles
    assert sndr == pytest.approx(6.02 * nbits + 1.76, abs=0.3)       # 61.96 dB at 10, 74.00 at 12


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_sndr_of_ideal_quantiser_minus_1_dbfs(nbits):
    n = 4096
    cycles = m.prime_near(n / 2 - 50)
    v = m.coherent_tone(n, cycles, amplitude=0.891, phase=0.1)
    sndr, _ = m.sndr_db(m.quantise(v, nbits=nbits), signal_bin=cycles)
    assert sndr == pytest.approx(6.02 * nbits + 1.76 - 1.0, abs=0.4)


def test_sndr_sees_a_third_harmonic():
    n = 1024
    v = m.coherent_tone(n, 101, 0.5) + m.coherent_tone(n, 303, 0.5e-2)   # -40 dBc
    sndr, _ = m.sndr_db(v, signal_bin=101)
    assert sndr == pytest.approx(40.0, abs=0.01)


def test_prime_near():
    assert m.prime_near(2048) == 2039
    assert m.prime_near(31) == 31


def test_runlog_figures(tmp_path):
    from paced_ladder import runlog
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 10\ncode1               =  2.600000e+01\n"
                   "tran1.code2 = 2.2100000000e+02\nconst.vin1 = -9.000000000e-01\nnot = a number\n")
    vals = runlog.figures(str(log))
    assert vals == {"code1": 26.0, "code2": 221.0, "vin1": -0.9}


# --- linearity over every code -------------------------------------------------------------------

def ideal_t(nbits=10):
    """The ideal transition levels (LSB) at nbits: transition k at k - 2^(n-1); entry 0 unused."""
    t = np.arange(1 << nbits) - float(1 << (nbits - 1))
    t[0] = np.nan
    return t


IDEAL_T = ideal_t(10)


def shifted_transitions(name, nbits=10):
    """Transition levels (LSB) of a case file of shifts from ideal."""
    t = ideal_t(nbits)
    for code, shift in read_csv(name):
        t[int(code)] += shift
    return t


def quantise_with(t_lsb, v):
    """A converter with the given transition levels (LSB, 2^n entries; 1 LSB = 2 x 1.0 V / 2^n):
    code = number of transitions at or below v."""
    return np.searchsorted(t_lsb[1:], np.asarray(v) / (2.0 * m.VREF / t_lsb.size), side="right")


def ramp(samples_per_code=64, nbits=10):
    lsb = m.lsb_volts(nbits=nbits)
    n = ((1 << nbits) + 8) * samples_per_code
    return np.linspace(-1.0 - 4 * lsb, 1.0 + 4 * lsb, n) + 0.37 * lsb / samples_per_code


def sine_codes(t_lsb, n=None, amplitude=1.01, offset=0.0):
    """The codes of a coherent sine (volts) through quantise_with; n = 256 samples a code unless
    given (2^18 at 10 bits, 2^20 at 12: the same samples a code at the centre)."""
    n = 256 * t_lsb.size if n is None else n
    v = m.coherent_tone(n, 4099, amplitude, offset=offset, phase=0.1)
    return quantise_with(t_lsb, v)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_linearity_ideal_ramp(nbits):
    lsb, mid = m.lsb_volts(nbits=nbits), 1 << (nbits - 1)
    v = ramp(nbits=nbits)
    t = m.transitions_ramp(v, m.quantise(v, nbits=nbits), nbits=nbits)
    assert t.shape == (1 << nbits,) and np.isnan(t[0])
    assert t[mid] == pytest.approx(0.0, abs=0.02 * lsb)
    assert t[1] == pytest.approx((1 - mid) * lsb, abs=0.02 * lsb)
    assert t[-1] == pytest.approx((mid - 1) * lsb, abs=0.02 * lsb)
    r = m.linearity(t, nbits=nbits)
    assert r["lsb"] == pytest.approx(lsb, rel=1e-3)
    assert r["dnl"].shape == r["inl"].shape == (1 << nbits,)
    assert np.all(np.isfinite(r["dnl"][1:-1])) and np.all(np.isfinite(r["inl"][1:]))
    assert np.nanmax(np.abs(r["dnl"])) < 0.03
    assert np.nanmax(np.abs(r["inl"])) < 0.03
    assert r["missing"] == []


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_ramp_with_our_quantiser_matches_quantise(nbits):
    v = ramp(nbits=nbits)
    assert np.array_equal(quantise_with(ideal_t(nbits), v), m.quantise(v, nbits=nbits))


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_linearity_ideal_sine(nbits):
    t = m.transitions_sine(sine_codes(ideal_t(nbits)), nbits=nbits)
    assert t.shape == (1 << nbits,)
    r = m.linearity(t, nbits=nbits)
    assert np.all(np.isfinite(r["dnl"][1:-1]))
    assert np.nanmax(np.abs(r["dnl"])) < 0.02
    assert np.nanmax(np.abs(r["inl"])) < 0.02
    assert r["missing"] == []


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_sine_transitions_absolute_without_overdrive(nbits):
    # amplitude and offset given: the levels come out absolute, in LSB, ideal k - 2^(n-1)
    lsb, ideal = m.lsb_volts(nbits=nbits), ideal_t(nbits)
    a, off = 0.8 / lsb, 0.1 / lsb
    codes = sine_codes(ideal, amplitude=0.8, offset=0.1)
    t = m.transitions_sine(codes, amplitude=a, offset=off, nbits=nbits)
    lo, hi = int(codes.min()), int(codes.max())
    assert np.isnan(t[lo]) and np.isnan(t[hi + 1])
    k = np.arange(lo + 10, hi - 9)
    assert np.max(np.abs(t[k] - ideal[k])) < 0.02
    # the offset estimated from the mean code instead
    t2 = m.transitions_sine(codes, amplitude=a, nbits=nbits)
    assert np.max(np.abs(t2[k] - ideal[k])) < 0.02


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_sine_amplitude_estimate_from_clipped_ends(nbits):
    ideal = ideal_t(nbits)
    t = m.transitions_sine(sine_codes(ideal, amplitude=1.02, offset=0.005), nbits=nbits)
    assert np.nanmax(np.abs(t[1:] - ideal[1:])) < 0.02


WIDENED = [("transitions_widened_300.csv", 10, 300), ("transitions_widened_3000_12bit.csv", 12, 3000)]
MISSING = [("transitions_missing_400.csv", 10, 400), ("transitions_missing_1600_12bit.csv", 12, 1600)]


@pytest.mark.parametrize("name,nbits,code", WIDENED)
@pytest.mark.parametrize("method", ["ramp", "sine"])
def test_widened_code(method, name, nbits, code):
    t_lsb = shifted_transitions(name, nbits)
    if method == "ramp":
        v = ramp(nbits=nbits)
        t = m.transitions_ramp(v, quantise_with(t_lsb, v), nbits=nbits)
        tol = 0.03
    else:
        t = m.transitions_sine(sine_codes(t_lsb), nbits=nbits)
        tol = 0.02
    r = m.linearity(t, nbits=nbits)
    assert r["dnl"][code] == pytest.approx(0.5, abs=tol)
    assert r["dnl"][code + 1] == pytest.approx(-0.5, abs=tol)
    assert r["dnl_max_code"] == code and r["dnl_min_code"] == code + 1
    assert r["inl"][code + 1] == pytest.approx(0.5, abs=tol)
    assert r["inl_max_code"] == code + 1
    assert r["missing"] == []


@pytest.mark.parametrize("name,nbits,code", MISSING)
@pytest.mark.parametrize("method", ["ramp", "sine"])
def test_missing_code_found(method, name, nbits, code):
    t_lsb = shifted_transitions(name, nbits)
    if method == "ramp":
        v = ramp(nbits=nbits)
        t = m.transitions_ramp(v, quantise_with(t_lsb, v), nbits=nbits)
    else:
        t = m.transitions_sine(sine_codes(t_lsb), nbits=nbits)
    r = m.linearity(t, nbits=nbits)
    assert r["missing"] == [code]
    assert r["dnl"][code] == pytest.approx(-1.0, abs=1e-9)
    assert r["dnl"][code - 1] == pytest.approx(1.0, abs=0.03)
    assert r["dnl_min_code"] == code and r["dnl_max_code"] == code - 1


@pytest.mark.parametrize("nbits", RESOLUTIONS)
@pytest.mark.parametrize("pos_code,neg_code", [(200, 800), (800, 200)])
@pytest.mark.parametrize("pos,neg", [(0.7, -0.4), (0.4, -0.7)])
def test_linearity_picks_worst_dnl(pos_code, neg_code, pos, neg, nbits):
    scale = 1 << (nbits - 10)                        # the same places in the range at 12 bits
    pos_code, neg_code = pos_code * scale, neg_code * scale
    w = np.ones((1 << nbits) - 2)                    # widths of codes 1..2^n - 2
    w[pos_code - 1] += pos
    w[neg_code - 1] += neg
    t = ideal_t(nbits)
    t[2:] = t[1] + np.cumsum(w)
    r = m.linearity(t, nbits=nbits)
    wavg = np.sum(w) / ((1 << nbits) - 2)
    assert r["dnl_max"] == pytest.approx((1 + pos) / wavg - 1, abs=1e-12)
    assert r["dnl_min"] == pytest.approx((1 + neg) / wavg - 1, abs=1e-12)
    assert r["dnl_max_code"] == pos_code and r["dnl_min_code"] == neg_code


@pytest.mark.parametrize("nbits", RESOLUTIONS)
@pytest.mark.parametrize("pos_code,neg_code", [(300, 600), (600, 300)])
@pytest.mark.parametrize("pos,neg", [(1.2, -0.7), (0.7, -1.2)])
def test_linearity_picks_worst_inl(pos_code, neg_code, pos, neg, nbits):
    scale = 1 << (nbits - 10)
    pos_code, neg_code = pos_code * scale, neg_code * scale
    k = np.arange(1 << nbits)
    t = ideal_t(nbits) + pos * np.maximum(0, 1 - np.abs(k - pos_code) / 50.0) \
        + neg * np.maximum(0, 1 - np.abs(k - neg_code) / 50.0)
    r = m.linearity(t, nbits=nbits)
    assert r["inl_max"] == pytest.approx(pos, abs=1e-9)
    assert r["inl_min"] == pytest.approx(neg, abs=1e-9)
    assert r["inl_max_code"] == pos_code and r["inl_min_code"] == neg_code
    assert r["inl"][1] == 0.0 and r["inl"][-1] == 0.0


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_linearity_end_point_line_removes_gain_and_offset(nbits):
    t = 3.0 + 1.1 * ideal_t(nbits)
    r = m.linearity(t, nbits=nbits)
    assert r["lsb"] == pytest.approx(1.1)
    assert np.nanmax(np.abs(r["dnl"])) < 1e-12 and np.nanmax(np.abs(r["inl"])) < 1e-9


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_transitions_ramp_noisy_record_gives_one_level_each(nbits):
    rng = np.random.default_rng(1)
    v = ramp(nbits=nbits)
    codes = m.quantise(v + rng.normal(0.0, 0.3 * m.lsb_volts(nbits=nbits), v.size), nbits=nbits)
    r = m.linearity(m.transitions_ramp(v, codes, nbits=nbits), nbits=nbits)
    assert np.all(np.isfinite(r["dnl"][1:-1]))
    # the count's scatter over the flicker region (about 0.07 LSB rms of DNL at 64 samples a code)
    assert np.sqrt(np.nanmean(r["dnl"] ** 2)) < 0.1
    assert np.nanmax(np.abs(r["dnl"])) < 0.4
    assert np.nanmax(np.abs(r["inl"])) < 0.3
    assert r["missing"] == []


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_transitions_ramp_falling_is_reversed(nbits):
    v = ramp(nbits=nbits)
    t_up = m.transitions_ramp(v, m.quantise(v, nbits=nbits), nbits=nbits)
    t_down = m.transitions_ramp(v[::-1], m.quantise(v[::-1], nbits=nbits), nbits=nbits)
    assert np.allclose(t_up[1:], t_down[1:], atol=1e-12)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_transitions_ramp_short_range_gives_nan(nbits):
    v = np.linspace(-0.1, 0.1, 20000)
    t = m.transitions_ramp(v, m.quantise(v, nbits=nbits), nbits=nbits)
    assert np.isnan(t[1]) and np.isnan(t[-1]) and np.isfinite(t[1 << (nbits - 1)])
    with pytest.raises(ValueError):
        m.linearity(t, nbits=nbits)


@pytest.mark.parametrize("vin,codes", [
    ([], []),
    ([0.0, 0.1, 0.2], [511, 512]),                       # wrong length
    ([0.0, 0.1, 0.2], [511, np.nan, 512]),               # NaN code
    ([0.0, 0.1, 0.2], [511, 512.5, 513]),                # not a whole code
    ([0.0, 0.1, 0.2], [511, 1024, 513]),                 # out of range
    ([0.0, 0.2, 0.1, 0.3], [511, 512, 512, 513]),        # not monotonic
    ([0.0, np.nan, 0.2], [511, 512, 513]),               # NaN input
])
def test_transitions_ramp_garbled_input(vin, codes):
    with pytest.raises(ValueError):
        m.transitions_ramp(vin, codes)


def test_codes_out_of_range_at_each_resolution():
    v = [0.0, 0.1, 0.2]
    ten, twelve = [511, 1023, 1023], [2047, 4095, 4095]
    assert m.transitions_ramp(v, ten, nbits=12).shape == (4096,)      # 1023 is a 12-bit code
    for f in (lambda c, **kw: m.transitions_ramp(v, c, **kw), m.transitions_sine):
        with pytest.raises(ValueError):
            f(twelve)                                                  # 4095 is no 10-bit code
        with pytest.raises(ValueError):
            f([2047, 4096, 4095], nbits=12)                            # 4096 is no 12-bit code
        with pytest.raises(ValueError):
            f(twelve, nbits=11)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
@pytest.mark.parametrize("codes", [[], [1, 2, np.nan], [[1, 2], [3, 4]], [-1, 5, 6]])
def test_transitions_sine_garbled_input(codes, nbits):
    with pytest.raises(ValueError):
        m.transitions_sine(codes, nbits=nbits)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_transitions_sine_without_overdrive_needs_amplitude(nbits):
    with pytest.raises(ValueError):
        m.transitions_sine(sine_codes(ideal_t(nbits), amplitude=0.8), nbits=nbits)


def garbled_t(case, nbits):
    """A garbled array of transition levels at nbits (2^n entries where not named otherwise)."""
    t = ideal_t(nbits)
    return {"zeros": np.zeros(t.size - 1), "one short": t[:-1], "one long": np.append(t, t[-1] + 1),
            "no T[1]": np.where(np.arange(t.size) == 1, np.nan, t),
            "no T[top]": np.where(np.arange(t.size) == t.size - 1, np.nan, t), "falling": -t,
            "other resolution": ideal_t(12 if nbits == 10 else 10)}[case]


@pytest.mark.parametrize("nbits", RESOLUTIONS)
@pytest.mark.parametrize("case", ["zeros", "one short", "one long", "no T[1]", "no T[top]", "falling",
                                  "other resolution"])
def test_linearity_garbled_input(case, nbits):
    with pytest.raises(ValueError):
        m.linearity(garbled_t(case, nbits), nbits=nbits)


# --- the sampler's tracking fit ------------------------------------------------------------------

FS = 2e6


def tracking_record(n, a1, tau0, tau2, c=0.0, noise=0.0, seed=3):
    cycles = m.prime_near(n / 2 - 1)
    k = np.arange(n)
    w = 2 * np.pi * cycles * FS / n
    ph = 2 * np.pi * cycles * k / n + 0.1
    vd = 0.891 * np.sin(ph)
    dvdt = 0.891 * w * np.cos(ph)
    vs = (1 + a1) * vd - (tau0 + tau2 * vd ** 2) * dvdt + c
    vs = vs + np.random.default_rng(seed).normal(0.0, noise, n) if noise else vs
    return vd, dvdt, vs


@pytest.mark.parametrize("n", [64, 4096])
@pytest.mark.parametrize("tau2", [0.5e-9, -0.5e-9])
def test_fit_tracking_recovers_the_model(n, tau2):
    vd, dvdt, vs = tracking_record(n, 0.01, 0.2e-9, tau2, c=1e-3, noise=20e-6)
    f = m.fit_tracking(vd, dvdt, vs)
    assert f["a1"] == pytest.approx(0.01, rel=0.01)
    assert f["tau0"] == pytest.approx(0.2e-9, rel=0.01)
    assert f["tau2"] == pytest.approx(tau2, rel=0.01)
    assert f["c"] == pytest.approx(1e-3, rel=0.01)
    assert f["rms"] == pytest.approx(20e-6, rel=0.3)


def test_fit_tracking_exact_without_noise():
    vd, dvdt, vs = tracking_record(64, -0.02, 0.3e-9, 0.8e-9)
    f = m.fit_tracking(vd, dvdt, vs)
    assert f["a1"] == pytest.approx(-0.02, rel=1e-9)
    assert f["tau0"] == pytest.approx(0.3e-9, rel=1e-9)
    assert f["tau2"] == pytest.approx(0.8e-9, rel=1e-9)
    assert f["c"] == pytest.approx(0.0, abs=1e-12)
    assert f["rms"] < 1e-12


def test_fit_tracking_rejects_bad_input():
    vd, dvdt, vs = tracking_record(64, 0.01, 0.2e-9, 0.5e-9)
    with pytest.raises(ValueError):
        m.fit_tracking(vd[:7], dvdt[:7], vs[:7])            # too few samples
    with pytest.raises(ValueError):
        m.fit_tracking(vd, dvdt[:-1], vs)                   # mismatched lengths
    with pytest.raises(ValueError):
        m.fit_tracking(vd, np.zeros_like(dvdt), vs)         # a still input: tau not determined
    with pytest.raises(ValueError):
        m.fit_tracking(np.where(vd > 0.5, np.nan, vd), dvdt, vs)


# --- SNDR of the ideal converter -----------------------------------------------------------------

@pytest.mark.parametrize("nbits", RESOLUTIONS)
def test_sndr_ideal_minus_1_dbfs_against_the_formula(nbits):
    n = 4096
    cycles = m.prime_near(n / 2)
    v = m.coherent_tone(n, cycles, amplitude=10 ** (-1 / 20), phase=0.1)
    sndr, k = m.sndr_db(m.quantise(v, nbits=nbits))
    assert k == cycles
    assert sndr == pytest.approx(6.02 * nbits + 1.76 - 1.0, abs=0.5)


@pytest.mark.parametrize("nbits", RESOLUTIONS)
@pytest.mark.parametrize("hd3_dbc", [-55.0, -65.0])
def test_sndr_third_harmonic_lowers_it_by_the_power_sum(hd3_dbc, nbits):
    n = 4096
    cycles = 1013                                   # prime; 3 x 1013 = 3039 folds to bin 1057
    a = 10 ** (-1 / 20)
    base = m.coherent_tone(n, cycles, amplitude=a, phase=0.1)
    s0, _ = m.sndr_db(m.quantise(base, nbits=nbits), signal_bin=cycles)
    hd3 = m.coherent_tone(n, 3 * cycles, amplitude=a * 10 ** (hd3_dbc / 20), phase=0.3)
    s1, _ = m.sndr_db(m.quantise(base + hd3, nbits=nbits), signal_bin=cycles)
    expect = -10 * np.log10(10 ** (-s0 / 10) + 10 ** (hd3_dbc / 10))
    assert s1 < s0
    assert s1 == pytest.approx(expect, abs=0.3)
