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
    vref_a, w0, w1, w2, w3, wx, cs_f, cu_f, cp_f, tau_s = need(
        a, ["vref_a", "w0", "w1", "w2", "w3", "wx", "cs_f", "cu_f", "cp_f", "tau_s"], "array")
    p.update(vref_a=[vref_a], w=[w0, w1, w2, w3], wx=[wx], cs_f=[cs_f], temp_k=[temp_k], tau_s=[tau_s])
    rep.update(cu_ff=cu_f * 1e15, cp_ff=cp_f * 1e15, cs_ff=cs_f * 1e15,
               tau_s_ns=tau_s * 1e9)

    s = run_deck("string", deck("string"), run_dir, header, netlist)
    p["tap_p"] = need(s, [f"tap_p_{c}" for c in range(64)], "string")
    p["tap_n"] = need(s, [f"tap_n_{c}" for c in range(64)], "string")

    c = run_deck("comp", deck("comp"), run_dir, header, netlist)
    nfail, vt16, kt0, kt1, kt2, kt3, kt4, kh, tdec, tint = need(
        c, ["nfail", "vt16", "kt0", "kt1", "kt2", "kt3", "kt4", "kh", "tdec", "tint"], "comp")
    if nfail != 0:
        raise BenchError(f"comp: {int(nfail)} bisection transients stopped early")
    p.update(vt16=[vt16], kt=[kt0, kt1, kt2, kt3, kt4], kh=[kh], tdec=[tdec])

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
    rep["g_model"] = (w0 + w1 + w2 + w3 + wx)    # 16 Cu / (16 Cu + Cp): the DAC's scale
    return p, rep


ORDER = ["vref_a", "w", "wx", "cs_f", "temp_k", "a1", "tau0", "tau2", "droop", "tap_p", "tap_n", "tau_s",
         "vt16", "kt", "kh", "sn", "tdec"]


def write_par(params, path, title):
    with open(path, "w") as fh:
        fh.write(f"# {title}\n# key index value (SI units); written by benches/model/params.py\n")
        for key in ORDER:
            for i, v in enumerate(params[key]):
                fh.write(f"{key} {i} {v:.9e}\n")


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
