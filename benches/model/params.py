"""The real-number model's parameters at one corner, from block runs on transistors."""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "python"))
from paced_ladder import measure, runlog  # noqa: E402

K_BOLTZMANN = 1.380649e-23
T_CONV = 360e-9          # one conversion: the sampling instant to the last decision (c3 to c13)


class BenchError(RuntimeError):
    pass


def _spiceinit(run_dir):
    """The kit's start-up file with its paths resolved, and one thread a run."""
    pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    with open(os.path.join(pdk, "libs.tech", "ngspice", ".spiceinit")) as fh:
        text = fh.read().replace("$PDK_ROOT/$PDK", pdk).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write(text + "\nset num_threads=1\n")


def run_deck(name, body_path, run_dir, header, netlist, subst=None):
    """Runs one deck (title, the corner's header, the cells, the body) in run_dir; returns its figures."""
    with open(body_path) as fh:
        lines = fh.read().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    for pat, rep in (subst or {}).items():
        body, n = re.subn(pat, rep, body, flags=re.M)
        if n != 1:
            raise BenchError(f"{name}: the line {pat!r} to set was found {n} times")
    deck = os.path.join(run_dir, f"{name}.sp")
    with open(deck, "w") as fh:
        fh.write(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    if not os.path.isfile(os.path.join(run_dir, ".spiceinit")):
        _spiceinit(run_dir)
    log = os.path.join(run_dir, f"{name}.log")
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT, env=env)
    with open(log, errors="replace") as fh:
        text = fh.read()
    bad = [ln for ln in text.splitlines()
           if re.match(r"\s*(Error|.*simulation\(s\) aborted|.*Timestep too small)", ln, flags=re.I)]
    if r.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {r.returncode}): {'; '.join(bad[:3])} (see {log})")
    return runlog.figures(log)


def need(vals, names, deck):
    missing = [n for n in names if n not in vals]
    if missing:
        raise BenchError(f"{deck}: not printed: {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(vals[n])]
    if bad:
        raise BenchError(f"{deck}: not a number: {', '.join(bad)}")
    return [vals[n] for n in names]


# ---------------------------------------------------------------- the array's charge model
# A side's top plate keeps its charge from the sampling instant (bits s = 1000, string code 0):
#   F_p(topp) = F_p(vcm + vs/2) - VREF' sum_k cb_p[k] (b_k - s_k) + cx_p (x_P - tap_p(0))
#   F_n(topn) = F_n(vcm - vs/2) + VREF' sum_k cb_n[k] (b_k - s_k) + cx_n (x_N - tap_n(0))
# F: the plate's charge against its voltage with every bottom plate held, piecewise linear through the
# table qt at V_QT (rtl/pl_model.sv solves the same equations).
N_QT = 19
V_QT = [0.05 + 0.05 * i for i in range(N_QT)]
DV_QT = 0.05


def f_top(qt, v):
    """The top plate's charge at voltage v: the table's segment that holds v, the end ones beyond."""
    i = min(N_QT - 2, max(0, int(math.floor((v - V_QT[0]) / DV_QT))))
    return qt[i] + (qt[i + 1] - qt[i]) * (v - V_QT[i]) / DV_QT


def f_inv(qt, q):
    """The voltage at which the top plate holds charge q (qt rises with v)."""
    i = 0
    while i < N_QT - 2 and q >= qt[i + 1]:
        i += 1
    return V_QT[i] + DV_QT * (q - qt[i]) / (qt[i + 1] - qt[i])


def array_report(p, vref, fl, w_float, wx_float):
    """The charge model's Cp a side, as defined and as the cp bench takes it, and its agreement with
    the floating steps of the same deck."""
    va = p["vref_a"][0]
    rep = {}
    g = []
    for side in "pn":
        cb, cx, qt = p[f"cb_{side}"], p[f"cx_{side}"][0], p[f"qt_{side}"]
        c_arr = sum(cb) + cx
        c_05 = (f_top(qt, 0.55) - f_top(qt, 0.45)) / 0.1      # the plate's capacitance at 0.5 V
        rep[f"cp_{side}_ff"] = (c_05 - c_arr) * 1e15
        g.append(c_arr / c_05)
        # benches/cp.sp on the model: bits 2 and 1 move 6 units from the held plate at 0.5 V, then
        # floating; Cu = q / (6 VREF'), Ctot = q / |dv|, Cp = Ctot - 16 Cu, with VREF' at the pins as
        # the cp bench takes it (the model's plates have no common drift to take out)
        q = (cb[2] + cb[1]) * va
        top = f_inv(qt, f_top(qt, 0.5) + (-q if side == "p" else q))
        rep[f"cp_step_{side}_ff"] = (q / abs(top - 0.5) - 16 * q / (6 * va)) * 1e15
    rep["g_model"] = sum(g) / 2        # 16 Cu / (16 Cu + Cp) at 0.5 V, the sides' mean: the DAC's scale
    # the floating steps of benches/model/array.sp against the charge model from the same start
    lsb = 2 * vref / 1024
    gap = 0.0
    for k in range(4):
        sgn = -1 if k == 3 else 1          # bit 3 leaves the sampling state, bits 2..0 enter it
        tp = f_inv(p["qt_p"], f_top(p["qt_p"], fl[f"fl_p0_{k}"]) - sgn * va * p["cb_p"][k])
        tn = f_inv(p["qt_n"], f_top(p["qt_n"], fl[f"fl_n0_{k}"]) + sgn * va * p["cb_n"][k])
        d_model = (tp - tn) - (fl[f"fl_p0_{k}"] - fl[f"fl_n0_{k}"])
        d_float = (fl[f"fl_p1_{k}"] - fl[f"fl_n1_{k}"]) - (fl[f"fl_p0_{k}"] - fl[f"fl_n0_{k}"])
        rep[f"float_err{k}_lsb"] = (d_model - d_float) / lsb
        rep[f"w{k}_float"] = w_float[k]
        gap = max(gap, abs(d_model - d_float) / lsb)
    rep["wx_float"] = wx_float
    rep["float_gap_lsb"] = gap
    return rep


def block_params(run_dir):
    """All block runs at this corner; returns (params, report) where params maps key -> list."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not os.path.isfile(header) or not os.path.isfile(netlist):
        raise BenchError("SIGNOFF_HEADER or SIGNOFF_NETLIST missing: run this under signoff")
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    deck = lambda n: os.path.join(ROOT, "benches", "model", f"{n}.sp")  # noqa: E731
    p, rep = {}, {}

    a = run_deck("array", deck("array"), run_dir, header, netlist)
    vref_a, w0, w1, w2, w3, wx, cs_f, cu_f, cp_f, tau_s, cx_p, cx_n, verr = need(
        a, ["vref_a", "w0", "w1", "w2", "w3", "wx", "cs_f", "cu_f", "cp_f", "tau_s", "cx_p", "cx_n", "verr"],
        "array")
    cb_p = need(a, [f"cb_p_{k}" for k in range(4)], "array")
    cb_n = need(a, [f"cb_n_{k}" for k in range(4)], "array")
    qt_p = need(a, [f"qt_p_{i}" for i in range(N_QT)], "array")
    qt_n = need(a, [f"qt_n_{i}" for i in range(N_QT)], "array")
    if verr > 1e-4:
        raise BenchError(f"array: the held sweep's plates were {verr * 1e3:.3f} mV off its levels")
    if min(cb_p + cb_n + [cx_p, cx_n]) <= 0:
        raise BenchError("array: a held charge of the wrong sign (a bit or the string step)")
    if min(np.diff(qt_p)) <= 0 or min(np.diff(qt_n)) <= 0:
        raise BenchError("array: a top plate's charge does not rise with its voltage")
    p.update(vref_a=[vref_a], cb_p=cb_p, cb_n=cb_n, cx_p=[cx_p], cx_n=[cx_n], qt_p=qt_p, qt_n=qt_n,
             cs_f=[cs_f], temp_k=[temp_k], tau_s=[tau_s])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    fl_names = [f"fl_{side}{e}_{k}" for side in "pn" for e in "01" for k in range(4)]   # floating tops
    fl = dict(zip(fl_names, need(a, fl_names, "array")))
    rep.update(array_report(p, vref, fl, [w0, w1, w2, w3], wx))
    rep.update(cu_msb_float_ff=cu_f * 1e15, cp_msb_float_ff=cp_f * 1e15, cs_ff=cs_f * 1e15,
               tau_s_ns=tau_s * 1e9)

    s = run_deck("string", deck("string"), run_dir, header, netlist)
    p["tap_p"] = need(s, [f"tap_p_{c}" for c in range(64)], "string")
    p["tap_n"] = need(s, [f"tap_n_{c}" for c in range(64)], "string")

    c = run_deck("comp", deck("comp"), run_dir, header, netlist)
    nfail, vt16, kt0, kt1, kt2, kt3, kt4, kh, kd, kcm, tdec, tint = need(
        c, ["nfail", "vt16", "kt0", "kt1", "kt2", "kt3", "kt4", "kh", "kd", "kcm", "tdec", "tint"], "comp")
    if nfail != 0:
        raise BenchError(f"comp: {int(nfail)} bisection transients stopped early or a first strobe missed")
    p.update(vt16=[vt16], kt=[kt0, kt1, kt2, kt3, kt4], kh=[kh], kd=[kd], kcm=[kcm], tdec=[tdec])
    # the memory and common-mode runs' trip points, in mV
    after1, after0, cm40, cm60 = need(c, ["vt_after1", "vt_after0", "vt_cm40", "vt_cm60"], "comp")
    rep.update(vt16_mv=vt16 * 1e3, vt_after1_mv=after1 * 1e3, vt_after0_mv=after0 * 1e3,
               vt_cm40_mv=cm40 * 1e3, vt_cm60_mv=cm60 * 1e3)

    # the trip point on the array's floating plates at words 32, 512, 992 (u = -15/16, 0, +15/16):
    # v_trip - vt16 = kw0 + kw u by least squares (the u are symmetric about 0)
    k = run_deck("kick", deck("kick"), run_dir, header, netlist)
    nfail_k, vk32, vk512, vk992 = need(k, ["nfail", "vk32", "vk512", "vk992"], "kick")
    if nfail_k != 0:
        raise BenchError(f"kick: {int(nfail_k)} bisection transients stopped early")
    u_end = 15.0 / 16.0
    kw0 = (vk32 + vk512 + vk992) / 3.0 - vt16
    kw = (vk992 - vk32) / (2.0 * u_end)
    p.update(kw0=[kw0], kw=[kw])
    rep.update(vk32_mv=vk32 * 1e3, vk512_mv=vk512 * 1e3, vk992_mv=vk992 * 1e3,
               kick_lin_err_mv=(vk512 - vt16 - kw0) * 1e3)

    n = run_deck("noise", deck("noise"), run_dir, header, netlist)
    (dens,) = need(n, ["sn_density"], "noise")
    if tint <= 0:
        raise BenchError(f"comp: integration time {tint} s")
    sn = dens * math.sqrt(1.0 / (2.0 * tint))
    p["sn"] = [sn]
    rep.update(sn_density_nv=dens * 1e9, tint_ns=tint * 1e9, comp_noise_mv=sn * 1e3)

    sm = run_deck("sampler", deck("sampler"), run_dir, header, netlist,
                  subst={r"^\.param cs = .*$": f".param cs = {cs_f:.6e}"})
    ks = range(1, 21)
    # the sampling instants as the deck's sources place them (its printed ts has five digits, 10 to
    # 100 ps, which at the tone's slope would be tens of uV of error); the printed ones must agree
    ts = 10e-9 + 4 / 28e6 + np.arange(1, 21) * 500e-9 + 3 / 28e6 + 0.05e-9
    ts_read = np.array(need(sm, [f"ts_{k}" for k in ks], "sampler"))    # where the deck measured vdsrc
    if np.max(np.abs(ts_read - ts)) > 0.1e-9:
        raise BenchError("sampler: the deck's sampling instants are not the planned ones")
    v5 = np.array(need(sm, [f"vs5_{k}" for k in ks], "sampler"))
    v360 = np.array(need(sm, [f"vs360_{k}" for k in ks], "sampler"))
    vsrc = np.array(need(sm, [f"vdsrc_{k}" for k in ks], "sampler"))
    # DC frames 1..4: injection's gain term and the droop over a conversion, against the held value
    dc_in = np.array([-0.90, 0.90, -0.45, 0.45])
    if np.max(np.abs(vsrc[:4] - dc_in)) > 1e-6:
        raise BenchError("sampler: the DC frames' source is not at the planned levels")
    a1, c_dc = np.polyfit(dc_in, v5[:4], 1)
    a1 -= 1.0
    droop = np.polyfit(v5[:4], v360[:4] - v5[:4], 1)[0]
    # tone frames 5..20: vd and dvd/dt of the source at each sampling instant, exact for the sine
    amp, fin = 0.891, 7.0 / 16.0 * 2e6
    t = ts[4:]
    vd = amp * np.sin(2 * np.pi * fin * t)
    dvdt = amp * 2 * np.pi * fin * np.cos(2 * np.pi * fin * t)
    if np.max(np.abs(vsrc[4:] - amp * np.sin(2 * np.pi * fin * ts_read[4:]))) > 1e-5:
        raise BenchError("sampler: the tone at the sampling instants is not the planned sine")
    fit = measure.fit_tracking(vd, dvdt, v5[4:])
    p.update(a1=[a1], tau0=[fit["tau0"]], tau2=[fit["tau2"]], droop=[droop])
    # finding L5: the model's sampler (a1 from DC, tau0 and tau2 from the tone) against the sampled
    # tone itself, SNDR of the 16 samples (DC and the signal bin excluded)
    vm = (1 + a1) * vd - (fit["tau0"] + fit["tau2"] * vd ** 2) * dvdt
    s_tr, _ = measure.sndr_db(v5[4:], signal_bin=7)
    s_md, _ = measure.sndr_db(vm, signal_bin=7)
    rep.update(a1=a1, a1_tone=fit["a1"], tau0_ns=fit["tau0"] * 1e9, tau2_ns=fit["tau2"] * 1e9,
               fit_rms_uv=fit["rms"] * 1e6, droop=droop, sampler_sndr_tr_db=s_tr,
               sampler_sndr_model_db=s_md, sampler_gap_db=abs(s_tr - s_md))
    return p, rep


ORDER = ["vref_a", "cb_p", "cb_n", "cx_p", "cx_n", "qt_p", "qt_n", "cs_f", "temp_k", "a1", "tau0", "tau2",
         "droop", "tap_p", "tap_n", "tau_s", "vt16", "kt", "kh", "kd", "kcm", "kw0", "kw", "sn", "tdec"]

# a comment for each line of the file: what the entry is, in its unit
COMMENT = {
    "vref_a": "V: the array's reference at its pins, VREFP - VREFN, static",
    "cb_p": "F: bit {i}'s held charge per volt of VREF', P side (top held at 0.5 V)",
    "cb_n": "F: bit {i}'s held charge per volt of VREF', N side (top held at 0.5 V)",
    "cx_p": "F: the string step's held charge per volt of x_P",
    "cx_n": "F: the string step's held charge per volt of x_N",
    "qt_p": "C: topp's charge at {v:.2f} V against 0.5 V (held sweep, conversion state)",
    "qt_n": "C: topn's charge at {v:.2f} V against 0.5 V (held sweep, conversion state)",
    "cs_f": "F: a side's capacitance from the floating MSB step (the sampler's load, kT/C)",
    "temp_k": "K: for the sampled kT/C noise; 0 turns it off",
    "a1": "the sampler's gain error (charge injection)",
    "tau0": "s: the sampler's tracking delay",
    "tau2": "s/V^2: the tracking delay's change with vd^2",
    "droop": "the held difference's drift over 360 ns, relative",
    "tap_p": "V: P string output at code {i}",
    "tap_n": "V: N string output at code {i}",
    "tau_s": "s: the strings' time constant, the slower side",
    "vt16": "V: the comparator's trip point at trim code 16, the latch at 0, common mode 0.5 V",
    "kt": "V: trip point shift when trim bit {i} differs from code 16's",
    "kh": "V: trip point shift of the half step",
    "kd": "V: trip point shift after a decision of 1 against after a 0 (strobe sequence)",
    "kcm": "V/V: trip point change per volt of the inputs' common mode (0.40 to 0.60 V)",
    "kw0": "V: trip point shift on the array's floating plates, at word 512 (the kick's return)",
    "kw": "V: its change from word 512 to 1024, linear in the word (words 32, 512, 992)",
    "sn": "V rms: the comparator's input noise; 0 turns it off",
    "tdec": "s: strobe's rise to the decision",
}


def write_par(params, path, title):
    with open(path, "w") as fh:
        fh.write(f"# {title}\n# key index value (SI units); written by benches/model/params.py\n")
        for key in ORDER:
            for i, v in enumerate(params[key]):
                note = COMMENT[key].format(i=i, v=V_QT[i] if i < N_QT else 0.0)
                fh.write(f"{key} {i} {v:.9e}    # {note}\n")


def quiet_par(path):
    """A copy of the parameter file at `path` with the sampler's and the comparator's noise off
    (temp_k = 0, sn = 0); returns the copy's path."""
    out = os.path.splitext(path)[0] + "_quiet.par"
    with open(path) as fh, open(out, "w") as fo:
        for line in fh:
            f = line.split()
            if f[:2] in (["temp_k", "0"], ["sn", "0"]):
                line = f"{f[0]} 0 0.0    # noise off (the transistor deck has none)\n"
            fo.write(line)
    return out


def corner_params(run_dir):
    """The block runs of this corner: writes params.par in run_dir, prints the block figures, returns
    the file's path."""
    params, rep = block_params(run_dir)
    path = os.path.join(run_dir, "params.par")
    write_par(params, path, f"model parameters, corner {os.environ.get('SIGNOFF_CORNER')}")
    for k, v in rep.items():
        print(f"{k} = {v:.6g}")
    return path


def main():
    try:
        corner_params(os.path.abspath(os.environ.get("SIGNOFF_DIR", ".")))
    except BenchError as e:
        print(f"params: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
