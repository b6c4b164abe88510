"""Command bench linearity (outside CI, make linearity): DNL and INL over every code on the model.

A full linearity record is far too long for transistors, so this runs the corner's block decks
(benches/model/params.py) and then the real-number model with them: a coherent sine of 0.98 V
differential peak, past the full scale at both ends, N = 65536 samples and a prime number of cycles,
measured by the sine-histogram method (python/paced_ladder/measure.py: transitions_sine, linearity);
and the -1 dBFS near-Nyquist tone of the sndr bench (4096 samples) for the spectrum. It writes
dnl.csv (code, dnl, inl), transfer.csv (vin, code: the sine record's first 4096 samples) and
fft_codes.txt (the tone, one code a line) in its run folder and prints the extremes. Kinds of noise and their seeds as in sndr.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params as P  # noqa: E402
import runmodel  # noqa: E402
from paced_ladder import measure  # noqa: E402

N_HIST, AMP_HIST = 65536, 0.98
N_TONE, AMP_TONE = 4096, 0.891


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    try:
        par, rep = P.block_params(run_dir)
        path = os.path.join(run_dir, "params.par")
        P.write_par(par, path, f"model parameters, corner {os.environ.get('SIGNOFF_CORNER')}")
        m_hist = measure.prime_near(N_HIST / 2 - 1)
        codes, vd, _, _ = runmodel.run(run_dir, path, os.path.join(run_dir, "hist_codes.txt"),
                                       [f"+tone_amp={AMP_HIST}", f"+tone_cycles={m_hist}", f"+n={N_HIST}"])
        m_tone = measure.prime_near(N_TONE / 2)
        tone, _, _, _ = runmodel.run(run_dir, path, os.path.join(run_dir, "tone_codes.txt"),
                                     [f"+tone_amp={AMP_TONE}", f"+tone_cycles={m_tone}", f"+n={N_TONE}"])
    except P.BenchError as e:
        print(f"linearity: {e}", file=sys.stderr)
        return 1
    codes = np.array(codes)
    if len(codes) != N_HIST or codes.min() != 0 or codes.max() != 1023:
        print("linearity: the sine record does not reach both ends of the code range", file=sys.stderr)
        return 1
    t = measure.transitions_sine(codes)
    lin = measure.linearity(t)
    with open(os.path.join(run_dir, "dnl.csv"), "w") as fh:
        fh.write("code,dnl,inl\n")
        for k in range(1, 1023):
            fh.write(f"{k},{lin['dnl'][k]:.5f},{lin['inl'][k]:.5f}\n")
    with open(os.path.join(run_dir, "transfer.csv"), "w") as fh:
        fh.write("vin,code\n")
        for v, c in zip(vd[:4096], codes[:4096]):
            fh.write(f"{v:.6f},{c}\n")
    with open(os.path.join(run_dir, "fft_codes.txt"), "w") as fh:
        fh.write("".join(f"{c}\n" for c in tone))
    s, _ = measure.sndr_db(tone, signal_bin=m_tone)
    for k, v in rep.items():
        print(f"{k} = {v:.6g}")
    print(f"dnl_min_lsb = {lin['dnl_min']:.4f}")
    print(f"dnl_max_lsb = {lin['dnl_max']:.4f}")
    print(f"dnl_min_code = {lin['dnl_min_code']}")
    print(f"dnl_max_code = {lin['dnl_max_code']}")
    print(f"inl_min_lsb = {lin['inl_min']:.4f}")
    print(f"inl_max_lsb = {lin['inl_max']:.4f}")
    print(f"missing_codes = {len(lin['missing'])}")
    print(f"sndr_db = {s:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
