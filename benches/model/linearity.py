"""Command bench linearity (outside CI, make linearity): DNL and INL over every code on the model."""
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
        path = P.corner_params(run_dir)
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
