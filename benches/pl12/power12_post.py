"""Post script of power12: the 12-bit controller's current from its synthesised netlist's own activity, and the total."""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from paced_ladder import runlog  # noqa: E402
import power_post  # noqa: E402  (the 10-bit power bench's post script: its netlist reader and cell list)

# What this script does (the specification's section 3, Current; the paced-ladder architecture, section
# The 12-bit version (pl12), controller budget 80 uA):
#  1. pl12_ctrl (NPAIRS = 8) through the stock ORFS flow's synthesis step alone (flow/pl12_synth.sh,
#     flow/pl12_synth.mk): Yosys with the kit's sg13g2_stdcell, flattened. No clock tree, no wires: the
#     routed flow of pl12_ctrl is a later configuration.
#  2. The deck's record (pl12_io.txt, benches/cosim/pl12_load_wrap.sv) replayed on that netlist with the
#     kit's cell models in Icarus (benches/cosim/pl12_gate.sv); every output compared with the RTL's in
#     every interval between two records, and dout at every drdy; a difference fails.
#  3. OpenSTA's report_power on the netlist at the kit's typical Liberty corner (1.2 V, 25 C), with the
#     replay's VCD over the deck's eight frames; the share of annotated pins printed.

NUM = runlog.NUM
VDD_LIB = 1.2    # the Liberty's supply
FCLK = 28e6      # the bench clock
FRAME = 19       # cycles a frame
NFRAMES = 8      # frames of the tone that the deck averages and the dump holds
NFACTORS = 6     # W_r, W_0 .. W_3, trim
LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
REPLAY_FIGURES = ["record_lines", "first_check_ps", "gate_checks", "gate_mismatches", "gate_codes",
                  "gate_code_fails", "gate_frames", "rtl_on_ps", "rtl_off_ps", "gate_on_ps", "gate_off_ps"]


def fail(msg):
    print(f"power12_post: {msg}", file=sys.stderr)
    sys.exit(1)


def factors_written(run_dir):
    """The factors that the wrapper wrote, as it read them back through cdout, against the include file."""
    svh = open(os.path.join(ROOT, "benches/pl12/factors_tt.svh")).read()
    want = {int(a): int(v) for a, v in re.findall(r"^localparam\s+logic\s*\[17:0\]\s+FACTOR_(\d)\s*=\s*18'd(\d+)\s*;",
                                                   svh, flags=re.M)}
    if sorted(want) != list(range(NFACTORS)):
        fail("benches/pl12/factors_tt.svh does not give FACTOR_0 .. FACTOR_5")
    path = os.path.join(run_dir, "pl12_load.txt")
    if not os.path.isfile(path):
        fail("pl12_load.txt missing: the wrapper wrote no factors")
    got = {}
    for ln in open(path):
        m = re.fullmatch(r"factor (\d) (\d+)", ln.strip())
        if not m:
            fail(f"unreadable line in pl12_load.txt: {ln.strip()!r}")
        got[int(m.group(1))] = int(m.group(2))
    if got != want:
        fail(f"the factors read back {got} differ from benches/pl12/factors_tt.svh {want}")
    return want


def tone_fit(vals):
    """The eight codes against the tone at their sampling instants (c3's rising edge of each frame): a
    least-squares fit of a + g sin + h cos (offset, gain and the track's phase lag); returns the fitted
    amplitude and the largest residual in LSB12. It shows that the converter converted while its current
    was measured; no row judges it."""
    import numpy as np
    need = [f"code{k}" for k in range(NFRAMES)] + ["tf0v", "tclkv", "finv"]
    if any(k not in vals for k in need):
        fail(f"the deck printed no {', '.join(k for k in need if k not in vals)}")
    t = np.array([vals["tf0v"] + (FRAME * k + 3) * vals["tclkv"] for k in range(NFRAMES)])
    w = 2 * np.pi * vals["finv"]
    a = np.column_stack([np.ones(NFRAMES), np.sin(w * t), np.cos(w * t)])
    c = np.array([vals[f"code{k}"] for k in range(NFRAMES)])
    x, *_ = np.linalg.lstsq(a, c, rcond=None)
    return float(np.hypot(x[1], x[2])), float(np.max(np.abs(c - a @ x)))


def synthesise(run_dir):
    """pl12_ctrl's netlist from the flow's synthesis step, in a folder of this run."""
    out = os.path.join(run_dir, "synth")
    with open(os.path.join(run_dir, "synth_run.log"), "w") as fh:
        r = subprocess.run(["bash", "flow/pl12_synth.sh", out], cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        fail(f"flow/pl12_synth.sh failed (see {os.path.join(run_dir, 'synth_run.log')})")
    netlist = os.path.join(out, "results", "ihp-sg13g2", "pl12_ctrl", "base", "1_2_yosys.v")
    if not os.path.isfile(netlist) or os.path.getsize(netlist) == 0:
        fail(f"the synthesis left no {netlist}")
    return netlist


def plain_netlist(netlist, out):
    """The Yosys netlist without its attributes ((* ... *)), which OpenSTA and the 10-bit reader do not need."""
    text = re.sub(r"\(\*.*?\*\)", "", open(netlist).read(), flags=re.S)
    if text.count("module ") != 1 or not re.search(r"^module\s+pl12_ctrl\s*\(", text, flags=re.M):
        fail(f"{netlist} is not the one module pl12_ctrl")
    with open(out, "w") as fh:
        fh.write(text)


def gate_netlist12(netlist, cells, out):
    """power_post.gate_netlist (registers' outputs through 1 fs, cells without model and connection left
    out) on pl12_ctrl: that function reads the module pl_ctrl, so it gets a copy under that name and its
    result takes the name pl12_ctrl back."""
    tmp = out + ".as_pl_ctrl.v"
    text = open(netlist).read()
    with open(tmp, "w") as fh:
        fh.write(re.sub(r"^module\s+pl12_ctrl\s*\(", "module pl_ctrl(", text, count=1, flags=re.M))
    res = power_post.gate_netlist(tmp, cells, out)
    text = open(out).read()
    text, n = re.subn(r"^module\s+pl_ctrl\s*\(", "module pl12_ctrl(", text, count=1, flags=re.M)
    if n != 1:
        fail("the replay's copy of the netlist lost its module")
    text = text.replace("// the routed controller for the power bench's replay",
                        "// the synthesised 12-bit controller for power12's replay", 1)
    with open(out, "w") as fh:
        fh.write(text)
    os.remove(tmp)
    return res


def replay(run_dir, netlist, io_rec, vcd):
    """Compile pl12_gate.sv with the netlist's copy and the kit's models, run it; its figures."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    cells = power_post.kit_cells(os.path.join(models, "sg13g2_stdcell.v"))
    gate_dir = os.path.join(run_dir, "gate")
    os.makedirs(gate_dir, exist_ok=True)
    copy = os.path.join(gate_dir, "pl12_ctrl_gate.v")
    n_inst, n_regs, dropped = gate_netlist12(netlist, cells, copy)
    vvp = os.path.join(gate_dir, "pl12_gate.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "pl12_gate", "-o", vvp,
                        os.path.join(ROOT, "benches/cosim/pl12_gate.sv"), copy,
                        os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")],
                       capture_output=True, text=True)
    with open(os.path.join(gate_dir, "iverilog.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    other = [ln for ln in (r.stdout + r.stderr).splitlines()
             if ln.strip() and not power_post.ICARUS_KNOWN.match(ln)]
    if r.returncode != 0 or other or not os.path.isfile(vvp):
        fail(f"iverilog failed or said more than the models' known lines (see {gate_dir}/iverilog.log): "
             f"{other[:3]}")
    r = subprocess.run(["vvp", "-n", vvp, f"+io={io_rec}", f"+vcd={vcd}"], cwd=run_dir,
                       capture_output=True, text=True)
    with open(os.path.join(gate_dir, "replay.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    # every line of the replay is one of its figures, its end, a mismatch (counted in its figures) or
    # one of vvp's own two notes; anything else fails
    figs, unread = {}, []
    lines = (r.stdout + r.stderr).splitlines()
    for ln in lines:
        fm = re.fullmatch(r"(\w+) = (-?\d+)", ln.strip())
        if fm:
            figs[fm.group(1)] = int(fm.group(2))
        elif not (ln == "pl12_gate: done" or ln.startswith("pl12_gate: mismatch before ")
                  or re.fullmatch(r"VCD info: dumpfile \S+ opened for output\.", ln)
                  or re.fullmatch(r"\S+pl12_gate\.sv:\d+: \$finish called at \d+ \(1fs\)", ln)):
            unread.append(ln)
    if r.returncode != 0 or unread or "pl12_gate: done" not in lines[-2:] or any(k not in figs for k in REPLAY_FIGURES):
        fail(f"the gate-level replay did not finish or said what this script does not read (see "
             f"{gate_dir}/replay.log): {unread[:3]}")
    return figs, n_inst, n_regs, dropped


def wire_load(lib, cell_area):
    """The wire-load model that the Liberty's own selection (default_wire_load_selection, by the design's
    cell area) gives a netlist of cell_area um2; OpenSTA applies none unless told, and a netlist without
    wires would leave the wires' share of the current out."""
    text = open(lib).read()
    sel = re.search(r'default_wire_load_selection\s*:\s*"?(\w+)"?\s*;', text)
    if not sel:
        fail(f"{lib} names no default wire-load selection")
    body = re.search(r'wire_load_selection\s*\(\s*"?' + sel.group(1) + r'"?\s*\)\s*\{(.*?)\}', text, flags=re.S)
    if not body:
        fail(f"{lib} has no wire-load selection {sel.group(1)}")
    for lo, hi, name in re.findall(r"wire_load_from_area\s*\(\s*" + NUM + r"\s*,\s*" + NUM + r"\s*,\s*\"?(\w+)\"?\s*\)",
                                   body.group(1)):
        if float(lo) <= cell_area < float(hi):
            return sel.group(1), name
    fail(f"no wire-load model of {sel.group(1)} covers {cell_area} um2")


def cell_area(run_dir):
    """The synthesised netlist's cell area in um2, from the flow's synthesis report."""
    stat = os.path.join(run_dir, "synth", "reports", "ihp-sg13g2", "pl12_ctrl", "base", "synth_stat.txt")
    m = re.search(r"Chip area for module '\\pl12_ctrl':\s*" + NUM, open(stat).read()) if os.path.isfile(stat) else None
    if not m:
        fail(f"no cell area in {stat}")
    return float(m.group(1))


def sta_power(run_dir, tag, netlist, wlm, vcd, scope, judge_warnings):
    """OpenSTA's report_power on the synthesised netlist with the VCD's activity: (total power in W,
    annotated pins, unannotated). power_post.sta_power reads the routed pl_ctrl with its SPEF; this
    netlist has neither that name nor a SPEF, so its nets take the wire-load model wlm (wire_load above).
    With judge_warnings, any warning of OpenSTA's fails."""
    lib = os.path.join(os.environ["PDK_ROOT"], LIB)
    period_ns = 1e9 / FCLK
    tcl = os.path.join(run_dir, f"{tag}.tcl")
    with open(tcl, "w") as fh:
        fh.write(f"""read_liberty {lib}
read_verilog {netlist}
link_design pl12_ctrl
set_wire_load_model -name {wlm}
create_clock -name clk -period {period_ns:.4f} [get_ports clk]
set_load 0.01 [all_outputs]
report_parasitic_annotation
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_activity_annotation -report_unannotated
report_power -digits 4
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], cwd=run_dir, capture_output=True, text=True)
    rpt = os.path.join(run_dir, f"{tag}.rpt")
    with open(rpt, "w") as fh:
        fh.write(r.stdout + r.stderr)
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+" + NUM, r.stdout, flags=re.M)
    a = re.search(r"^vcd\s+(\d+)", r.stdout, flags=re.M)
    u = re.search(r"^unannotated\s+(\d+)", r.stdout, flags=re.M)
    if r.returncode != 0 or not m or not a or not u or int(a.group(1)) == 0:
        fail(f"OpenSTA's report_power gave no total or no annotated activity (see {rpt})")
    warns = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.startswith("Warning")]
    if judge_warnings and warns:
        fail(f"OpenSTA warned on the activity (see {rpt}): {warns[:3]}")
    return float(m.group(1)), int(a.group(1)), int(u.group(1))


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    vals = runlog.figures(os.path.join(run_dir, "run.log"))
    if "i_analog_ua" not in vals:
        fail("i_analog_ua missing from run.log")
    rtl_vcd = os.path.join(run_dir, "pl12_ctrl.vcd")
    io_rec = os.path.join(run_dir, "pl12_io.txt")
    for f, what in ((rtl_vcd, "the controller dumped no activity"), (io_rec, "the controller left no record")):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            fail(f"{os.path.basename(f)} missing: {what}")
    factors = factors_written(run_dir)
    # the start as the wrapper plans it: cal_done at the 10th edge after the release, the written trim on
    # the comparator, and drdy high at the c0 that presents frame 0's code and at frame 8's
    if vals.get("load_cycles") != 10:
        fail(f"cal_done after {vals.get('load_cycles')} cycles, not the load's 10")
    if vals.get("trim_code") != factors[5]:
        fail(f"the comparator's trim is {vals.get('trim_code')}, the written-back factor {factors[5]}")
    if vals.get("drdy1", 0) < 0.6 or vals.get("drdy8", 0) < 0.6:
        fail("drdy not high where frames 1 and 8 present their codes")
    amp, resid = tone_fit(vals)

    t0 = time.monotonic()
    netlist = os.path.join(run_dir, "pl12_ctrl_synth.v")
    plain_netlist(synthesise(run_dir), netlist)
    t_synth = time.monotonic() - t0

    # the netlist replayed on the co-simulation's inputs, its outputs checked against the RTL's
    t1 = time.monotonic()
    gate_vcd = os.path.join(run_dir, "pl12_gate.vcd")
    figs, n_inst, n_regs, dropped = replay(run_dir, netlist, io_rec, gate_vcd)
    if figs["first_check_ps"] < 0 or figs["gate_checks"] == 0:
        fail("the replay checked nothing: the RTL's outputs were never all known")
    if figs["first_check_ps"] >= figs["rtl_on_ps"]:
        fail("the replay's checks start after the dump's start")
    if figs["gate_mismatches"] != 0 or figs["gate_code_fails"] != 0:
        fail(f"the netlist's outputs differ from the RTL's: {figs['gate_mismatches']} intervals, "
             f"{figs['gate_code_fails']} codes at drdy (see {run_dir}/gate/replay.log)")
    # drdy rises at the start of frames 1 to 8 (the codes of frames 0 to 7); the record ends in frame 8's c1
    if figs["gate_codes"] < NFRAMES:
        fail(f"only {figs['gate_codes']} codes at drdy compared (frames 1 to 8 present {NFRAMES})")
    # the netlist's dump window by the wrapper's rule, on its own outputs: the RTL's, 0.1 ps later
    for k in ("on", "off"):
        if figs[f"gate_{k}_ps"] < 0 or abs(figs[f"gate_{k}_ps"] - figs[f"rtl_{k}_ps"]) > 1:
            fail(f"the netlist's dump {k} at {figs[f'gate_{k}_ps']} ps, the RTL's at {figs[f'rtl_{k}_ps']} ps")
    # eight frames of 19 cycles, to within 1 ns (the clock's bridge)
    span_ps = figs["rtl_off_ps"] - figs["rtl_on_ps"]
    if abs(span_ps - NFRAMES * FRAME * 1e12 / FCLK) > 1000:
        fail(f"the dump spans {span_ps} ps, not {NFRAMES} frames of {FRAME} cycles")
    if not os.path.isfile(gate_vcd) or os.path.getsize(gate_vcd) == 0:
        fail("pl12_gate.vcd missing: the replay dumped no activity")
    t_replay = time.monotonic() - t1

    t2 = time.monotonic()
    area = cell_area(run_dir)
    selection, wlm = wire_load(os.path.join(os.environ["PDK_ROOT"], LIB), area)
    p_ctrl, annotated, unannotated = sta_power(run_dir, "power", netlist, wlm, gate_vcd, "pl12_gate/dut", True)
    # beside it, for the record: the RTL's VCD, which names only the ports (the 10-bit's method before)
    p_rtl, annotated_rtl, unannotated_rtl = sta_power(run_dir, "power_rtl", netlist, wlm, rtl_vcd, "pl12_load_wrap/dut",
                                                      False)
    t_sta = time.monotonic() - t2

    i_ctrl_ua = p_ctrl / VDD_LIB * 1e6
    print(f"gate_cells = {n_inst}")
    print(f"gate_register_outputs = {n_regs}")
    print(f"gate_cells_left_out = {sum(dropped.values())}")
    for cell, n in sorted(dropped.items()):
        print(f"power12_post: {n} instances of {cell} (no model, no connection) left out of the replay", file=sys.stderr)
    print(f"gate_checks = {figs['gate_checks']}")
    print(f"gate_mismatches = {figs['gate_mismatches']}")
    print(f"gate_codes = {figs['gate_codes']}")
    print(f"gate_code_fails = {figs['gate_code_fails']}")
    print(f"ctrl_cell_area_um2 = {area:.1f}")
    print(f"power12_post: wire load {wlm} (selection {selection} of the typical Liberty, {area:.0f} um2 of cells)",
          file=sys.stderr)
    print(f"tone_amp_lsb12 = {amp:.1f}")
    print(f"tone_resid_max_lsb12 = {resid:.2f}")
    print(f"i_ctrl_ua = {i_ctrl_ua:.3f}")
    print(f"ctrl_annotated_pins = {annotated}")
    print(f"ctrl_pins = {annotated + unannotated}")
    print(f"ctrl_annotated_pct = {100.0 * annotated / (annotated + unannotated):.1f}")
    print(f"i_total_ua = {vals['i_analog_ua'] + i_ctrl_ua:.3f}")
    print(f"i_ctrl_rtl_ua = {p_rtl / VDD_LIB * 1e6:.3f}")
    print(f"ctrl_rtl_annotated_pct = {100.0 * annotated_rtl / (annotated_rtl + unannotated_rtl):.1f}")
    print(f"post_synth_s = {t_synth:.0f}")
    print(f"post_replay_s = {t_replay:.1f}")
    print(f"post_sta_s = {t_sta:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
