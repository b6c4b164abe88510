#!/usr/bin/env bash
# The controller's OpenROAD flow, then its timing at the slow and fast Liberty corners
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:-${SIGNOFF_DIR:-build/flow}}")
case "$out/" in
    "$root/"rtl/*|"$root/"flow/*|"$root/"benches/*|"$root/"design/*|"$root/"doc/*|"$root/"signoff/*|"$root/")
        echo "run.sh: $out lies in the source tree; give a build folder" >&2; exit 1 ;;
esac
mkdir -p "$out"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
for f in "$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib" "$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"; do
    [ -f "$f" ] || { echo "run.sh: missing $f" >&2; exit 1; }
done

# a small block: at most 4 threads, so the machine's other work keeps its share
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4

# every run starts from synthesis
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
export TMPDIR=/tmp    # Yosys's abc hangs with a long TMPDIR
start=$(date +%s)
# The routed design and its parasitics (6_report writes 6_final.odb and the SPEF); the GDS is not needed here.
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES="$cores" "$out/logs/ihp-sg13g2/pl_ctrl/base/6_report.log") > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log" >&2
    echo "run.sh: the flow failed (see $out/flow.log)" >&2
    exit 1
fi
res=$out/results/ihp-sg13g2/pl_ctrl/base
for f in 6_final.odb 6_final.spef 1_2_yosys.v; do
    [ -s "$res/$f" ] || { echo "run.sh: the flow left no $f" >&2; exit 1; }
done

# The two corners, each in a session of its own, side by side
sta_run() {  # corner lib checks
    PL_RESULTS=$res PL_SDC=$root/flow/pl_ctrl.sdc PL_LIB=$lib_dir/$2 PL_CORNER=$1 PL_OUT=$out/sta_$1.txt PL_CHECKS=$3 \
        openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/corner_sta.tcl" > "$out/sta_$1.log" 2>&1
}
rm -f "$out"/sta_*.txt
sta_run slow sg13g2_stdcell_slow_1p08V_125C.lib 1 & p_slow=$!
sta_run fast sg13g2_stdcell_fast_1p32V_m40C.lib 0 & p_fast=$!
ok=1
wait $p_slow || { echo "run.sh: slow-corner timing failed (see $out/sta_slow.log)" >&2; ok=0; }
wait $p_fast || { echo "run.sh: fast-corner timing failed (see $out/sta_fast.log)" >&2; ok=0; }
[ $ok = 1 ] || exit 1
wall=$(( $(date +%s) - start ))
# CPU seconds of all the commands this script waited for (user + system), from the shell's own count
times > "$out/times.txt"
cpu=$(tail -1 "$out/times.txt" | awk '{ t = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); t += a[1] * 60 + a[2] } printf "%.0f", t }')

# key = value figures; a missing or unreadable one fails the bench
cat "$out/sta_slow.txt" "$out/sta_fast.txt" > "$out/figures.txt"
python3 - "$out/figures.txt" "$wall" "$cpu" <<'PY'
import re, sys
figs = {}
for line in open(sys.argv[1]):
    m = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
    if not m:
        sys.exit(f"run.sh: unreadable figure line: {line.strip()!r}")
    figs[m.group(1)] = float(m.group(2))
need = ["drc_violations", "antenna_violations", "cells", "cell_area_um2", "area_um2"]
for c in ("slow", "fast"):
    need += [f"setup_slack_{c}_ns", f"hold_slack_{c}_ns", f"max_slew_violations_{c}",
             f"max_cap_violations_{c}", f"max_fanout_violations_{c}", f"unannotated_nets_{c}",
             f"rdy_to_dac_{c}_ns"]
missing = [k for k in need if k not in figs]
if missing:
    sys.exit(f"run.sh: figures missing: {', '.join(missing)}")
for c in ("slow", "fast"):
    if figs[f"unannotated_nets_{c}"] != 0:
        sys.exit(f"run.sh: {int(figs[f'unannotated_nets_{c}'])} nets without parasitics at {c}")
counts = ["drc_violations", "antenna_violations"] + [f"max_{k}_violations_{c}" for c in ("slow", "fast")
                                                      for k in ("slew", "cap", "fanout")]
print(f"violations = {int(sum(figs[k] for k in counts))}")
for c in ("slow", "fast"):
    print(f"setup_slack_{c}_ns = {figs[f'setup_slack_{c}_ns']:.4f}")
    print(f"hold_slack_{c}_ns = {figs[f'hold_slack_{c}_ns']:.4f}")
for k in counts:
    print(f"{k} = {int(figs[k])}")
for c in ("slow", "fast"):
    print(f"rdy_to_dac_{c}_ns = {figs[f'rdy_to_dac_{c}_ns']:.4f}")
print(f"cells = {int(figs['cells'])}")
print(f"cell_area_um2 = {figs['cell_area_um2']:.1f}")
print(f"area_um2 = {figs['area_um2']:.1f}")
print(f"flow_wall_s = {sys.argv[2]}")
print(f"flow_cpu_s = {sys.argv[3]}")
PY
