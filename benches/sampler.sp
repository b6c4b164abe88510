* pl_sampler: near-Nyquist tone sampled at 2 MS/s, 64 coherent samples (31 cycles), held values to a file
* Frame of 14 cycles of 28 MHz (500 ns): smp high from c0 to the rising edge of c3, bst from c1 to c3
* (falling 30 ps after smp). Frame 0 warms up; frames 1..64 give the samples. The held differential
* value is read 5 ns after each smp fall (d5) and 360 ns after it (d360, end of conversion); the common
* mode at 5 ns (cm5). benches/sampler_post.py computes the figures from sampler_out.txt.
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param tclk={1/28e6} tfr=500n tf0=10n fin={31/64*2e6}

* supply through 1 ohm
vsup vdd0 0 {vdd}
rsup vdd0 vdd 1
* the -1 dBFS tone, 0.891 V differential peak at 0.5 V common mode, each side through 100 ohm
vsp sp 0 sin(0.5 0.4455 {fin} 0 0 0)
vsn sn 0 sin(0.5 -0.4455 {fin} 0 0 0)
rsp sp vinp 100
rsn sn vinn 100
* vmid from the resistor string: 0.5 V behind about 6 kohm
vvm vm0 0 0.5
rvm vm0 vmid 6k
* controller signals, 0.1 ns edges
vsmp smp 0 pulse(0 {vdd} {tf0} 0.1n 0.1n {3*tclk-0.1n} {tfr})
vbst bst 0 pulse(0 {vdd} {tf0+tclk} 0.1n 0.1n {2*tclk-0.1n+30p} {tfr})
vcal cal 0 0

xdut vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
* load (labelled, ideal): the array's 16 units of 80 fF plus its parasitic, 1.34 pF a side
cloadp topp 0 1.34p
cloadn topn 0 1.34p

.save v(vinp) v(vinn) v(topp) v(topn) v(vmid) v(vdd) v(vdd0) i(vsup)
.save v(xdut.smpn) v(xdut.smpb) v(xdut.phbn) v(xdut.phbn0) v(xdut.phb) v(xdut.calb) v(xdut.caln) v(xdut.kb)
.save v(xdut.gp) v(xdut.ctp) v(xdut.cbp) v(xdut.pp) v(xdut.qp) v(xdut.pqp) v(xdut.xgp) v(xdut.xqp)
.save v(xdut.gn) v(xdut.ctn) v(xdut.cbn) v(xdut.pn) v(xdut.qn) v(xdut.pqn) v(xdut.xgn) v(xdut.xqn)

.control
tran 0.1n 32.52u 0 0.5n
* held values: smp falls (50 %) at tf0 + k tfr + 3 tclk + 0.05 ns
* average supply current over the 64 sampled frames (the vin sources' charge is not in it)
meas tran ivdd avg i(vsup) from=510n to=32.51u > /dev/null
let i_vdd_ua = -ivdd/1u
print i_vdd_ua
let vd = v(topp) - v(topn)
let d5 = vector(64)
let d360 = vector(64)
let cm5 = vector(64)
let k = 0
while k < 64
  let ts = 10n + (k+1)*500n + 3/28e6 + 0.05n
  let tr = ts + 5n
  meas tran m1 find vd at=$&tr > /dev/null
  meas tran m2 find v(topp) at=$&tr > /dev/null
  meas tran m3 find v(topn) at=$&tr > /dev/null
  let tr = ts + 360n
  meas tran m4 find vd at=$&tr > /dev/null
  let d5[k] = m1
  let cm5[k] = (m2 + m3)/2
  let d360[k] = m4
  let k = k + 1
end
* oxide and junction check over the whole run, every device of the sampler but its logic gates:
* gate to drain, source and bulk (vox_max_v); drain and source to bulk (vjx_max_v); vox_boot_v: only the
* pairs with a node of the bootstrap (g, q, ct, cb, p, pq, xg, xq); vox_sw_v: the boosted switch MN alone;
* vct_max_v: the highest bootstrap node ct (its n-well to substrate)
let ox = vector(70)
let ox[0] = vecmax(abs(v(xdut.gp)-v(topp)))
let ox[1] = vecmax(abs(v(xdut.gp)-v(vinp)))
let ox[2] = vecmax(abs(v(xdut.gp)-v(xdut.cbp)))
let ox[3] = vecmax(abs(v(xdut.smpn)-v(topp)))
let ox[4] = vecmax(abs(v(xdut.smpn)-v(vinp)))
let ox[5] = vecmax(abs(v(xdut.smpn)-v(vdd)))
let ox[6] = vecmax(abs(v(xdut.qp)-v(xdut.ctp)))
let ox[7] = vecmax(abs(v(xdut.qp)-v(vdd)))
let ox[8] = vecmax(abs(v(xdut.phbn0)-v(xdut.cbp)))
let ox[9] = vecmax(abs(v(xdut.phbn0)-0))
let ox[10] = vecmax(abs(v(xdut.qp)-v(xdut.cbp)))
let ox[11] = vecmax(abs(v(xdut.qp)-v(vinp)))
let ox[12] = vecmax(abs(v(xdut.pp)-v(xdut.gp)))
let ox[13] = vecmax(abs(v(xdut.pp)-v(xdut.ctp)))
let ox[14] = vecmax(abs(v(xdut.smpb)-v(xdut.pp)))
let ox[15] = vecmax(abs(v(xdut.smpb)-v(vdd)))
let ox[16] = vecmax(abs(v(xdut.smpb)-v(xdut.cbp)))
let ox[17] = vecmax(abs(v(xdut.smpb)-0))
let ox[18] = vecmax(abs(v(xdut.gp)-v(xdut.pp)))
let ox[19] = vecmax(abs(v(vdd)-v(xdut.gp)))
let ox[20] = vecmax(abs(v(vdd)-v(xdut.xgp)))
let ox[21] = vecmax(abs(v(vdd)-v(xdut.cbp)))
let ox[22] = vecmax(abs(v(xdut.smpn)-v(xdut.xgp)))
let ox[23] = vecmax(abs(v(xdut.smpn)-0))
let ox[24] = vecmax(abs(v(xdut.pqp)-v(xdut.qp)))
let ox[25] = vecmax(abs(v(xdut.pqp)-v(xdut.ctp)))
let ox[26] = vecmax(abs(v(xdut.phb)-v(xdut.pqp)))
let ox[27] = vecmax(abs(v(xdut.phb)-v(vdd)))
let ox[28] = vecmax(abs(v(xdut.phb)-v(xdut.cbp)))
let ox[29] = vecmax(abs(v(xdut.phb)-0))
let ox[30] = vecmax(abs(v(xdut.qp)-v(xdut.pqp)))
let ox[31] = vecmax(abs(v(vdd)-v(xdut.qp)))
let ox[32] = vecmax(abs(v(vdd)-v(xdut.xqp)))
let ox[33] = vecmax(abs(v(xdut.phbn)-v(xdut.xqp)))
let ox[34] = vecmax(abs(v(xdut.phbn)-0))
let ox[35] = vecmax(abs(v(xdut.calb)-v(topp)))
let ox[36] = vecmax(abs(v(xdut.calb)-v(vmid)))
let ox[37] = vecmax(abs(v(xdut.calb)-v(xdut.kb)))
let ox[38] = vecmax(abs(v(xdut.caln)-v(topp)))
let ox[39] = vecmax(abs(v(xdut.caln)-v(vmid)))
let ox[40] = vecmax(abs(v(xdut.caln)-v(vdd)))
let ox[41] = vecmax(abs(v(xdut.gn)-v(topn)))
let ox[42] = vecmax(abs(v(xdut.gn)-v(vinn)))
let ox[43] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let ox[44] = vecmax(abs(v(xdut.smpn)-v(topn)))
let ox[45] = vecmax(abs(v(xdut.smpn)-v(vinn)))
let ox[46] = vecmax(abs(v(xdut.qn)-v(xdut.ctn)))
let ox[47] = vecmax(abs(v(xdut.qn)-v(vdd)))
let ox[48] = vecmax(abs(v(xdut.phbn0)-v(xdut.cbn)))
let ox[49] = vecmax(abs(v(xdut.qn)-v(xdut.cbn)))
let ox[50] = vecmax(abs(v(xdut.qn)-v(vinn)))
let ox[51] = vecmax(abs(v(xdut.pn)-v(xdut.gn)))
let ox[52] = vecmax(abs(v(xdut.pn)-v(xdut.ctn)))
let ox[53] = vecmax(abs(v(xdut.smpb)-v(xdut.pn)))
let ox[54] = vecmax(abs(v(xdut.smpb)-v(xdut.cbn)))
let ox[55] = vecmax(abs(v(xdut.gn)-v(xdut.pn)))
let ox[56] = vecmax(abs(v(vdd)-v(xdut.gn)))
let ox[57] = vecmax(abs(v(vdd)-v(xdut.xgn)))
let ox[58] = vecmax(abs(v(vdd)-v(xdut.cbn)))
let ox[59] = vecmax(abs(v(xdut.smpn)-v(xdut.xgn)))
let ox[60] = vecmax(abs(v(xdut.pqn)-v(xdut.qn)))
let ox[61] = vecmax(abs(v(xdut.pqn)-v(xdut.ctn)))
let ox[62] = vecmax(abs(v(xdut.phb)-v(xdut.pqn)))
let ox[63] = vecmax(abs(v(xdut.phb)-v(xdut.cbn)))
let ox[64] = vecmax(abs(v(xdut.qn)-v(xdut.pqn)))
let ox[65] = vecmax(abs(v(vdd)-v(xdut.qn)))
let ox[66] = vecmax(abs(v(vdd)-v(xdut.xqn)))
let ox[67] = vecmax(abs(v(xdut.phbn)-v(xdut.xqn)))
let ox[68] = vecmax(abs(v(xdut.calb)-v(topn)))
let ox[69] = vecmax(abs(v(xdut.caln)-v(topn)))
let jx = vector(44)
let jx[0] = vecmax(abs(v(topp)-v(xdut.cbp)))
let jx[1] = vecmax(abs(v(vinp)-v(xdut.cbp)))
let jx[2] = vecmax(abs(v(topp)-v(vdd)))
let jx[3] = vecmax(abs(v(vinp)-v(vdd)))
let jx[4] = vecmax(abs(v(vdd)-v(xdut.ctp)))
let jx[5] = vecmax(abs(v(xdut.cbp)-0))
let jx[6] = vecmax(abs(v(xdut.gp)-v(xdut.ctp)))
let jx[7] = vecmax(abs(v(xdut.pp)-v(vdd)))
let jx[8] = vecmax(abs(v(xdut.pp)-0))
let jx[9] = vecmax(abs(v(xdut.pp)-v(xdut.cbp)))
let jx[10] = vecmax(abs(v(xdut.gp)-v(xdut.cbp)))
let jx[11] = vecmax(abs(v(xdut.xgp)-v(xdut.cbp)))
let jx[12] = vecmax(abs(v(xdut.xgp)-0))
let jx[13] = vecmax(abs(v(xdut.qp)-v(xdut.ctp)))
let jx[14] = vecmax(abs(v(xdut.pqp)-v(vdd)))
let jx[15] = vecmax(abs(v(xdut.pqp)-0))
let jx[16] = vecmax(abs(v(xdut.pqp)-v(xdut.cbp)))
let jx[17] = vecmax(abs(v(xdut.qp)-v(xdut.cbp)))
let jx[18] = vecmax(abs(v(xdut.xqp)-v(xdut.cbp)))
let jx[19] = vecmax(abs(v(xdut.xqp)-0))
let jx[20] = vecmax(abs(v(topp)-v(xdut.kb)))
let jx[21] = vecmax(abs(v(vmid)-v(xdut.kb)))
let jx[22] = vecmax(abs(v(vmid)-v(vdd)))
let jx[23] = vecmax(abs(v(topn)-v(xdut.cbn)))
let jx[24] = vecmax(abs(v(vinn)-v(xdut.cbn)))
let jx[25] = vecmax(abs(v(topn)-v(vdd)))
let jx[26] = vecmax(abs(v(vinn)-v(vdd)))
let jx[27] = vecmax(abs(v(vdd)-v(xdut.ctn)))
let jx[28] = vecmax(abs(v(xdut.cbn)-0))
let jx[29] = vecmax(abs(v(xdut.gn)-v(xdut.ctn)))
let jx[30] = vecmax(abs(v(xdut.pn)-v(vdd)))
let jx[31] = vecmax(abs(v(xdut.pn)-0))
let jx[32] = vecmax(abs(v(xdut.pn)-v(xdut.cbn)))
let jx[33] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let jx[34] = vecmax(abs(v(xdut.xgn)-v(xdut.cbn)))
let jx[35] = vecmax(abs(v(xdut.xgn)-0))
let jx[36] = vecmax(abs(v(xdut.qn)-v(xdut.ctn)))
let jx[37] = vecmax(abs(v(xdut.pqn)-v(vdd)))
let jx[38] = vecmax(abs(v(xdut.pqn)-0))
let jx[39] = vecmax(abs(v(xdut.pqn)-v(xdut.cbn)))
let jx[40] = vecmax(abs(v(xdut.qn)-v(xdut.cbn)))
let jx[41] = vecmax(abs(v(xdut.xqn)-v(xdut.cbn)))
let jx[42] = vecmax(abs(v(xdut.xqn)-0))
let jx[43] = vecmax(abs(v(topn)-v(xdut.kb)))
let sw = vector(6)
let sw[0] = vecmax(abs(v(xdut.gp)-v(topp)))
let sw[1] = vecmax(abs(v(xdut.gp)-v(vinp)))
let sw[2] = vecmax(abs(v(xdut.gp)-v(xdut.cbp)))
let sw[3] = vecmax(abs(v(xdut.gn)-v(topn)))
let sw[4] = vecmax(abs(v(xdut.gn)-v(vinn)))
let sw[5] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let ct = vector(2)
let ct[0] = vecmax(v(xdut.ctp))
let ct[1] = vecmax(v(xdut.ctn))
let ob = vector(50)
let ob[0] = ox[0]
let ob[1] = ox[1]
let ob[2] = ox[2]
let ob[3] = ox[6]
let ob[4] = ox[7]
let ob[5] = ox[8]
let ob[6] = ox[10]
let ob[7] = ox[11]
let ob[8] = ox[12]
let ob[9] = ox[13]
let ob[10] = ox[14]
let ob[11] = ox[16]
let ob[12] = ox[18]
let ob[13] = ox[19]
let ob[14] = ox[20]
let ob[15] = ox[21]
let ob[16] = ox[22]
let ob[17] = ox[24]
let ob[18] = ox[25]
let ob[19] = ox[26]
let ob[20] = ox[28]
let ob[21] = ox[30]
let ob[22] = ox[31]
let ob[23] = ox[32]
let ob[24] = ox[33]
let ob[25] = ox[41]
let ob[26] = ox[42]
let ob[27] = ox[43]
let ob[28] = ox[46]
let ob[29] = ox[47]
let ob[30] = ox[48]
let ob[31] = ox[49]
let ob[32] = ox[50]
let ob[33] = ox[51]
let ob[34] = ox[52]
let ob[35] = ox[53]
let ob[36] = ox[54]
let ob[37] = ox[55]
let ob[38] = ox[56]
let ob[39] = ox[57]
let ob[40] = ox[58]
let ob[41] = ox[59]
let ob[42] = ox[60]
let ob[43] = ox[61]
let ob[44] = ox[62]
let ob[45] = ox[63]
let ob[46] = ox[64]
let ob[47] = ox[65]
let ob[48] = ox[66]
let ob[49] = ox[67]
let vox_max_v = vecmax(ox)
let vox_boot_v = vecmax(ob)
let vox_sw_v = vecmax(sw)
let vjx_max_v = vecmax(jx)
let vct_max_v = vecmax(ct)
let vdd_v = vecmax(v(vdd0))
* the boosted switch's largest gate-oxide voltage as a share of VDD (design-review case: no oxide beyond VDD)
let vox_sw_ratio = vox_sw_v / vdd_v
print vox_max_v vox_boot_v vox_sw_v vjx_max_v vct_max_v vdd_v vox_sw_ratio
set wr_singlescale
set wr_vecnames
setplot new
let idx = vector(64)
let d5 = tran1.d5
let d360 = tran1.d360
let cm5 = tran1.cm5
wrdata sampler_out.txt d5 d360 cm5
.endc
.end
