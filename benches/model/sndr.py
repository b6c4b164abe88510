"""Command bench sndr: the -1 dBFS near-Nyquist tone through the real-number model at one corner.

Block runs at this corner give the model's parameters (benches/model/params.py); pl_ctrl with pl_model
then converts N = 4096 samples of a coherent tone, 0.891 V differential peak, a prime number of cycles
near N/2, at 2 MS/s; SNDR from the FFT over the whole band, DC and the signal bin excluded
(the specification, section 3, SNDR). Gaussian draws (kT/C, comparator noise) with a fixed seed.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params as P  # noqa: E402
import runmodel  # noqa: E402
from paced_ladder import measure  # noqa: E402

N = 4096
AMP = 0.891
SEED = 1


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    cycles = measure.prime_near(N / 2)
    try:
        par, rep = P.block_params(run_dir)
        path = os.path.join(run_dir, "params.par")
        P.write_par(par, path, f"model parameters, corner {os.environ.get('SIGNOFF_CORNER')}")
        codes, _, _, head = runmodel.run(run_dir, path, os.path.join(run_dir, "tone_codes.txt"),
                                         [f"+tone_amp={AMP}", f"+tone_cycles={cycles}", f"+n={N}"], seed=SEED)
    except P.BenchError as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    if len(codes) != N:
        print(f"sndr: {len(codes)} codes, expected {N}", file=sys.stderr)
        return 1
    s, b = measure.sndr_db(codes, signal_bin=cycles)
    for k, v in rep.items():
        print(f"{k} = {v:.6g}")
    print(f"cal_cycles = {head['cal_cycles']}")
    print(f"trim_code = {head['trim']}")
    print(f"tone_cycles = {cycles}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"sndr_db = {s:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
