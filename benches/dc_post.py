"""Post script of the dc bench: the best-fit line through the six codes."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from paced_ladder import measure, runlog  # noqa: E402


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vals = runlog.figures(os.path.join(run_dir, "run.log"))
    names = [f"vin{i}" for i in range(1, 7)] + [f"code{i}" for i in range(1, 7)] + ["drdy1", "drdy6", "vdd"]
    missing = [n for n in names if n not in vals and n != "vdd"]
    if missing:
        print(f"dc_post: missing from run.log: {', '.join(missing)}", file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    if vals["drdy1"] < vdd / 2 or vals["drdy6"] < vdd / 2:
        print("dc_post: drdy was low where the first or last code was read", file=sys.stderr)
        return 1
    vin = [vals[f"vin{i}"] for i in range(1, 7)]
    codes = [vals[f"code{i}"] for i in range(1, 7)]
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    fit = measure.best_fit(vin, codes, vref=vref)
    print(f"inl_lsb = {fit['inl_lsb']:.4f}")
    print(f"gain_error_pct = {fit['gain_error_pct']:.4f}")
    print(f"offset_error_lsb = {fit['offset_error_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
