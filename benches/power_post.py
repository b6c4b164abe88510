"""Post script of the power bench: the controller's current from its routed netlist's own activity, and the total."""
import os
import re
import subprocess
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
from paced_ladder import runlog  # noqa: E402

NUM = runlog.NUM
VDD_LIB = 1.2    # the Liberty's supply
FCLK = 28e6      # the bench clock of the power row
# The registers' outputs in the replay's copy of the netlist: 1 fs after the cell's own output, far
# below the record's 1 ps, so that every register samples what its neighbours held before the edge
# that the zero-delay clock tree brings to all of them at once.
REG_DELAY_NS = 1e-6
# What Icarus says of the kit's cell models and may be left: their specify blocks hold edge-sensitive
# paths under ifnone, which Icarus does not build; the replay runs without delays from specify blocks.
ICARUS_KNOWN = re.compile(r"^.*/sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.$")
REPLAY_FIGURES = ["record_lines", "first_check_ps", "gate_checks", "gate_mismatches", "gate_codes",
                  "gate_code_fails", "rtl_on_ps", "rtl_off_ps", "gate_on_ps", "gate_off_ps"]


def fail(msg):
    print(f"power_post: {msg}", file=sys.stderr)
    sys.exit(1)


def run_flow(run_dir):
    """The routed design: the whole flow bench, in a folder of this run. Returns the results folder."""
    flow_dir = os.path.join(run_dir, "flow")
    with open(os.path.join(run_dir, "flow_run.log"), "w") as fh:
        r = subprocess.run(["bash", "flow/run.sh", flow_dir], cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        fail(f"flow/run.sh failed (see {os.path.join(run_dir, 'flow_run.log')})")
    return os.path.join(flow_dir, "results", "ihp-sg13g2", "pl_ctrl", "base")


def kit_cells(models):
    """{cell: (outputs, sequential)} of the kit's Verilog models; a cell is sequential if it holds a
    flip-flop or latch primitive of sg13g2_udp.v."""
    text = open(models).read()
    cells = {}
    for m in re.finditer(r"^module\s+(\w+)\s*\((.*?)\);(.*?)^endmodule", text, flags=re.M | re.S):
        name, body = m.group(1), m.group(3)
        outputs = []
        for d in re.finditer(r"^\s*output\s+([^;]+);", body, flags=re.M):
            outputs += [p.strip() for p in d.group(1).split(",")]
        seq = re.search(r"^\s*ihp_(dff|latch)\w*\s", body, flags=re.M) is not None
        cells[name] = (outputs, seq)
    if not cells:
        fail(f"no cell models read from {models}")
    return cells


def split_statements(body):
    """The module body's statements (split at semicolons outside escaped names)."""
    stmts, cur, i = [], [], 0
    while i < len(body):
        c = body[i]
        if c == "\\":                      # an escaped name runs to the next white space
            j = i
            while j < len(body) and not body[j].isspace():
                j += 1
            cur.append(body[i:j])
            i = j
            continue
        if c == ";":
            stmts.append("".join(cur).strip())
            cur = []
        else:
            cur.append(c)
        i += 1
    if "".join(cur).strip():
        fail("the netlist's module body ends in an unfinished statement")
    return stmts


def ends(name):
    """A net's name as written: an escaped name ends at a space."""
    return name + " " if name.startswith("\\") else name


def gate_netlist(netlist, cells, out):
    """A copy of the routed netlist for the replay: each register output through a 1 fs continuous
    assignment, instances of cells that have no model and no connection (fill, tap, decap) left out;
    anything else unreadable, or a connected cell without a model, fails. Returns counts."""
    text = open(netlist).read()
    m = re.search(r"^module\s+pl_ctrl\s*\((.*?)\);(.*)^endmodule\s*$", text, flags=re.M | re.S)
    if not m or text.count("module ") != 1:
        fail(f"{netlist} is not the one module pl_ctrl")
    head = text[:m.start(2)]
    conn_re = re.compile(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)\s*(?:,|$)", flags=re.S)
    inst_re = re.compile(r"^(\w+)\s+(\\\S+|\w+)\s*\((.*)\)$", flags=re.S)
    decls, insts, assigns, wires = [], [], [], []
    n_inst = n_regs = 0
    dropped = {}
    for st in split_statements(m.group(2)):
        if not st:
            continue
        word = st.split(None, 1)[0]
        if word in ("input", "output", "inout", "wire", "assign", "supply0", "supply1"):
            (insts if word == "assign" else decls).append(st)
            continue
        im = inst_re.match(st)
        if not im:
            fail(f"unreadable statement in {netlist}: {st[:80]!r}")
        cell, inst, body = im.group(1), im.group(2), im.group(3).strip()
        conns = []
        pos = 0
        while pos < len(body):
            cm = conn_re.match(body, pos)
            if not cm:
                fail(f"unreadable connections of {inst} in {netlist}: {body[pos:pos + 80]!r}")
            conns.append((cm.group(1), cm.group(2).strip()))
            pos = cm.end()
            while pos < len(body) and body[pos].isspace():
                pos += 1
        if cell not in cells:
            if conns:
                fail(f"{inst}: cell {cell} has connections and no model in the kit's Verilog")
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        n_inst += 1
        outputs, seq = cells[cell]
        if seq:
            new = []
            for pin, net in conns:
                if pin in outputs and net:
                    q = f"pl_gate_q{n_regs}"
                    n_regs += 1
                    wires.append(f"wire {q}")
                    assigns.append(f"assign #({REG_DELAY_NS}) {ends(net)} = {q}")
                    net = q
                new.append((pin, net))
            conns = new
        conn_text = ",\n    ".join(f".{p}({ends(n)})" for p, n in conns)
        insts.append(f"{cell} {inst} ({conn_text})")
    with open(out, "w") as fh:
        fh.write("// the routed controller for the power bench's replay, register outputs delayed 1 fs\n")
        fh.write("`timescale 1ns / 1fs\n")
        fh.write(head)
        fh.write("\n")
        for st in decls + wires + insts + assigns:
            fh.write(f" {st} ;\n")   # the space ends an escaped name
        fh.write("endmodule\n")
    if n_regs == 0:
        fail("the netlist has no register outputs")
    return n_inst, n_regs, dropped


def replay(run_dir, netlist, io_rec, vcd):
    """Compile ctrl_gate.sv with the netlist's copy and the kit's models, run it; its figures."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    cells = kit_cells(os.path.join(models, "sg13g2_stdcell.v"))
    gate_dir = os.path.join(run_dir, "gate")
    os.makedirs(gate_dir, exist_ok=True)
    copy = os.path.join(gate_dir, "pl_ctrl_gate.v")
    n_inst, n_regs, dropped = gate_netlist(netlist, cells, copy)
    vvp = os.path.join(gate_dir, "ctrl_gate.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_gate", "-o", vvp,
                        os.path.join(ROOT, "benches/cosim/ctrl_gate.sv"), copy,
                        os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")],
                       capture_output=True, text=True)
    with open(os.path.join(gate_dir, "iverilog.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    other = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip() and not ICARUS_KNOWN.match(ln)]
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
        elif not (ln == "ctrl_gate: done" or ln.startswith("ctrl_gate: mismatch before ")
                  or re.fullmatch(r"VCD info: dumpfile \S+ opened for output\.", ln)
                  or re.fullmatch(r"\S+ctrl_gate\.sv:\d+: \$finish called at \d+ \(1fs\)", ln)):
            unread.append(ln)
    if r.returncode != 0 or unread or "ctrl_gate: done" not in lines[-2:] or any(k not in figs for k in REPLAY_FIGURES):
        fail(f"the gate-level replay did not finish or said what this script does not read (see "
             f"{gate_dir}/replay.log): {unread[:3]}")
    return figs, n_inst, n_regs, dropped


def sta_power(run_dir, tag, netlist, spef, vcd, scope, judge_warnings):
    """OpenSTA's report_power with the VCD's activity: (total power in W, annotated pins, unannotated);
    with judge_warnings, any warning of OpenSTA's (a VCD clock period unlike the SDC's among them) fails."""
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    period_ns = 1e9 / FCLK
    tcl = os.path.join(run_dir, f"{tag}.tcl")
    with open(tcl, "w") as fh:
        fh.write(f"""read_liberty {lib}
read_verilog {netlist}
link_design pl_ctrl
create_clock -name clk -period {period_ns:.4f} [get_ports clk]
set_load 0.01 [all_outputs]
read_spef {spef}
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
    log = os.path.join(run_dir, "run.log")
    vals = runlog.figures(log)
    if "i_analog_ua" not in vals:
        fail("i_analog_ua missing from run.log")
    rtl_vcd = os.path.join(run_dir, "ctrl.vcd")
    io_rec = os.path.join(run_dir, "ctrl_io.txt")
    for f, what in ((rtl_vcd, "the controller dumped no activity"), (io_rec, "the controller left no record")):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            fail(f"{os.path.basename(f)} missing: {what}")

    t0 = time.monotonic()
    res = run_flow(run_dir)
    t_flow = time.monotonic() - t0
    netlist = os.path.join(res, "6_final.v")
    spef = os.path.join(res, "6_final.spef")
    for f in (netlist, spef):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            fail(f"the flow left no {f}")

    # the routed netlist replayed on the co-simulation's inputs, its outputs checked against the RTL's
    t1 = time.monotonic()
    gate_vcd = os.path.join(run_dir, "ctrl_gate.vcd")
    figs, n_inst, n_regs, dropped = replay(run_dir, netlist, io_rec, gate_vcd)
    if figs["first_check_ps"] < 0 or figs["gate_checks"] == 0:
        fail("the replay checked nothing: the RTL's outputs were never all known")
    if figs["first_check_ps"] >= figs["rtl_on_ps"]:
        fail("the replay's checks start after the dump's start")
    if figs["gate_mismatches"] != 0 or figs["gate_code_fails"] != 0:
        fail(f"the netlist's outputs differ from the RTL's: {figs['gate_mismatches']} intervals, "
             f"{figs['gate_code_fails']} codes at drdy (see {run_dir}/gate/replay.log)")
    # drdy rises at the start of frames 1 to 8 (the codes of frames 0 to 7); frame 9's is past the record
    if figs["gate_codes"] < 8:
        fail(f"only {figs['gate_codes']} codes at drdy compared (frames 1 to 8 present 8)")
    # the netlist's dump window by ctrl_vcd's rule, on its own outputs: the RTL's, 0.1 ps later
    for k in ("on", "off"):
        if figs[f"gate_{k}_ps"] < 0 or abs(figs[f"gate_{k}_ps"] - figs[f"rtl_{k}_ps"]) > 1:
            fail(f"the netlist's dump {k} at {figs[f'gate_{k}_ps']} ps, the RTL's at {figs[f'rtl_{k}_ps']} ps")
    if not os.path.isfile(gate_vcd) or os.path.getsize(gate_vcd) == 0:
        fail("ctrl_gate.vcd missing: the replay dumped no activity")
    t_replay = time.monotonic() - t1

    t2 = time.monotonic()
    p_ctrl, annotated, unannotated = sta_power(run_dir, "power", netlist, spef, gate_vcd, "ctrl_gate/dut", True)
    # beside it, for the record: the RTL's VCD, which names only the ports (the method before)
    p_rtl, annotated_rtl, unannotated_rtl = sta_power(run_dir, "power_rtl", netlist, spef, rtl_vcd, "ctrl_vcd/dut",
                                                      False)
    t_sta = time.monotonic() - t2

    i_ctrl_ua = p_ctrl / VDD_LIB * 1e6
    print(f"gate_cells = {n_inst}")
    print(f"gate_register_outputs = {n_regs}")
    # instances of cells without a model and without connections (fill, tap, decap), left out
    print(f"gate_cells_left_out = {sum(dropped.values())}")
    for cell, n in sorted(dropped.items()):
        print(f"power_post: {n} instances of {cell} (no model, no connection) left out of the replay", file=sys.stderr)
    print(f"gate_checks = {figs['gate_checks']}")
    print(f"gate_mismatches = {figs['gate_mismatches']}")
    print(f"gate_codes = {figs['gate_codes']}")
    print(f"i_ctrl_ua = {i_ctrl_ua:.3f}")
    print(f"ctrl_annotated_pins = {annotated}")
    print(f"ctrl_pins = {annotated + unannotated}")
    print(f"ctrl_annotated_pct = {100.0 * annotated / (annotated + unannotated):.1f}")
    print(f"i_total_ua = {vals['i_analog_ua'] + i_ctrl_ua:.3f}")
    print(f"i_ctrl_rtl_ua = {p_rtl / VDD_LIB * 1e6:.3f}")
    print(f"ctrl_rtl_annotated_pins = {annotated_rtl}")
    print(f"ctrl_rtl_annotated_pct = {100.0 * annotated_rtl / (annotated_rtl + unannotated_rtl):.1f}")
    print(f"post_flow_s = {t_flow:.0f}")
    print(f"post_replay_s = {t_replay:.1f}")
    print(f"post_sta_s = {t_sta:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
