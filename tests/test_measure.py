"""Tests of python/paced_ladder/measure.py on the cases in tests/cases/."""
import os

import numpy as np
import pytest

from paced_ladder import measure as m

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_csv(name):
    rows = []
    with open(os.path.join(CASES, name)) as fh:
        for line in fh:
            line = line.strip()
            if not line or line.startswith("#") or line[0].isalpha():
                continue
            rows.append([float(x) for x in line.split(",")])
    return np.array(rows)


def test_dnl_bent_case():
    rows = read_csv("dnl_levels_bent.csv")
    levels = {int(c): v for c, v in rows}
    lsb, out = m.dnl(levels)
    assert lsb == pytest.approx(1e-3)
    assert out[63][1] == pytest.approx(0.5, abs=1e-9)
    assert out[255][1] == pytest.approx(-0.2, abs=1e-9)
    assert out[511][1] == pytest.approx(-0.3, abs=1e-9)
    assert out[63][0] == pytest.approx(1.5e-3)


def test_dnl_ideal_levels_are_zero():
    levels = {k: (k - 511.5) * m.LSB for k in (0, 63, 64, 255, 256, 511, 512, 1023)}
    _, out = m.dnl(levels)
    for k in (63, 255, 511):
        assert out[k][1] == pytest.approx(0.0, abs=1e-9)


def test_dnl_needs_end_points():
    with pytest.raises(ValueError):
        m.dnl({63: 0.1, 64: 0.2})


def test_best_fit_outlier_case():
    rows = read_csv("dc_six_outlier.csv")
    fit = m.best_fit(rows[:, 0], rows[:, 1])
    # least squares spreads the 3-code outlier: its own residual is the largest, below 3
    assert 2.0 < fit["inl_lsb"] < 3.0
    assert int(np.argmax(np.abs(fit["residuals"]))) == 3


def test_best_fit_ideal_line_has_no_errors():
    v = np.array([-0.90, -0.54, -0.18, 0.18, 0.54, 0.90])
    fit = m.best_fit(v, m.ideal_code(v))
    assert fit["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert fit["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert fit["offset_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_best_fit_gain_and_offset():
    v = np.array([-0.90, -0.54, -0.18, 0.18, 0.54, 0.90])
    codes = 511.5 + 2.0 + 1.05 * v / m.LSB        # 5 % gain error, +2 LSB offset
    fit = m.best_fit(v, codes)
    assert fit["gain_error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert fit["offset_error_lsb"] == pytest.approx(2.0, abs=1e-9)


def test_sndr_of_ideal_quantiser_full_scale():
    n = 4096
    cycles = m.prime_near(n / 2 - 50)
    v = m.coherent_tone(n, cycles, amplitude=1.0 - m.LSB / 2, phase=0.1)
    sndr, k = m.sndr_db(m.quantise(v))
    assert k == cycles
    assert sndr == pytest.approx(61.96, abs=0.3)


def test_sndr_of_ideal_quantiser_minus_1_dbfs():
    n = 4096
    cycles = m.prime_near(n / 2 - 50)
    v = m.coherent_tone(n, cycles, amplitude=0.891, phase=0.1)
    sndr, _ = m.sndr_db(m.quantise(v), signal_bin=cycles)
    assert sndr == pytest.approx(61.96 - 1.0, abs=0.4)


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

IDEAL_T = np.arange(m.NCODES) - 512.0          # transition k at k - 512 LSB; entry 0 unused
IDEAL_T[0] = np.nan


def shifted_transitions(name):
    """Transition levels (LSB) of a case file of shifts from ideal."""
    t = IDEAL_T.copy()
    for code, shift in read_csv(name):
        t[int(code)] += shift
    return t


def quantise_with(t_lsb, v):
    """A converter with the given transition levels (LSB): code = number of transitions at or below v."""
    return np.searchsorted(t_lsb[1:], np.asarray(v) / m.LSB, side="right")


def ramp(samples_per_code=64):
    n = (m.NCODES + 8) * samples_per_code
    return np.linspace(-1.0 - 4 * m.LSB, 1.0 + 4 * m.LSB, n) + 0.37 * m.LSB / samples_per_code


def sine_codes(t_lsb, n=1 << 18, amplitude=1.01, offset=0.0):
    v = m.coherent_tone(n, 4099, amplitude, offset=offset, phase=0.1)
    return quantise_with(t_lsb, v)


def test_linearity_ideal_ramp():
    v = ramp()
    t = m.transitions_ramp(v, m.quantise(v))
    assert t[512] == pytest.approx(0.0, abs=0.02 * m.LSB)
    assert t[1] == pytest.approx(-511 * m.LSB, abs=0.02 * m.LSB)
    r = m.linearity(t)
    assert r["lsb"] == pytest.approx(m.LSB, rel=1e-3)
    assert np.nanmax(np.abs(r["dnl"])) < 0.03
    assert np.nanmax(np.abs(r["inl"])) < 0.03
    assert r["missing"] == []


def test_ramp_with_our_quantiser_matches_quantise():
    v = ramp()
    assert np.array_equal(quantise_with(IDEAL_T, v), m.quantise(v))


def test_linearity_ideal_sine():
    r = m.linearity(m.transitions_sine(sine_codes(IDEAL_T)))
    assert np.nanmax(np.abs(r["dnl"])) < 0.02
    assert np.nanmax(np.abs(r["inl"])) < 0.02
    assert r["missing"] == []


def test_sine_transitions_absolute_without_overdrive():
    # amplitude and offset given: the levels come out absolute, in LSB, ideal k - 512
    a, off = 0.8 / m.LSB, 0.1 / m.LSB
    codes = sine_codes(IDEAL_T, amplitude=0.8, offset=0.1)
    t = m.transitions_sine(codes, amplitude=a, offset=off)
    lo, hi = int(codes.min()), int(codes.max())
    assert np.isnan(t[lo]) and np.isnan(t[hi + 1])
    k = np.arange(lo + 10, hi - 9)
    assert np.max(np.abs(t[k] - IDEAL_T[k])) < 0.02
    # the offset estimated from the mean code instead
    t2 = m.transitions_sine(codes, amplitude=a)
    assert np.max(np.abs(t2[k] - IDEAL_T[k])) < 0.02


def test_sine_amplitude_estimate_from_clipped_ends():
    t = m.transitions_sine(sine_codes(IDEAL_T, amplitude=1.02, offset=0.005))
    assert np.nanmax(np.abs(t[1:] - IDEAL_T[1:])) < 0.02


@pytest.mark.parametrize("method", ["ramp", "sine"])
def test_widened_code(method):
    t_lsb = shifted_transitions("transitions_widened_300.csv")
    if method == "ramp":
        v = ramp()
        t = m.transitions_ramp(v, quantise_with(t_lsb, v))
        tol = 0.03
    else:
        t = m.transitions_sine(sine_codes(t_lsb))
        tol = 0.02
    r = m.linearity(t)
    assert r["dnl"][300] == pytest.approx(0.5, abs=tol)
    assert r["dnl"][301] == pytest.approx(-0.5, abs=tol)
    assert r["dnl_max_code"] == 300 and r["dnl_min_code"] == 301
    assert r["inl"][301] == pytest.approx(0.5, abs=tol)
    assert r["inl_max_code"] == 301
    assert r["missing"] == []


@pytest.mark.parametrize("method", ["ramp", "sine"])
def test_missing_code_found(method):
    t_lsb = shifted_transitions("transitions_missing_400.csv")
    if method == "ramp":
        v = ramp()
        t = m.transitions_ramp(v, quantise_with(t_lsb, v))
    else:
        t = m.transitions_sine(sine_codes(t_lsb))
    r = m.linearity(t)
    assert r["missing"] == [400]
    assert r["dnl"][400] == pytest.approx(-1.0, abs=1e-9)
    assert r["dnl"][399] == pytest.approx(1.0, abs=0.03)
    assert r["dnl_min_code"] == 400 and r["dnl_max_code"] == 399


@pytest.mark.parametrize("pos_code,neg_code", [(200, 800), (800, 200)])
@pytest.mark.parametrize("pos,neg", [(0.7, -0.4), (0.4, -0.7)])
def test_linearity_picks_worst_dnl(pos_code, neg_code, pos, neg):
    w = np.ones(m.NCODES - 2)                    # widths of codes 1..1022
    w[pos_code - 1] += pos
    w[neg_code - 1] += neg
    t = IDEAL_T.copy()
    t[2:] = t[1] + np.cumsum(w)
    r = m.linearity(t)
    wavg = np.sum(w) / 1022
    assert r["dnl_max"] == pytest.approx((1 + pos) / wavg - 1, abs=1e-12)
    assert r["dnl_min"] == pytest.approx((1 + neg) / wavg - 1, abs=1e-12)
    assert r["dnl_max_code"] == pos_code and r["dnl_min_code"] == neg_code


@pytest.mark.parametrize("pos_code,neg_code", [(300, 600), (600, 300)])
@pytest.mark.parametrize("pos,neg", [(1.2, -0.7), (0.7, -1.2)])
def test_linearity_picks_worst_inl(pos_code, neg_code, pos, neg):
    k = np.arange(m.NCODES)
    t = IDEAL_T + pos * np.maximum(0, 1 - np.abs(k - pos_code) / 50.0) \
        + neg * np.maximum(0, 1 - np.abs(k - neg_code) / 50.0)
    r = m.linearity(t)
    assert r["inl_max"] == pytest.approx(pos, abs=1e-9)
    assert r["inl_min"] == pytest.approx(neg, abs=1e-9)
    assert r["inl_max_code"] == pos_code and r["inl_min_code"] == neg_code
    assert r["inl"][1] == 0.0 and r["inl"][1023] == 0.0


def test_linearity_end_point_line_removes_gain_and_offset():
    t = 3.0 + 1.1 * IDEAL_T
    r = m.linearity(t)
    assert r["lsb"] == pytest.approx(1.1)
    assert np.nanmax(np.abs(r["dnl"])) < 1e-12 and np.nanmax(np.abs(r["inl"])) < 1e-9


def test_transitions_ramp_noisy_record_gives_one_level_each():
    rng = np.random.default_rng(1)
    v = ramp()
    codes = m.quantise(v + rng.normal(0.0, 0.3 * m.LSB, v.size))
    r = m.linearity(m.transitions_ramp(v, codes))
    assert np.all(np.isfinite(r["dnl"][1:-1]))
    # the count's scatter over the flicker region (about 0.07 LSB rms of DNL at 64 samples a code)
    assert np.sqrt(np.nanmean(r["dnl"] ** 2)) < 0.1
    assert np.nanmax(np.abs(r["dnl"])) < 0.4
    assert np.nanmax(np.abs(r["inl"])) < 0.3
    assert r["missing"] == []


def test_transitions_ramp_falling_is_reversed():
    v = ramp()
    t_up = m.transitions_ramp(v, m.quantise(v))
    t_down = m.transitions_ramp(v[::-1], m.quantise(v[::-1]))
    assert np.allclose(t_up[1:], t_down[1:], atol=1e-12)


def test_transitions_ramp_short_range_gives_nan():
    v = np.linspace(-0.1, 0.1, 20000)
    t = m.transitions_ramp(v, m.quantise(v))
    assert np.isnan(t[1]) and np.isnan(t[1023]) and np.isfinite(t[512])
    with pytest.raises(ValueError):
        m.linearity(t)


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


@pytest.mark.parametrize("codes", [[], [1, 2, np.nan], [[1, 2], [3, 4]], [-1, 5, 6]])
def test_transitions_sine_garbled_input(codes):
    with pytest.raises(ValueError):
        m.transitions_sine(codes)


def test_transitions_sine_without_overdrive_needs_amplitude():
    with pytest.raises(ValueError):
        m.transitions_sine(sine_codes(IDEAL_T, amplitude=0.8))


@pytest.mark.parametrize("t", [np.zeros(1023), IDEAL_T[:-1], np.where(np.arange(1024) == 1, np.nan, IDEAL_T),
                               -IDEAL_T])
def test_linearity_garbled_input(t):
    with pytest.raises(ValueError):
        m.linearity(t)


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

def test_sndr_ideal_minus_1_dbfs_against_the_formula():
    n = 4096
    cycles = m.prime_near(n / 2)
    v = m.coherent_tone(n, cycles, amplitude=10 ** (-1 / 20), phase=0.1)
    sndr, k = m.sndr_db(m.quantise(v))
    assert k == cycles
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.5)


@pytest.mark.parametrize("hd3_dbc", [-55.0, -65.0])
def test_sndr_third_harmonic_lowers_it_by_the_power_sum(hd3_dbc):
    n = 4096
    cycles = 1013                                   # prime; 3 x 1013 = 3039 folds to bin 1057
    a = 10 ** (-1 / 20)
    base = m.coherent_tone(n, cycles, amplitude=a, phase=0.1)
    s0, _ = m.sndr_db(m.quantise(base), signal_bin=cycles)
    hd3 = m.coherent_tone(n, 3 * cycles, amplitude=a * 10 ** (hd3_dbc / 20), phase=0.3)
    s1, _ = m.sndr_db(m.quantise(base + hd3), signal_bin=cycles)
    expect = -10 * np.log10(10 ** (-s0 / 10) + 10 ** (hd3_dbc / 10))
    assert s1 < s0
    assert s1 == pytest.approx(expect, abs=0.3)
