cp: the top-plate parasitic by a charge run
.include $ROOT/design/pl_core.spice
.param t1 = 50n
.param t2 = 150n
.param tf = 200n
.param t3 = 250n
* t1: bits 2 and 1 switch with the top plates held; t2: back; tf: the holds open; t3: they switch again

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
vinp vinp_s 0 0.5
rinp vinp_s vinp 100
vinn vinn_s 0 0.5
rinn vinn_s vinn 100

vb21 b21 0 pwl(0 0 {t1} 0 {t1+0.1n} {vdd} {t2} {vdd} {t2+0.1n} 0 {t3} 0 {t3+0.1n} {vdd})
vsm0 sm0 0 {vdd}
vsm1 sm1 0 {vdd}
vsl0 sl0 0 {vdd}
vt4 trim4 0 {vdd}
xcore vinp vinn vrefp vrefn 0 0 0 0 0 b21 b21 0
+ sm0 sm1 0 0 0 0 0 0 0 sl0 0 0 0 0 0 0 0 0
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core
xarr atp atn 0 b21 b21 0 vrefp vrefn vrefp vrefn vdd 0 pl_cdac

* the bench's hold: ideal switches to 0.5 V (1 ohm on, 1e15 ohm off)
vhold hold 0 pwl(0 1 {tf} 1 {tf+0.1n} 0)
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
vcm cm 0 0.5
vqp cm qp 0
vqn cm qn 0
vqa cm qa 0
vqb cm qb 0
sp qp xcore.topp hold 0 swh
sn qn xcore.topn hold 0 swh
sa qa atp hold 0 swh
sb qb atn hold 0 swh

.options method=gear reltol=1e-4
.tran 0.1n {t3 + 60n}
.save v(xcore.topp) v(xcore.topn) v(atp) v(atn) i(vqp) i(vqn) i(vqa) i(vqb)
+ v(vrefp) v(vrefn) v(xcore.xcomp.tail)

.csparam t1v = {t1}
.csparam tfv = {tf}
.csparam t3v = {t3}
.control
run
* ---- the reference at the pins: the bottom plates swing between v(vrefp) and v(vrefn) at the core's
* pins (the array's are the same two nodes), about 4 mV inside the sources' 1 V and 0 V from the
* strings' current through the two 25 ohm sources (the macro's reference interface). Cu and Ctot
* both take the swing that the plates made, a P bottom plate from v(vrefp) before the step to
* v(vrefn) after it and an N one the other way: the source's 1 V read 16 Cu 0.4 % low, +5 fF on Cp.
let ta = t1v - 5n
let tb = t1v + 45n
meas tran vrefp_pin_v find v(vrefp) at=$&ta
meas tran vrefn_pin_v find v(vrefn) at=$&ta
meas tran vp1b find v(vrefp) at=$&tb
meas tran vn1b find v(vrefn) at=$&tb
* charges taken while held (t1 - 5 ns to t1 + 45 ns)
meas tran qcp integ i(vqp) from=$&ta to=$&tb
meas tran qcn integ i(vqn) from=$&ta to=$&tb
meas tran qap integ i(vqa) from=$&ta to=$&tb
meas tran qan integ i(vqb) from=$&ta to=$&tb
let vs1p = vrefp_pin_v - vn1b
let vs1n = vp1b - vrefn_pin_v
let vref_held_v = (vs1p + vs1n) / 2
* ---- the floating steps: the plates before (t3 - 15, t3 - 5 ns) and after (t3 + 10, 35, 45 ns).
* Before the step the plates stand still; the array alone is still to 0.01 uV/ns by 35 ns. The core's
* plates then drift down together: the comparator's tail floats in reset and, with topp 0.36 V lower,
* discharges below threshold through the topp input devices (1/t, so it settles in no bench time:
* about 12 uV/ns at 40 ns and 2 uV/ns at 300 ns at tt), and drags both plates through the input
* devices' gate capacitance. A common drift is not in topp - topn, but it lengthens one side's step
* and shortens the other's. So each side's step is read with the common mode that the tail's move
* since before the step gave taken out (k_tail: the common mode's move per volt of the tail between
* the reads at 35 and 45 ns); topp - topn, and so g and the full scale, stay as read. The same step
* read at 10 ns (chk_p_ff, chk_n_ff: Cp there minus Cp at 45 ns) shows what is left of the instant.
let t0 = t3v - 15n
let ta = t3v - 5n
let tc = t3v + 10n
let td = t3v + 35n
let tb = t3v + 45n
meas tran vp3a find v(vrefp) at=$&ta
meas tran vn3a find v(vrefn) at=$&ta
meas tran vp3b find v(vrefp) at=$&tb
meas tran vn3b find v(vrefn) at=$&tb
meas tran cpz find v(xcore.topp) at=$&t0
meas tran cp0 find v(xcore.topp) at=$&ta
meas tran cpc find v(xcore.topp) at=$&tc
meas tran cpd find v(xcore.topp) at=$&td
meas tran cp1 find v(xcore.topp) at=$&tb
meas tran cnz find v(xcore.topn) at=$&t0
meas tran cn0 find v(xcore.topn) at=$&ta
meas tran cnc find v(xcore.topn) at=$&tc
meas tran cnd find v(xcore.topn) at=$&td
meas tran cn1 find v(xcore.topn) at=$&tb
meas tran tl0 find v(xcore.xcomp.tail) at=$&ta
meas tran tlc find v(xcore.xcomp.tail) at=$&tc
meas tran tld find v(xcore.xcomp.tail) at=$&td
meas tran tl1 find v(xcore.xcomp.tail) at=$&tb
meas tran ap0 find v(atp) at=$&ta
meas tran apm find v(atp) at=$&td
meas tran ap1 find v(atp) at=$&tb
meas tran an0 find v(atn) at=$&ta
meas tran anm find v(atn) at=$&td
meas tran an1 find v(atn) at=$&tb
let vs3p = vp3a - vn3b
let vs3n = vp3b - vn3a
let vref_float_v = (vs3p + vs3n) / 2
* drift in uV/ns over 10 ns before the step (t3 - 15 to t3 - 5 ns) and after it (t3 + 35 to t3 + 45 ns)
let drift_p_pre_uvns = (cp0 - cpz) / 10 * 1e6
let drift_n_pre_uvns = (cn0 - cnz) / 10 * 1e6
let drift_cm_pre_uvns = (cp0 + cn0 - cpz - cnz) / 2 / 10 * 1e6
let drift_p_uvns = (cp1 - cpd) / 10 * 1e6
let drift_n_uvns = (cn1 - cnd) / 10 * 1e6
let drift_cm_uvns = (cp1 + cn1 - cpd - cnd) / 2 / 10 * 1e6
let drift_diff_uvns = (cp1 - cn1 - cpd + cnd) / 10 * 1e6
let drift_ap_uvns = (ap1 - apm) / 10 * 1e6
let drift_an_uvns = (an1 - anm) / 10 * 1e6
* the common mode's move per volt of the tail, and the common drift taken out at 45 ns
let k_tail = (cp1 + cn1 - cpd - cnd) / 2 / (tl1 - tld)
let cm_drift_mv = k_tail * (tl1 - tl0) * 1e3
let dvp = abs(cp1 - k_tail * (tl1 - tl0) - cp0)
let dvn = abs(cn1 - k_tail * (tl1 - tl0) - cn0)
* a side: Cu = |q| / (6 VREF'held), Ctot = 6 Cu VREF'float / |dv|
let cup = abs(qcp) / (6 * vs1p)
let cun = abs(qcn) / (6 * vs1n)
let cu_core_ff = (cup + cun) / 2 * 1e15
let ctot_p = 6 * cup * vs3p / dvp
let ctot_n = 6 * cun * vs3n / dvn
let cp_core_p_ff = (ctot_p - 16 * cup) * 1e15
let cp_core_n_ff = (ctot_n - 16 * cun) * 1e15
* the same read at 10 ns with its own common drift taken out: Cp there minus Cp at 45 ns, a side
let chk_p_ff = (6 * cup * vs3p / abs(cpc - k_tail * (tlc - tl0) - cp0) - ctot_p) * 1e15
let chk_n_ff = (6 * cun * vs3n / abs(cnc - k_tail * (tlc - tl0) - cn0) - ctot_n) * 1e15
* the array alone has no tail: its step as read at 45 ns (drift_ap_uvns, drift_an_uvns show it still)
let cuap = abs(qap) / (6 * vs1p)
let cuan = abs(qan) / (6 * vs1n)
let ctot_ap = 6 * cuap * vs3p / abs(ap1 - ap0)
let ctot_an = 6 * cuan * vs3n / abs(an1 - an0)
let cp_array_p_ff = (ctot_ap - 16 * cuap) * 1e15
let cp_array_n_ff = (ctot_an - 16 * cuan) * 1e15
* g from the mean of the two sides; the full scale g VREF' with the reference that the bottom plates
* swing between at the pins (the inputs meet the DAC's steps of VREF', not of the source's 1 V)
let g_core = 16 * (cup / ctot_p + cun / ctot_n) / 2
let gain_err_cp_pct = (1 / g_core - 1) * 100
let fullscale_v = g_core * vref_float_v
let cp_core_max_ff = cp_core_p_ff
if cp_core_n_ff > cp_core_p_ff
  let cp_core_max_ff = cp_core_n_ff
end
print cu_core_ff cp_core_max_ff cp_core_p_ff cp_core_n_ff cp_array_p_ff cp_array_n_ff g_core gain_err_cp_pct fullscale_v
print vrefp_pin_v vrefn_pin_v vref_held_v vref_float_v
print drift_p_pre_uvns drift_n_pre_uvns drift_cm_pre_uvns drift_p_uvns drift_n_uvns drift_cm_uvns drift_diff_uvns drift_ap_uvns drift_an_uvns
print k_tail cm_drift_mv chk_p_ff chk_n_ff
.endc
.end
