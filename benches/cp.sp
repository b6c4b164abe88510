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

.csparam t1v = {t1}
.csparam tfv = {tf}
.csparam t3v = {t3}
.csparam vrefv = {vref}
.control
run
* charges taken while held (t1 - 5 ns to t1 + 45 ns)
let ta = t1v - 5n
let tb = t1v + 45n
meas tran qcp integ i(vqp) from=$&ta to=$&tb
meas tran qcn integ i(vqn) from=$&ta to=$&tb
meas tran qap integ i(vqa) from=$&ta to=$&tb
meas tran qan integ i(vqb) from=$&ta to=$&tb
* floating steps (t3 - 5 ns to t3 + 45 ns)
let ta = t3v - 5n
let tb = t3v + 45n
meas tran cp0 find v(xcore.topp) at=$&ta
meas tran cp1 find v(xcore.topp) at=$&tb
meas tran cn0 find v(xcore.topn) at=$&ta
meas tran cn1 find v(xcore.topn) at=$&tb
meas tran ap0 find v(atp) at=$&ta
meas tran ap1 find v(atp) at=$&tb
meas tran an0 find v(atn) at=$&ta
meas tran an1 find v(atn) at=$&tb
* a side: Cu = |q| / (6 VREF), Ctot = |q| / |dv|
let cu_core_ff = (abs(qcp) + abs(qcn)) / 2 / (6 * vrefv) * 1e15
let ctot_p = abs(qcp) / abs(cp1 - cp0)
let ctot_n = abs(qcn) / abs(cn1 - cn0)
let cp_core_p_ff = (ctot_p - 16 * abs(qcp) / (6 * vrefv)) * 1e15
let cp_core_n_ff = (ctot_n - 16 * abs(qcn) / (6 * vrefv)) * 1e15
let ctot_ap = abs(qap) / abs(ap1 - ap0)
let ctot_an = abs(qan) / abs(an1 - an0)
let cp_array_p_ff = (ctot_ap - 16 * abs(qap) / (6 * vrefv)) * 1e15
let cp_array_n_ff = (ctot_an - 16 * abs(qan) / (6 * vrefv)) * 1e15
* g from the mean of the two sides
let g_core = 16 * (abs(qcp) / ctot_p + abs(qcn) / ctot_n) / 2 / (6 * vrefv)
let gain_err_cp_pct = (1 / g_core - 1) * 100
let fullscale_v = g_core * vrefv
let cp_core_max_ff = cp_core_p_ff
if cp_core_n_ff > cp_core_p_ff
  let cp_core_max_ff = cp_core_n_ff
end
print cu_core_ff cp_core_max_ff cp_core_p_ff cp_core_n_ff cp_array_p_ff cp_array_n_ff g_core gain_err_cp_pct fullscale_v
.endc
.end
