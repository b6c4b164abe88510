#!/usr/bin/env bash
# The controller's RTL benches against the real-number model
set -u
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
par=tests/cases/model_ideal.par
[ -r "$par" ] || { echo "no parameter file $par" >&2; exit 1; }
status=0

# ---------------------------------------------------------------- the self-checking bench
if iverilog -g2012 -s tb_pl_ctrl -o "$out/tb_pl_ctrl.vvp" rtl/pl_strdec.sv rtl/pl_ctrl.sv rtl/pl_model.sv \
        benches/logic/tb_pl_ctrl.sv 2> "$out/iverilog.log"; then
    vvp -n "$out/tb_pl_ctrl.vvp" +par="$par" > "$out/tb_pl_ctrl.log" 2>&1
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
        status=1
    fi
else
    cat "$out/iverilog.log" >&2
    status=1
fi

# ---------------------------------------------------------------- the reset test
if iverilog -g2012 -s tb_reset -o "$out/tb_reset.vvp" rtl/pl_strdec.sv rtl/pl_ctrl.sv rtl/pl_model.sv \
        benches/logic/tb_reset.sv 2> "$out/iverilog_reset.log"; then
    vvp -n "$out/tb_reset.vvp" +par="$par" > "$out/tb_reset.log" 2>&1
    line=$(grep '^RESET unknown_bits [0-9]* checked_edges [0-9]*' "$out/tb_reset.log")
    if [ -n "$line" ]; then
        grep '^UNKNOWN' "$out/tb_reset.log" | head -20
        set -- $line
        echo "reset_unknown = $3"
        echo "reset_edges = $5"
    else
        echo "the reset test did not finish" >&2
        tail -5 "$out/tb_reset.log" >&2
        status=1
    fi
else
    cat "$out/iverilog_reset.log" >&2
    status=1
fi
exit $status
