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
# Run twice: with the model's comparator reset delay (rdy falls 0.1 ns after strobe) and with none
# (+t_rst=0: rdy falls with strobe). rtl_checks and rtl_fails count both runs.
checks=0
fails=0
run_bench() {  # log name, then the run's plusargs
    local log=$out/$1.log n f
    shift
    vvp -n "$out/tb_pl_ctrl.vvp" +par="$par" "$@" > "$log" 2>&1
    if grep -q '^PASS [0-9]* checks' "$log"; then
        n=$(sed -n 's/^PASS \([0-9]*\) checks.*/\1/p' "$log")
        f=0
    elif grep -q 'FAIL [0-9]* of [0-9]* checks' "$log"; then
        grep '^FAIL' "$log" | head -20
        f=$(sed -n 's/.*FAIL \([0-9]*\) of \([0-9]*\) checks.*/\1/p' "$log")
        n=$(sed -n 's/.*FAIL \([0-9]*\) of \([0-9]*\) checks.*/\2/p' "$log")
    else
        echo "the RTL bench did not finish ($log)" >&2
        tail -5 "$log" >&2
        return 1
    fi
    checks=$((checks + n))
    fails=$((fails + f))
    last_fails=$f
}
if iverilog -g2012 -s tb_pl_ctrl -o "$out/tb_pl_ctrl.vvp" rtl/pl_strdec.sv rtl/pl_offcal.sv rtl/pl_ctrl.sv rtl/pl_model.sv \
        benches/logic/tb_pl_ctrl.sv 2> "$out/iverilog.log"; then
    if run_bench tb_pl_ctrl && run_bench tb_pl_ctrl_t_rst0 +t_rst=0; then
        echo "rtl_fails_t_rst0 = $last_fails"
        echo "rtl_checks = $checks"
        echo "rtl_fails = $fails"
    else
        status=1
    fi
else
    cat "$out/iverilog.log" >&2
    status=1
fi

# ---------------------------------------------------------------- the reset test
if iverilog -g2012 -s tb_reset -o "$out/tb_reset.vvp" rtl/pl_strdec.sv rtl/pl_offcal.sv rtl/pl_ctrl.sv rtl/pl_model.sv \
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
