"""Command bench dc12: the 12-bit converter on transistors at one corner, and its weights' references."""
import math
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import params as P  # noqa: E402
from paced_ladder import measure  # noqa: E402

# The paced-ladder architecture, section The 12-bit version (pl12); the design review record, T8 and T13.
# Runs in the run folder, each deck with the corner's header and the cells' netlists (the extracted
# pl12_cdac):
#   dc12.sp        the whole converter: reset, offset trim, weight calibration (NPAIRS = 1), six DC inputs;
#                  the controller's record pl12_cal.txt (every search's code, the factors read out)
#   taps12.sp      the strings' tap table at this corner (benches/pl12/rstring12.sp's sweep)
#   cdac12_weights.sp  the array alone: each weight as 256 C_k / C_x (the charge part of the reference)
#   kick12.sp      the comparator's trip point on the floating plates in each search's configuration
#                  (the kick part of the reference)
# and prints the six codes, inl12_lsb and the gain and offset error and full scale beside it, the
# calibration's cycles, trim and weights, and for each weight the grid check of T13: the measured s0
# against the s0 that s1 and the reference predict through the tap table.
INPUTS = [-0.90, -0.54, -0.18, 0.18, 0.54, 0.90]
NAMES = ["r", "b0", "b1", "b2", "b3"]


def transistors(run_dir, header, netlist):
    vals = P.run_deck("dc12", os.path.join(ROOT, "benches", "pl12", "dc12.sp"), run_dir, header, netlist)
    names = ["cycles", "trim_code", "drdy1", "drdy6"] + [f"vin{i}" for i in range(1, 7)] + [f"code{i}" for i in range(1, 7)]
    v = dict(zip(names, P.need(vals, names, "dc12")))
    vdd = float(os.environ["SIGNOFF_VDD"])
    if v["drdy1"] < vdd / 2 or v["drdy6"] < vdd / 2:
        raise P.BenchError("dc12: drdy was low where the first or last code was read")
    if [round(v[f"vin{i}"], 6) for i in range(1, 7)] != INPUTS:
        raise P.BenchError("dc12: the deck's inputs are not the six of the specification")
    return v


def cal_record(run_dir):
    """The controller's record: searches[(k, q)] = (b_k, s), factors[a] = value."""
    path = os.path.join(run_dir, "pl12_cal.txt")
    if not os.path.isfile(path):
        raise P.BenchError("dc12: the controller wrote no pl12_cal.txt")
    searches, factors = {}, {}
    with open(path) as fh:
        for ln in fh:
            f = ln.split()
            if not f:
                continue
            if f[0] == "search" and len(f) == 5:
                searches[(int(f[1]), int(f[2]))] = (int(f[3]), int(f[4]))
            elif f[0] == "factor" and len(f) == 3:
                factors[int(f[1])] = int(f[2])
            else:
                raise P.BenchError(f"dc12: unread line in pl12_cal.txt: {ln.strip()}")
    if sorted(factors) != list(range(6)):
        raise P.BenchError("dc12: pl12_cal.txt lacks the factors")
    for k in range(5):
        if (k, 0) not in searches or (k, 1) not in searches:
            raise P.BenchError(f"dc12: pl12_cal.txt lacks the searches of weight {NAMES[k]}")
    return searches, factors


def string_positions(run_dir, header, netlist):
    """The strings' differential position X(c) in steps at every code c, from the tap table of
    benches/pl12/rstring12.sp run here: X(c) = ((xn - xp)(c) - (xn - xp)(0)) / (2 VREF' / 1024), VREF' =
    vrefp - vrefn at the pins in that run (the reference that the array's drivers see as well)."""
    P.run_deck("taps12", os.path.join(ROOT, "benches", "pl12", "rstring12.sp"), run_dir, header, netlist,
               subst={r"^wrdata taps12\.txt vp vn$":
                      "let vrp = v(vrefp)\nlet vrn = v(vrefn)\nwrdata taps12.txt vp vn vrp vrn"})
    path = os.path.join(run_dir, "taps12.txt")
    rows = []
    with open(path) as fh:
        for ln in fh:
            f = ln.split()
            try:
                rows.append([float(x) for x in f])
            except ValueError:
                continue        # the names line
    if len(rows) != 1024 or any(len(r) != 5 for r in rows):
        raise P.BenchError(f"taps12: {path} holds {len(rows)} rows, not 1024 of code, xp, xn, vrefp, vrefn")
    if any(int(round(r[0])) != i for i, r in enumerate(rows)):
        raise P.BenchError("taps12: the table's codes are not 0..1023 in order")
    d0 = rows[0][2] - rows[0][1]
    return [((r[2] - r[1]) - d0) / (2.0 * (r[3] - r[4]) / 1024.0) for r in rows]


def config_word(k, bk):
    """b3 b2 b1 b0 r as a number (r the least significant) in a search of weight k with b_k = bk."""
    return (1 << k) if bk else (1 << k) - 1


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    try:
        if not header or not netlist:
            raise P.BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST missing: run this under signoff")
        t = transistors(run_dir, header, netlist)
        codes = [int(round(t[f"code{i}"])) for i in range(1, 7)]
        fit = measure.best_fit(INPUTS, codes, vref=vref, nbits=12)
        print(f"cycles = {t['cycles']:.0f}")
        print(f"trim_code = {t['trim_code']:.0f}")
        for i, c in enumerate(codes, 1):
            print(f"code{i} = {c}")
        print(f"inl12_lsb = {fit['inl_lsb']:.4f}")
        print(f"gain_error_pct = {fit['gain_error_pct']:.4f}")
        print(f"offset_error_lsb12 = {fit['offset_error_lsb']:.4f}")
        # full scale: the differential input at which the line reaches code 0 and 4096 (half the span)
        print(f"fullscale_v = {2048.0 / fit['slope']:.4f}")
        lsb_v = 1.0 / fit["slope"]          # V at the input (and the top plates) per LSB12

        searches, factors = cal_record(run_dir)
        w = [factors[a] / 32.0 for a in range(5)]
        for k in range(5):
            print(f"w_{NAMES[k]}_lsb12 = {w[k]:.4f}")
        print(f"trim_factor = {factors[5]}")

        # the reference, part 1: the array alone (charge run), 256 C_k / C_x in LSB12
        cw = P.run_deck("cdac12_weights", os.path.join(ROOT, "benches", "pl12", "cdac12_weights.sp"),
                        run_dir, header, netlist)
        wc = P.need(cw, ["wr_lsb12", "w0_lsb12", "w1_lsb12", "w2_lsb12", "w3_lsb12"], "cdac12_weights")
        # part 2: the kick in each search's configuration (trip point on the floating plates, V)
        cfgs = []
        for k in range(5):
            for q in (0, 1):
                bk, s = searches[(k, q)]
                cfgs.append((config_word(k, bk), s))
        kick = P.run_deck("kick12", os.path.join(ROOT, "benches", "pl12", "kick12.sp"), run_dir, header, netlist,
                          subst={r"^compose cwords values 16$": "compose cwords values " + " ".join(str(c) for c, _ in cfgs),
                                 r"^compose scodes values 256$": "compose scodes values " + " ".join(str(s) for _, s in cfgs)})
        nfail, = P.need(kick, ["nfail"], "kick12")
        if nfail > 0:
            raise P.BenchError(f"kick12: {int(nfail)} bisection transients stopped early")
        trips = P.need(kick, [f"trip{i}" for i in range(len(cfgs))], "kick12")
        # the strings' differential position at every code, in steps: X(c) = 1024 ((xn - xp)(c) -
        # (xn - xp)(0)) / (2 VREF'), VREF' the reference at the pins in the tap run
        xpos = string_positions(run_dir, header, netlist)

        worst = 0.0
        for k in range(5):
            (b0_, s_a), (b1_, s_b) = searches[(k, 0)], searches[(k, 1)]
            s1, s0 = (s_a, s_b) if b0_ == 1 else (s_b, s_a)
            va, vb = (trips[2 * k], trips[2 * k + 1]) if b0_ == 1 else (trips[2 * k + 1], trips[2 * k])
            below = sum(wc[:k])
            d_charge = wc[k] - below
            d_kick = -(vb - va) / lsb_v
            d_ref = d_charge + d_kick
            d_meas = (s0 - s1) / 4.0
            # the search truncates: s1's balance lies in [X(s1), X(s1 + 1)), taken at its middle
            bal = 0.5 * (xpos[s1] + xpos[min(s1 + 1, 1023)]) + 4.0 * d_ref
            s0_pred = max(c for c in range(1024) if xpos[c] <= bal) if bal >= xpos[0] else 0
            err = s0 - s0_pred
            worst = max(worst, abs(err))
            n = NAMES[k]
            print(f"s1_{n} = {s1}")
            print(f"s0_{n} = {s0}")
            print(f"s0_pred_{n} = {s0_pred}")
            print(f"grid_err_{n}_codes = {err}")
            print(f"dw_meas_{n}_lsb12 = {d_meas:.4f}")
            print(f"dw_charge_{n}_lsb12 = {d_charge:.4f}")
            print(f"dw_kick_{n}_lsb12 = {d_kick:.4f}")
        print(f"grid_err_max_codes = {worst:.0f}")
    except P.BenchError as e:
        print(f"dc12: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
