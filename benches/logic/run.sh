#!/usr/bin/env bash
# The controller's RTL bench
set -u
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -s tb_pl_ctrl -o "$out/tb_pl_ctrl.vvp" rtl/pl_strdec.sv rtl/pl_ctrl.sv benches/logic/tb_pl_ctrl.sv \
    2> "$out/iverilog.log" || { cat "$out/iverilog.log" >&2; exit 1; }
vvp -n "$out/tb_pl_ctrl.vvp" > "$out/tb_pl_ctrl.log" 2>&1
if grep -q '^PASS [0-9]* checks' "$out/tb_pl_ctrl.log"; then
    n=$(sed -n 's/^PASS \([0-9]*\) checks.*/\1/p' "$out/tb_pl_ctrl.log")
    echo "rtl_checks = $n"
    echo "rtl_fails = 0"
elif grep -q 'FAIL [0-9]* of [0-9]* checks' "$out/tb_pl_ctrl.log"; then
    grep '^FAIL' "$out/tb_pl_ctrl.log" | head -20
    sed -n 's/.*FAIL \([0-9]*\) of \([0-9]*\) checks.*/rtl_fails = \1\nrtl_checks = \2/p' "$out/tb_pl_ctrl.log"
else
    echo "the RTL bench did not finish" >&2
    tail -5 "$out/tb_pl_ctrl.log" >&2
    exit 1
fi
