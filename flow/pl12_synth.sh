#!/usr/bin/env bash
# pl12_synth: pl12_ctrl's netlist from the stock ORFS flow's synthesis step, into a build folder
# Usage: bash flow/pl12_synth.sh OUT. Leaves OUT/results/ihp-sg13g2/pl12_ctrl/base/1_2_yosys.v and
# OUT/synth.log; exits non-zero if the flow fails or leaves no netlist.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${1:?give a build folder}")
case "$out/" in
    "$root/"rtl/*|"$root/"flow/*|"$root/"benches/*|"$root/"design/*|"$root/"doc/*|"$root/"signoff/*|"$root/")
        echo "pl12_synth.sh: $out lies in the source tree; give a build folder" >&2; exit 1 ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
export TMPDIR=/tmp    # Yosys's abc hangs with a long TMPDIR (as in flow/run.sh)
res=$out/results/ihp-sg13g2/pl12_ctrl/base
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/pl12_synth.mk" WORK_HOME="$out" \
        NUM_CORES=1 "$res/1_2_yosys.v") > "$out/synth.log" 2>&1; then
    tail -30 "$out/synth.log" >&2
    echo "pl12_synth.sh: the synthesis failed (see $out/synth.log)" >&2
    exit 1
fi
[ -s "$res/1_2_yosys.v" ] || { echo "pl12_synth.sh: the flow left no 1_2_yosys.v" >&2; exit 1; }
