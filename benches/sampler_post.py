"""Figures of the pl_sampler tone bench (benches/sampler.sp).

Reads $SIGNOFF_DIR/sampler_out.txt (columns: index, d5, d360, cm5; 64 coherent samples of a
0.891 V differential peak tone, 31 cycles in 64 samples) and prints "name = number" lines:
  sndr_db       SNDR of d5 (held value 5 ns after the sampling edge): FFT, DC and the signal bin excluded
  sndr_end_db   the same for d360 (360 ns later, end of a conversion: droop included)
  h3_lsb_rms    third harmonic of d5 (bin 93 mod 64 = 29), LSB rms (1 LSB = 1.953 mV)
  nd_lsb_rms    everything but DC and the signal, LSB rms
  gain_pct      fitted amplitude against 0.891 V, percent (odd part of injection and tracking)
  cm_mv         mean common mode of d5's samples minus 0.5 V, mV (common part of injection)
  droop_tone_lsb largest |d360 - d5| over the 64 samples, LSB
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from paced_ladder import measure  # noqa: E402

N, CYC, AMP, LSB = 64, 31, 0.891, 2.0 / 1024

rows = np.loadtxt(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "sampler_out.txt"), skiprows=1)
d5, d360, cm5 = rows[:, 1], rows[:, 2], rows[:, 3]


def spectrum(x):
    """Power per one-sided bin (V^2, rms), bins 0..N/2."""
    X = np.fft.rfft(x) / N
    p = 2 * np.abs(X) ** 2
    p[0] /= 2
    p[-1] /= 2
    return p


def sndr(x):
    p = spectrum(x)
    sig = p[CYC]
    nd = p[1:].sum() - sig
    return 10 * np.log10(sig / nd), nd


_, nd5 = sndr(d5)
s5, _ = measure.sndr_db(d5, signal_bin=CYC)
s360, _ = measure.sndr_db(d360, signal_bin=CYC)
p = spectrum(d5)
h3bin = (3 * CYC) % N
h3bin = min(h3bin, N - h3bin)
amp = np.sqrt(2 * p[CYC])
print(f"sndr_db = {s5:.3f}")
print(f"sndr_end_db = {s360:.3f}")
print(f"h3_lsb_rms = {np.sqrt(p[h3bin]) / LSB:.4f}")
print(f"nd_lsb_rms = {np.sqrt(nd5) / LSB:.4f}")
print(f"gain_pct = {100 * (amp / AMP - 1):.4f}")
print(f"cm_mv = {1000 * (cm5.mean() - 0.5):.4f}")
print(f"droop_tone_lsb = {np.max(np.abs(d360 - d5)) / LSB:.4f}")
