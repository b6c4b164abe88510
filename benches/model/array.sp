model array: each side's charge model (bits, string step, top-plate charge against voltage) by held runs on pl_core; floating steps beside it
.include $ROOT/design/pl_core.spice
* held runs (both top plates on ideal sources through the bench's hold):
*   bit 3 away from the sampling state at th + 0, back 30 ns later; bits 2, 1, 0 likewise at th + 60n k
*   the strings from code 0 to 32 at tx, back at tx + 80n
*   the top-plate sweep: topp = 0.5 + x, topn = 0.5 - x, a 0.05 V staircase from topp = 0.05 (at tq)
*   to 0.95, 10 ns a step, the core in its conversion state (smp, bst, cal, strobe low)
* floating runs after the hold opens at tf: bit 3, 2, 1, 0 at tb0 + 60n k and back 30 ns later; the
* strings at ts (cross-check of the weights, and the strings' time constant)
.param th = 20n
.param tx = 260n
.param tq = 440n
.param tf = 680n
.param tb0 = 700n
.param ts = 940n
.param tend = 1020n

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

* sampling state (b = 1000, string code 0: sm0, sm1, sl0); each bit alone away from it and back, held
* and then floating
vb3 b3 0 pwl(0 {vdd} {th} {vdd} {th+0.1n} 0 {th+30n} 0 {th+30.1n} {vdd}
+ {tb0} {vdd} {tb0+0.1n} 0 {tb0+30n} 0 {tb0+30.1n} {vdd})
vb2 b2 0 pwl(0 0 {th+60n} 0 {th+60.1n} {vdd} {th+90n} {vdd} {th+90.1n} 0
+ {tb0+60n} 0 {tb0+60.1n} {vdd} {tb0+90n} {vdd} {tb0+90.1n} 0)
vb1 b1 0 pwl(0 0 {th+120n} 0 {th+120.1n} {vdd} {th+150n} {vdd} {th+150.1n} 0
+ {tb0+120n} 0 {tb0+120.1n} {vdd} {tb0+150n} {vdd} {tb0+150.1n} 0)
vb0 b0 0 pwl(0 0 {th+180n} 0 {th+180.1n} {vdd} {th+210n} {vdd} {th+210.1n} 0
+ {tb0+180n} 0 {tb0+180.1n} {vdd} {tb0+210n} {vdd} {tb0+210.1n} 0)
* code 0 -> 32: sm0, sm1 open and sm4, sm5 close (sl0 stays), break before make by 0.1 ns; back at
* tx + 80n the same way round
vsm01 sm01 0 pwl(0 {vdd} {tx} {vdd} {tx+0.1n} 0 {tx+80.1n} 0 {tx+80.2n} {vdd} {ts} {vdd} {ts+0.1n} 0)
vsm45 sm45 0 pwl(0 0 {tx+0.1n} 0 {tx+0.2n} {vdd} {tx+80n} {vdd} {tx+80.1n} 0 {ts+0.1n} 0 {ts+0.2n} {vdd})
vsl0 sl0 0 {vdd}
vt4 trim4 0 {vdd}
xcore vinp vinn vrefp vrefn 0 0 0 0 b3 b2 b1 b0
+ sm01 sm01 0 0 sm45 sm45 0 0 0 sl0 0 0 0 0 0 0 0 0
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core

* the bench's hold: ideal switches (1 ohm on, 1e15 ohm off) to the top plates' sources, 0.5 V but in
* the sweep: down to 0.05 V (topp; topn to 0.95 V) over 20 ns, then 19 levels of 0.05 V, 1 ns edges,
* then back to 0.5 V over 20 ns
vhold hold 0 pwl(0 1 {tf} 1 {tf+0.1n} 0)
.model swh sw vt=0.5 vh=0.1 ron=1 roff=1e15
vxsw xsw 0 pwl(0 0 {tq-20n} 0 {tq} -0.45 {tq+10n} -0.45 {tq+10n+1n} -0.40 {tq+20n} -0.40
+ {tq+20n+1n} -0.35 {tq+30n} -0.35 {tq+30n+1n} -0.30 {tq+40n} -0.30 {tq+40n+1n} -0.25 {tq+50n} -0.25
+ {tq+50n+1n} -0.20 {tq+60n} -0.20 {tq+60n+1n} -0.15 {tq+70n} -0.15 {tq+70n+1n} -0.10 {tq+80n} -0.10
+ {tq+80n+1n} -0.05 {tq+90n} -0.05 {tq+90n+1n} 0.00 {tq+100n} 0.00 {tq+100n+1n} 0.05 {tq+110n} 0.05
+ {tq+110n+1n} 0.10 {tq+120n} 0.10 {tq+120n+1n} 0.15 {tq+130n} 0.15 {tq+130n+1n} 0.20 {tq+140n} 0.20
+ {tq+140n+1n} 0.25 {tq+150n} 0.25 {tq+150n+1n} 0.30 {tq+160n} 0.30 {tq+160n+1n} 0.35 {tq+170n} 0.35
+ {tq+170n+1n} 0.40 {tq+180n} 0.40 {tq+180n+1n} 0.45 {tq+190n} 0.45 {tq+210n} 0)
bcp cp 0 v = 0.5 + v(xsw)
bcn cn 0 v = 0.5 - v(xsw)
vqp cp qp 0
vqn cn qn 0
* charge meters: the current into each top plate copied into 1 pF, so that v(qmp) is the charge in pC.
* The simulator integrates the meter as it integrates the core's own charges; meas integ over the
* saved current points missed 4 % of the sweep's steps and 0.4 to 0.7 % of the bits' (a trapezoid over
* the narrow spikes of gear's currents); 1e15 ohm only gives the operating point a path, and .ic starts
* each meter at zero
fmp 0 qmp vqp 1
cmp qmp 0 1p
rmp qmp 0 1e15
fmn 0 qmn vqn 1
cmn qmn 0 1p
rmn qmn 0 1e15
.ic v(qmp)=0 v(qmn)=0
sp qp xcore.topp hold 0 swh
sn qn xcore.topn hold 0 swh

.options method=gear reltol=1e-4
.tran 0.1n {tend} 0 0.2n
.save v(qmp) v(qmn) v(xcore.topp) v(xcore.topn) v(xcore.xp) v(xcore.xn) v(vrefp) v(vrefn) v(cp) v(cn)

.csparam thv = {th}
.csparam txv = {tx}
.csparam tqv = {tq}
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
* ---- held: each bit's charge a side (th + 60n k - 2 ns to + 28 ns); q into the top plate is
* -C dv_bottom: bit 3 leaves the sampling state (P bottom up by VREF', N down), bits 2..0 enter it
* (P bottom down, N up)
let cbp = vector(4)
let cbn = vector(4)
let k = 0
while k < 4
  let ta = thv + 60n * k - 2n
  let tb = thv + 60n * k + 28n
  meas tran qp0 find v(qmp) at=$&ta
  meas tran qp1 find v(qmp) at=$&tb
  meas tran qn0 find v(qmn) at=$&ta
  meas tran qn1 find v(qmn) at=$&tb
  let qp = (qp1 - qp0) * 1p
  let qn = (qn1 - qn0) * 1p
  if k eq 0
    let cbp[3] = -qp / vref_a
    let cbn[3] = qn / vref_a
  else
    let cbp[3 - k] = qp / vref_a
    let cbn[3 - k] = -qn / vref_a
  end
  let k = k + 1
end
* ---- held: the strings' step 0 -> 32 (tx - 2 ns to + 78 ns, ten time constants and more)
let ta = txv - 2n
let tb = txv + 78n
meas tran qxp0 find v(qmp) at=$&ta
meas tran qxp1 find v(qmp) at=$&tb
meas tran qxn0 find v(qmn) at=$&ta
meas tran qxn1 find v(qmn) at=$&tb
let qxp = (qxp1 - qxp0) * 1p
let qxn = (qxn1 - qxn0) * 1p
meas tran hxp0 find v(xcore.xp) at=$&ta
meas tran hxp1 find v(xcore.xp) at=$&tb
meas tran hxn0 find v(xcore.xn) at=$&ta
meas tran hxn1 find v(xcore.xn) at=$&tb
let cx_p = -qxp / (hxp1 - hxp0)
let cx_n = -qxn / (hxn1 - hxn0)
* ---- held sweep: each meter at the end of level i (tq + 10n i + 9.5n), topp = 0.05 + 0.05 i,
* topn = 0.95 - 0.05 i; tables a side against the plate's own voltage, counted from the plate at 0.5 V
* (i = 9)
let qsp = vector(19)
let qsn = vector(19)
let vsp = vector(19)
let vsn = vector(19)
let i = 0
while i < 19
  let tb = tqv + 10n * i + 9.5n
  meas tran q1 find v(qmp) at=$&tb
  meas tran q2 find v(qmn) at=$&tb
  meas tran v1 find v(xcore.topp) at=$&tb
  meas tran v2 find v(xcore.topn) at=$&tb
  let qsp[i] = q1 * 1p
  let qsn[18 - i] = q2 * 1p
  let vsp[i] = v1
  let vsn[18 - i] = v2
  let i = i + 1
end
let q9p = qsp[9]
let q9n = qsn[9]
* the plates' own voltages at each level, against the table's 0.05 + 0.05 i (the hold's drop)
let verr = 0
let i = 0
while i < 19
  let e1 = abs(vsp[i] - (0.05 + 0.05 * i))
  let e2 = abs(vsn[i] - (0.05 + 0.05 * i))
  if e1 > verr
    let verr = e1
  end
  if e2 > verr
    let verr = e2
  end
  let i = i + 1
end
* ---- floating: diff and each top plate just before each bit moves and 28 ns after (fl_*: the
* charge model's cross-check in benches/model/params.py)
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
  meas tran n0 find v(xcore.topn) at=$&ta
  meas tran n1 find v(xcore.topn) at=$&tb
  let w[3 - k] = abs(d1 - d0) / (2 * vref_a)
  let dtp[3 - k] = p1 - p0
  let j = 3 - k
  echo "fl_p0_$&j = $&p0"
  echo "fl_p1_$&j = $&p1"
  echo "fl_n0_$&j = $&n0"
  echo "fl_n1_$&j = $&n1"
  let k = k + 1
end
* a side's total capacitance from the MSB: q = 8 Cu VREF' held, dv = 8 Cu VREF' / Cs floating
let q3p = cbp[3] * vref_a
let q3n = cbn[3] * vref_a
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
print vref_a w0 w1 w2 w3 wx cs_f cu_f cp_f tau_p tau_n tau_s cx_p cx_n verr
let k = 0
while k < 4
  let a = cbp[k]
  let b = cbn[k]
  echo "cb_p_$&k = $&a"
  echo "cb_n_$&k = $&b"
  let k = k + 1
end
let i = 0
while i < 19
  let a = qsp[i] - q9p
  let b = qsn[i] - q9n
  echo "qt_p_$&i = $&a"
  echo "qt_n_$&i = $&b"
  let i = i + 1
end
.endc
.end
