"""Post script of the power bench: the controller's current from its routed netlist, and the total."""
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
from paced_ladder import runlog  # noqa: E402

NUM = runlog.NUM
VDD_LIB = 1.2    # the Liberty's supply
FCLK = 28e6      # the bench clock of the power row


def fail(msg):
    print(f"power_post: {msg}", file=sys.stderr)
    sys.exit(1)


def main():
    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    log = os.path.join(run_dir, "run.log")
    vals = runlog.figures(log)
    if "i_analog_ua" not in vals:
        fail("i_analog_ua missing from run.log")
    vcd = os.path.join(run_dir, "ctrl.vcd")
    if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
        fail("ctrl.vcd missing: the controller dumped no activity")

    # the routed design: the whole flow bench, in a folder of this run
    flow_dir = os.path.join(run_dir, "flow")
    with open(os.path.join(run_dir, "flow_run.log"), "w") as fh:
        r = subprocess.run(["bash", "flow/run.sh", flow_dir], cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT,
                           env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0:
        fail(f"flow/run.sh failed (see {os.path.join(run_dir, 'flow_run.log')})")
    res = os.path.join(flow_dir, "results", "ihp-sg13g2", "pl_ctrl", "base")
    netlist = os.path.join(res, "6_final.v")
    spef = os.path.join(res, "6_final.spef")
    for f in (netlist, spef):
        if not os.path.isfile(f) or os.path.getsize(f) == 0:
            fail(f"the flow left no {f}")

    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    period_ns = 1e9 / FCLK
    tcl = os.path.join(run_dir, "power.tcl")
    with open(tcl, "w") as fh:
        fh.write(f"""read_liberty {lib}
read_verilog {netlist}
link_design pl_ctrl
create_clock -name clk -period {period_ns:.4f} [get_ports clk]
set_load 0.01 [all_outputs]
read_spef {spef}
report_parasitic_annotation
read_vcd -scope ctrl_vcd/dut {vcd}
report_activity_annotation
report_activity_annotation -report_unannotated
report_power -digits 4
""")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", tcl], cwd=run_dir, capture_output=True, text=True)
    with open(os.path.join(run_dir, "power.rpt"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+" + NUM, r.stdout, flags=re.M)
    a = re.search(r"^vcd\s+(\d+)", r.stdout, flags=re.M)
    u = re.search(r"^unannotated\s+(\d+)", r.stdout, flags=re.M)
    if r.returncode != 0 or not m or not a or not u or int(a.group(1)) == 0:
        fail("OpenSTA's report_power gave no total or no annotated activity (see power.rpt)")
    p_ctrl = float(m.group(1))
    i_ctrl_ua = p_ctrl / VDD_LIB * 1e6
    annotated, unannotated = int(a.group(1)), int(u.group(1))
    print(f"i_ctrl_ua = {i_ctrl_ua:.3f}")
    print(f"ctrl_annotated_pins = {annotated}")
    print(f"ctrl_annotated_pct = {100.0 * annotated / (annotated + unannotated):.1f}")
    print(f"i_total_ua = {vals['i_analog_ua'] + i_ctrl_ua:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
