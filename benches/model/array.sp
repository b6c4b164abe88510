model array: bit weights, sampling capacitance and string settling by a charge run on pl_core
.include $ROOT/design/pl_core.spice
.param t1 = 20n
.param t2 = 50n
.param tf = 80n
* floating steps: bit 3, 2, 1, 0 at tb0 + 60n k and back 30 ns later; the strings at ts
.param tb0 = 100n
.param ts = 340n
.param tend = 420n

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

* sampling state (b = 1000, string code 0: sm0, sm1, sl0), then each bit alone away from it and back
vb3 b3 0 pwl(0 {vdd} {t1} {vdd} {t1+0.1n} 0 {t2} 0 {t2+0.1n} {vdd} {tb0} {vdd} {tb0+0.1n} 0 {tb0+30n} 0 {tb0+30.1n} {vdd})
vb2 b2 0 pwl(0 0 {tb0+60n} 0 {tb0+60.1n} {vdd} {tb0+90n} {vdd} {tb0+90.1n} 0)
vb1 b1 0 pwl(0 0 {tb0+120n} 0 {tb0+120.1n} {vdd} {tb0+150n} {vdd} {tb0+150.1n} 0)
vb0 b0 0 pwl(0 0 {tb0+180n} 0 {tb0+180.1n} {vdd} {tb0+210n} {vdd} {tb0+210.1n} 0)
* code 0 -> 32: sm0, sm1 open and sm4, sm5 close (sl0 stays): break before make by 0.1 ns
vsm01 sm01 0 pwl(0 {vdd} {ts} {vdd} {ts+0.1n} 0)
vsm45 sm45 0 pwl(0 0 {ts+0.1n} 0 {ts+0.2n} {vdd})
vsl0 sl0 0 {vdd}
vt4 trim4 0 {vdd}
xcore vinp vinn vrefp vrefn 0 0 0 0 b3 b2 b1 b0
+ sm01 sm01 0 0 sm45 sm45 0 0 0 sl0 0 0 0 0 0 0 0 0
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core

* the bench's hold: ideal switches to 0.5 V (1 ohm on, 1e15 ohm off)
vhold hold 0 pwl(0 1 {tf} 1 {tf+0.1n} 0)
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
vcm cm 0 0.5
vqp cm qp 0
vqn cm qn 0
sp qp xcore.topp hold 0 swh
sn qn xcore.topn hold 0 swh

.options method=gear reltol=1e-4
.tran 0.1n {tend} 0 0.2n
.save v(xcore.topp) v(xcore.topn) v(xcore.xp) v(xcore.xn) v(vrefp) v(vrefn) i(vqp) i(vqn)

.csparam t1v = {t1}
.csparam tb0v = {tb0}
.csparam tsv = {ts}
.csparam tendv = {tend}
.control
run
let diff = v(xcore.topp) - v(xcore.topn)
* the reference at the array's pins, static, before anything switches
meas tran vrp find v(vrefp) at=15n
meas tran vrn find v(vrefn) at=15n
let vref_a = vrp - vrn
* MSB charge while held (t1 - 2 ns to t1 + 28 ns), a side
let ta = t1v - 2n
let tb = t1v + 28n
meas tran q3p integ i(vqp) from=$&ta to=$&tb
meas tran q3n integ i(vqn) from=$&ta to=$&tb
* floating: diff and topp just before each bit moves and 28 ns after
let w = vector(4)
let dtp = vector(4)
let k = 0
while k < 4
  let ta = tb0v + 60n * k - 1n
  let tb = tb0v + 60n * k + 28n
  meas tran d0 find diff at=$&ta
  meas tran d1 find diff at=$&tb
  meas tran p0 find v(xcore.topp) at=$&ta
  meas tran p1 find v(xcore.topp) at=$&tb
  let w[3 - k] = abs(d1 - d0) / (2 * vref_a)
  let dtp[3 - k] = p1 - p0
  let k = k + 1
end
* a side's total capacitance from the MSB: q = 8 Cu VREF' held, dv = 8 Cu VREF' / Cs floating
let cs_p = abs(q3p) / abs(dtp[3])
let cs_n = abs(q3n) / abs(dtp[3])
let cs_f = (cs_p + cs_n) / 2
let cu_f = (abs(q3p) + abs(q3n)) / 2 / (8 * vref_a)
* the strings' step: weight of the extra unit, and the time constant of the outputs
let ta = tsv - 1n
let tb = tendv - 1n
meas tran s0 find diff at=$&ta
meas tran s1 find diff at=$&tb
meas tran xp0 find v(xcore.xp) at=$&ta
meas tran xp1 find v(xcore.xp) at=$&tb
meas tran xn0 find v(xcore.xn) at=$&ta
meas tran xn1 find v(xcore.xn) at=$&tb
let wx = (s1 - s0) / ((xp1 - xp0) - (xn1 - xn0))
* tau from the error at 10 and 25 ns after the select edge, the slower side
let ta = tsv + 10n
let tb = tsv + 25n
meas tran xpa find v(xcore.xp) at=$&ta
meas tran xpb find v(xcore.xp) at=$&tb
meas tran xna find v(xcore.xn) at=$&ta
meas tran xnb find v(xcore.xn) at=$&tb
let tau_p = 15n / ln(abs(xpa - xp1) / abs(xpb - xp1))
let tau_n = 15n / ln(abs(xna - xn1) / abs(xnb - xn1))
let tau_s = tau_p
if tau_n > tau_p
  let tau_s = tau_n
end
let w0 = w[0]
let w1 = w[1]
let w2 = w[2]
let w3 = w[3]
let cp_f = cs_f - 16 * cu_f
print vref_a w0 w1 w2 w3 wx cs_f cu_f cp_f tau_p tau_n tau_s
.endc
.end
