cdac12_weights: the 12-bit array's weights in LSB12, P and N sides and differential, from its extraction
* The paced-ladder architecture, section The 12-bit version (pl12), row pl12_cdac: every weight within
* 1 % of nominal on the extraction. Top plates held at 0.5 V; each bit switched alone from its sampling
* state and back, and the charge into each top plate integrated. A weight in LSB12 is 256 C_k / C_x:
* nominal 2048, 1024, 512, 256 for b3..b0 and 128 for r. C_x is taken from the string's full span on Cx.
.options method=gear reltol=1e-6
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 {vref}
vrefn vrefn 0 0
vtp topp 0 0.5
vtn topn 0 0.5
* b3: 1 -> 0 at 20 ns and back at 40; b2, b1, b0: 0 -> 1 at 60, 100, 140 and back 20 ns later;
* Cx across the span at 180 ns and back at 200; r: 0 -> 1 at 220 and back at 240
vb3 b3 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd})
vb2 b2 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0)
vb1 b1 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0)
vb0 b0 0 pwl(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
vxp xp 0 pwl(0 {vref} 180n {vref} 180.1n 0 200n 0 200.1n {vref})
vxn xn 0 pwl(0 0 180n 0 180.1n {vref} 200n {vref} 200.1n 0)
vr r 0 pwl(0 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)
xdut topp topn b3 b2 b1 b0 r xp xn vrefp vrefn vdd vss pl12_cdac
* charge delivered into each top plate: -i(source), integrated on 1 pF (v = pC); 1 Tohm keeps a DC path
fqp 0 qp vtp -1
cqp qp 0 1p
rqp qp 0 1e12
fqn 0 qn vtn -1
cqn qn 0 1p
rqn qn 0 1e12
.tran 0.05n 260n
.save v(qp) v(qn) v(vrefp)
.control
run
* settled readings just before each edge; each step is "the bit at 1" minus "the bit at 0", so that
* every weight has the sign of the P side's charge when its plate falls from VREFP to VREFN
meas tran p19 find v(qp) at=19.5n
meas tran p39 find v(qp) at=39.5n
meas tran p59 find v(qp) at=59.5n
meas tran p79 find v(qp) at=79.5n
meas tran p99 find v(qp) at=99.5n
meas tran p119 find v(qp) at=119.5n
meas tran p139 find v(qp) at=139.5n
meas tran p159 find v(qp) at=159.5n
meas tran p179 find v(qp) at=179.5n
meas tran p199 find v(qp) at=199.5n
meas tran p219 find v(qp) at=219.5n
meas tran p239 find v(qp) at=239.5n
meas tran n19 find v(qn) at=19.5n
meas tran n39 find v(qn) at=39.5n
meas tran n59 find v(qn) at=59.5n
meas tran n79 find v(qn) at=79.5n
meas tran n99 find v(qn) at=99.5n
meas tran n119 find v(qn) at=119.5n
meas tran n139 find v(qn) at=139.5n
meas tran n159 find v(qn) at=159.5n
meas tran n179 find v(qn) at=179.5n
meas tran n199 find v(qn) at=199.5n
meas tran n219 find v(qn) at=219.5n
meas tran n239 find v(qn) at=239.5n
* charge steps a side (pC for the reference's swing)
let p3 = p19 - p39
let p2 = p79 - p59
let p1 = p119 - p99
let p0 = p159 - p139
let px = p199 - p179
let pr = p239 - p219
let n3 = n19 - n39
let n2 = n79 - n59
let n1 = n119 - n99
let n0 = n159 - n139
let nx = n199 - n179
let nr = n239 - n219
* weights in LSB12: 256 C_k / C_x, the P side, the N side and the differential
let w3p_lsb12 = 256*p3/px
let w2p_lsb12 = 256*p2/px
let w1p_lsb12 = 256*p1/px
let w0p_lsb12 = 256*p0/px
let wrp_lsb12 = 256*pr/px
let w3n_lsb12 = 256*n3/nx
let w2n_lsb12 = 256*n2/nx
let w1n_lsb12 = 256*n1/nx
let w0n_lsb12 = 256*n0/nx
let wrn_lsb12 = 256*nr/nx
let w3_lsb12 = 256*(p3 - n3)/(px - nx)
let w2_lsb12 = 256*(p2 - n2)/(px - nx)
let w1_lsb12 = 256*(p1 - n1)/(px - nx)
let w0_lsb12 = 256*(p0 - n0)/(px - nx)
let wr_lsb12 = 256*(pr - nr)/(px - nx)
* relative errors against nominal, in %, and the worst of the fifteen
let e3p = 100*abs(w3p_lsb12/2048 - 1)
let e2p = 100*abs(w2p_lsb12/1024 - 1)
let e1p = 100*abs(w1p_lsb12/512 - 1)
let e0p = 100*abs(w0p_lsb12/256 - 1)
let erp = 100*abs(wrp_lsb12/128 - 1)
let e3n = 100*abs(w3n_lsb12/2048 - 1)
let e2n = 100*abs(w2n_lsb12/1024 - 1)
let e1n = 100*abs(w1n_lsb12/512 - 1)
let e0n = 100*abs(w0n_lsb12/256 - 1)
let ern = 100*abs(wrn_lsb12/128 - 1)
let e3 = 100*abs(w3_lsb12/2048 - 1)
let e2 = 100*abs(w2_lsb12/1024 - 1)
let e1 = 100*abs(w1_lsb12/512 - 1)
let e0 = 100*abs(w0_lsb12/256 - 1)
let er = 100*abs(wr_lsb12/128 - 1)
let ev = unitvec(15)
let ev[0] = e3p
let ev[1] = e2p
let ev[2] = e1p
let ev[3] = e0p
let ev[4] = erp
let ev[5] = e3n
let ev[6] = e2n
let ev[7] = e1n
let ev[8] = e0n
let ev[9] = ern
let ev[10] = e3
let ev[11] = e2
let ev[12] = e1
let ev[13] = e0
let ev[14] = er
let cdac12_werr_pct = vecmax(ev)
* Cx a side in fF: the charge step over the string's span, per volt of reference
meas tran vr find v(vrefp) at=19.5n
let cxp_ff = 1000*abs(px)/vr
let cxn_ff = 1000*abs(nx)/vr
print w3p_lsb12 w2p_lsb12 w1p_lsb12 w0p_lsb12 wrp_lsb12
print w3n_lsb12 w2n_lsb12 w1n_lsb12 w0n_lsb12 wrn_lsb12
print w3_lsb12 w2_lsb12 w1_lsb12 w0_lsb12 wr_lsb12
print cxp_ff cxn_ff
print cdac12_werr_pct
.endc
.end
