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
