"""Command bench dc: six DC inputs on transistors and on the real-number model at one corner."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import params as P  # noqa: E402
import runmodel  # noqa: E402
from paced_ladder import measure  # noqa: E402

INPUTS = [-0.90, -0.54, -0.18, 0.18, 0.54, 0.90]
FCLK_NOMINAL = 28e6


def transistors(run_dir, fclk):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise P.BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST missing: run this under signoff")
    vals = P.run_deck("dc", os.path.join(P.ROOT, "benches", "dc.sp"), run_dir, header, netlist,
                      subst={r"^\.param fclk = 28e6$": f".param fclk = {fclk:.6g}"})
    names = ["cycles", "trim_code", "drdy1", "drdy6"] + [f"vin{i}" for i in range(1, 7)] + [f"code{i}" for i in range(1, 7)]
    v = dict(zip(names, P.need(vals, names, "dc")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if v["drdy1"] < vdd / 2 or v["drdy6"] < vdd / 2:
        raise P.BenchError("dc: drdy was low where the first or last code was read")
    if [round(v[f"vin{i}"], 6) for i in range(1, 7)] != INPUTS:
        raise P.BenchError("dc: the deck's inputs are not the six of the specification")
    return v


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    fclk = float(os.environ.get("SIGNOFF_FCLK", FCLK_NOMINAL))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        t = transistors(run_dir, fclk)
        codes_t = [int(round(t[f"code{i}"])) for i in range(1, 7)]
        fit = measure.best_fit(INPUTS, codes_t, vref=vref)
        print(f"cycles = {t['cycles']:.0f}")
        print(f"trim_code = {t['trim_code']:.0f}")
        for i, c in enumerate(codes_t, 1):
            print(f"code{i} = {c}")
        print(f"inl_lsb = {fit['inl_lsb']:.4f}")
        print(f"gain_error_pct = {fit['gain_error_pct']:.4f}")
        print(f"offset_error_lsb = {fit['offset_error_lsb']:.4f}")
        if abs(fclk - FCLK_NOMINAL) > 1.0:
            print(f"dc: fclk = {fclk:.4g} Hz: the transistor deck alone (no model run)")
            return 0
        # the model with its noise off (kT/C and the comparator's): the transistor deck has none, so a
        # code apart is the model's error, not a draw; sndr.py and linearity.py keep the noise on
        path = P.quiet_par(P.corner_params(run_dir))
        inp = os.path.join(run_dir, "dc_inputs.txt")
        with open(inp, "w") as fh:
            fh.write("".join(f"{v}\n" for v in INPUTS))
        codes_m, _, _, head = runmodel.run(run_dir, path, os.path.join(run_dir, "model_codes.txt"), [f"+dc={inp}"])
    except P.BenchError as e:
        print(f"dc: {e}", file=sys.stderr)
        return 1
    if len(codes_m) != len(INPUTS):
        print(f"dc: the model gave {len(codes_m)} codes for {len(INPUTS)} inputs", file=sys.stderr)
        return 1
    fit_m = measure.best_fit(INPUTS, codes_m, vref=vref)
    for i, c in enumerate(codes_m, 1):
        print(f"model_code{i} = {c}")
    print(f"model_cal_cycles = {head['cal_cycles']}")
    print(f"model_trim_code = {head['trim']}")
    print(f"model_gain_error_pct = {fit_m['gain_error_pct']:.4f}")
    print(f"model_offset_error_lsb = {fit_m['offset_error_lsb']:.4f}")
    print(f"gap_lsb = {max(abs(a - b) for a, b in zip(codes_m, codes_t))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
