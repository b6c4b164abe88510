"""Command bench sndr: the -1 dBFS near-Nyquist tone through the real-number model at one corner."""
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
        path = P.corner_params(run_dir)
        codes, _, _, head = runmodel.run(run_dir, path, os.path.join(run_dir, "tone_codes.txt"),
                                         [f"+tone_amp={AMP}", f"+tone_cycles={cycles}", f"+n={N}"], seed=SEED)
    except P.BenchError as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    if len(codes) != N:
        print(f"sndr: {len(codes)} codes, expected {N}", file=sys.stderr)
        return 1
    s, b = measure.sndr_db(codes, signal_bin=cycles)
    print(f"cal_cycles = {head['cal_cycles']}")
    print(f"trim_code = {head['trim']}")
    print(f"tone_cycles = {cycles}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"sndr_db = {s:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
