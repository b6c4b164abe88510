#!/usr/bin/env bash
# logic12: pl12_ctrl's RTL bench around the 12-bit real-number model, in Icarus
# Cases (the paced-ladder architecture, section The 12-bit version; the design review record, T1 to T13),
# at the product's NPAIRS = 8 and at the transistor run's NPAIRS = 1. Prints per case its fails, then
# cal_cycles (the product's calibration), rtl12_checks, rtl12_fails, reset12_unknown.
set -u
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic12}
mkdir -p "$out"
par=tests/cases/pl12_ideal.par
[ -r "$par" ] || { echo "no parameter file $par" >&2; exit 1; }
rtl="rtl/pl_offcal.sv rtl/pl12_strdec.sv rtl/pl12_ctrl.sv rtl/pl12_model.sv"
status=0
for np in 8 1; do
    iverilog -g2012 -Ptb_pl12_ctrl.NPAIRS=$np -s tb_pl12_ctrl -o "$out/tb$np.vvp" $rtl benches/logic12/tb_pl12_ctrl.sv \
        2> "$out/iverilog$np.log" || { grep -v 'sorry: constant selects' "$out/iverilog$np.log" >&2; exit 1; }
done

# weight errors of +-1 % on the cap bits (b3 and b1 up, b2 and b0 down), a comparator offset of 2.2 mV in
# the quiet setting and 2.0 mV in the normal one
WERR="+cerr3=0.01 +cerr2=-0.01 +cerr1=0.01 +cerr0=-0.01 +vos0=2.0e-3 +vos1=2.2e-3"
LSB=0.48828e-3
checks=0
fails=0
cal8=""
run_case() {  # name, NPAIRS, then plusargs
    local name=$1 np=$2 log n f
    shift 2
    log=$out/$name.log
    vvp -n "$out/tb$np.vvp" +par="$par" "$@" > "$log" 2>&1
    if grep -q '^PASS [0-9]* checks' "$log"; then
        n=$(sed -n 's/^PASS \([0-9]*\) checks.*/\1/p' "$log"); f=0
    elif grep -q '^FAIL [0-9]* of [0-9]* checks' "$log"; then
        grep '^FAIL' "$log" | head -10
        f=$(sed -n 's/^FAIL \([0-9]*\) of \([0-9]*\) checks.*/\1/p' "$log")
        n=$(sed -n 's/^FAIL \([0-9]*\) of \([0-9]*\) checks.*/\2/p' "$log")
    else
        echo "case $name did not finish ($log)" >&2
        tail -5 "$log" >&2
        status=1
        return
    fi
    grep -E '^(cal_cycles|ramp:|codes:|transition)' "$log" | sed "s/^/$name: /"
    echo "fails_$name = $f"
    checks=$((checks + n))
    fails=$((fails + f))
    if [ "$name" = ideal_np8 ]; then cal8=$(sed -n 's/^cal_cycles \([0-9]*\) .*/\1/p' "$log"); fi
}

# T11: every code against the model's input with ideal weights, the 2047/2048 transition at zero;
# the calibration's cycles and its weights against the model's
run_case ideal_np8 8 +test=codes +tol=0
# T1, T6: DNL over every code after calibration within +-0.7 LSB12, no missing code, from a ramp
run_case werr_ramp_np8 8 +test=ramp +ppc=8 $WERR
# T10: b3's weight 1 % low: every code 0 to 4095 present
run_case msb_low_np8 8 +test=ramp +ppc=4 +cerr3=-0.01
# T2: an offset of +-40 LSB12 on the cap and r decisions only (the normal setting)
run_case off40p_np8 8 +test=ramp +ppc=4 +vos0=$(python3 -c "print(40*$LSB)")
run_case off40n_np8 8 +test=ramp +ppc=4 +vos0=$(python3 -c "print(-40*$LSB)")
# T9: a setting offset of 1 LSB12 on every normal decision, with the weight errors
run_case set1_np8 8 +test=ramp +ppc=4 +cerr3=0.01 +cerr2=-0.01 +cerr1=0.01 +cerr0=-0.01 +vos1=0 +vos0=$LSB
# every code against the input after calibration with weight errors (within 1 code), a reset in
# mid-calibration first, and the factors read out and written back across a reset
run_case werr_codes_np8 8 +test=codes +tol=1 $WERR +midreset +writeback
# the transistor run's NPAIRS = 1
run_case ideal_np1 1 +test=codes +tol=0 +maxcal=1024
run_case werr_ramp_np1 1 +test=ramp +ppc=4 $WERR +maxcal=1024

[ -n "$cal8" ] || { echo "no calibration count from case ideal_np8" >&2; status=1; }
echo "cal_cycles = ${cal8:-nan}"
echo "rtl12_checks = $checks"
echo "rtl12_fails = $fails"

# the reset test
if iverilog -g2012 -s tb_pl12_reset -o "$out/tb_reset.vvp" $rtl benches/logic12/tb_pl12_reset.sv 2> "$out/iverilog_reset.log"; then
    vvp -n "$out/tb_reset.vvp" +par="$par" > "$out/tb_reset.log" 2>&1
    line=$(grep '^RESET unknown_bits [0-9]* checked_edges [0-9]*' "$out/tb_reset.log")
    if [ -n "$line" ]; then
        grep '^UNKNOWN' "$out/tb_reset.log" | head -20
        set -- $line
        echo "reset12_unknown = $3"
        echo "reset12_edges = $5"
    else
        echo "the reset test did not finish" >&2
        tail -5 "$out/tb_reset.log" >&2
        status=1
    fi
else
    grep -v 'sorry: constant selects' "$out/iverilog_reset.log" >&2
    status=1
fi
exit $status
