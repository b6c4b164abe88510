"""Runs the converter as a model (pl_ctrl with pl_model, benches/model/tb_conv.sv) in Icarus."""
import os
import subprocess

from params import ROOT, BenchError

SOURCES = ["rtl/pl_strdec.sv", "rtl/pl_offcal.sv", "rtl/pl_ctrl.sv", "rtl/pl_model.sv", "benches/model/tb_conv.sv"]


def build(run_dir):
    vvp = os.path.join(run_dir, "tb_conv.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "tb_conv", "-o", vvp] + [os.path.join(ROOT, s) for s in SOURCES],
                       capture_output=True, text=True)
    if r.returncode != 0 or not os.path.isfile(vvp):
        raise BenchError(f"iverilog failed: {r.stderr.strip()[-500:]}")
    return vvp


def run(run_dir, par, out, args, seed=1):
    """Runs tb_conv with the parameter file `par`; returns (codes, vd, dvdt, header dict)."""
    vvp = build(run_dir)
    log = out + ".log"
    cmd = ["vvp", "-n", vvp, f"+par={par}", f"+out={out}", f"+seed={seed}"] + list(args)
    with open(log, "w") as fh:
        r = subprocess.run(cmd, cwd=run_dir, stdout=fh, stderr=subprocess.STDOUT)
    if r.returncode != 0 or not os.path.isfile(out):
        with open(log, errors="replace") as fh:
            tail = fh.read()[-400:]
        raise BenchError(f"the model run failed (exit {r.returncode}): {tail}")
    head, codes, vd, dv = {}, [], [], []
    with open(out) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            if f[0] == "#":
                if len(f) == 3 and f[1] in ("cal_cycles", "trim"):
                    head[f[1]] = int(f[2])
                continue
            if len(f) != 3:
                raise BenchError(f"the model's output has a garbled line: {line.strip()!r}")
            codes.append(int(f[0]))
            vd.append(float(f[1]))
            dv.append(float(f[2]))
    if "cal_cycles" not in head or "trim" not in head:
        raise BenchError("the model's output has no cal_cycles or trim line")
    return codes, vd, dv, head
