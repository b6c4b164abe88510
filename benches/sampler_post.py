"""Figures of the pl_sampler tone bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from paced_ladder import measure  # noqa: E402

N, CYC, AMP, LSB = 64, 31, 0.891, 2.0 / 1024

# sampler_out.txt: index, d5 (held value 5 ns after the sampling edge), d360 (360 ns later, the end of a
# conversion), cm5 (common mode at 5 ns); 64 coherent samples, 31 cycles, 0.891 V differential peak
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
print(f"sndr_db = {s5:.3f}")  # SNDR of d5: FFT, DC and the signal bin excluded
print(f"sndr_end_db = {s360:.3f}")  # the same for d360, droop included
print(f"h3_lsb_rms = {np.sqrt(p[h3bin]) / LSB:.4f}")  # third harmonic of d5 (bin 93 mod 64 = 29), LSB rms
print(f"nd_lsb_rms = {np.sqrt(nd5) / LSB:.4f}")  # all but DC and the signal, LSB rms
print(f"gain_pct = {100 * (amp / AMP - 1):.4f}")  # fitted amplitude against 0.891 V: odd injection and tracking
print(f"cm_mv = {1000 * (cm5.mean() - 0.5):.4f}")  # mean common mode minus 0.5 V: common injection
print(f"droop_tone_lsb = {np.max(np.abs(d360 - d5)) / LSB:.4f}")  # largest |d360 - d5|
