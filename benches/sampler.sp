* pl_sampler: near-Nyquist tone sampled at 2 MS/s
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param tclk={1/28e6} tfr=500n tc0=10n tf0={10n+4/28e6} fin={31/64*2e6}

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
* controller signals, 0.1 ns edges, as pl_ctrl gives them: a short calibration from tc0 (cal high, bst
* low for one cycle, then high), ending at tf0, where cal and bst fall and smp rises for frame 0; frames
* of 14 cycles: smp from c0 to the rising edge of c3, bst from c1 to c3 (falling 30 ps after smp).
* Frame 0 warms up; frames 1..64 give the samples.
vsmp smp 0 pulse(0 {vdd} {tf0} 0.1n 0.1n {3*tclk-0.1n} {tfr})
vbst bst bstc pulse(0 {vdd} {tf0+tclk} 0.1n 0.1n {2*tclk-0.1n+30p} {tfr})
vbstc bstc 0 pwl(0 0 {tc0+tclk} 0 {tc0+tclk+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0)
vcal cal 0 pwl(0 0 {tc0} 0 {tc0+0.1n} {vdd} {tf0} {vdd} {tf0+0.1n} 0)

xdut vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
* load (labelled, ideal): the array's 16 units of 80 fF plus its parasitic, 1.34 pF a side
cloadp topp 0 1.34p
cloadn topn 0 1.34p

.save v(vinp) v(vinn) v(topp) v(topn) v(vmid) v(vdd) v(vdd0) i(vsup) v(cal) v(bst)
.save v(xdut.smpn) v(xdut.smpb) v(xdut.phbn) v(xdut.phbn0) v(xdut.phb) v(xdut.calb) v(xdut.caln)
.save v(xdut.caln2) v(xdut.cbst) v(xdut.cbstn)
.save v(xdut.gp) v(xdut.ctp) v(xdut.cbp) v(xdut.pp) v(xdut.qp) v(xdut.pqp) v(xdut.xgp) v(xdut.xqp)
.save v(xdut.gn) v(xdut.ctn) v(xdut.cbn) v(xdut.pn) v(xdut.qn) v(xdut.pqn) v(xdut.xgn) v(xdut.xqn)
.save v(xdut.gk) v(xdut.kt) v(xdut.kbot) v(xdut.pk) v(xdut.xgk) v(xdut.kb)

.control
let tf0 = 10n + 4/28e6
tran 0.1n 32.67u 0 0.5n
* average supply current over the 64 sampled frames (the vin sources' charge is not in it)
let t1 = tf0 + 500n
meas tran ivdd avg i(vsup) from=$&t1 to=32.66u > /dev/null
let i_vdd_ua = -ivdd/1u
print i_vdd_ua
* held values: smp falls (50 %) at tf0 + k tfr + 3 tclk + 0.05 ns; read 5 ns after it (d5, cm5) and
* 360 ns after it (d360, the end of a conversion)
let vd = v(topp) - v(topn)
let d5 = vector(64)
let d360 = vector(64)
let cm5 = vector(64)
let k = 0
while k < 64
  let ts = tf0 + (k+1)*500n + 3/28e6 + 0.05n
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
* pairs with a node of a bootstrap (g, q, ct, cb, p, pq, xg, xq; gk, kt, kbot, pk, xgk); vox_sw_v: the
* boosted switch MN alone; vox_cal_v: the cal switches MKN alone (gk to the tops, vmid and well kb);
* vct_max_v: the highest n-well at a bootstrap node (ct, kt) against the substrate
let ox = vector(88)
let ox[0] = vecmax(abs(v(xdut.gp)-v(topp)))
let ox[1] = vecmax(abs(v(xdut.gp)-v(vinp)))
let ox[2] = vecmax(abs(v(xdut.gp)-v(xdut.cbp)))
let ox[3] = vecmax(abs(v(xdut.smpn)-v(topp)))
let ox[4] = vecmax(abs(v(xdut.smpn)-v(vinp)))
let ox[5] = vecmax(abs(v(xdut.smpn)-v(vdd)))
let ox[6] = vecmax(abs(v(xdut.gp)-v(xdut.ctp)))
let ox[7] = vecmax(abs(v(xdut.gp)-v(vdd)))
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
let ox[18] = vecmax(abs(v(vdd)-v(xdut.xgp)))
let ox[19] = vecmax(abs(v(vdd)-v(xdut.cbp)))
let ox[20] = vecmax(abs(v(xdut.smpn)-v(xdut.xgp)))
let ox[21] = vecmax(abs(v(xdut.smpn)-0))
let ox[22] = vecmax(abs(v(xdut.pqp)-v(xdut.qp)))
let ox[23] = vecmax(abs(v(xdut.pqp)-v(xdut.ctp)))
let ox[24] = vecmax(abs(v(xdut.phb)-v(xdut.pqp)))
let ox[25] = vecmax(abs(v(xdut.phb)-v(vdd)))
let ox[26] = vecmax(abs(v(xdut.phb)-v(xdut.cbp)))
let ox[27] = vecmax(abs(v(xdut.phb)-0))
let ox[28] = vecmax(abs(v(vdd)-v(xdut.qp)))
let ox[29] = vecmax(abs(v(vdd)-v(xdut.xqp)))
let ox[30] = vecmax(abs(v(xdut.phbn)-v(xdut.xqp)))
let ox[31] = vecmax(abs(v(xdut.phbn)-0))
let ox[32] = vecmax(abs(v(xdut.gn)-v(topn)))
let ox[33] = vecmax(abs(v(xdut.gn)-v(vinn)))
let ox[34] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let ox[35] = vecmax(abs(v(xdut.smpn)-v(topn)))
let ox[36] = vecmax(abs(v(xdut.smpn)-v(vinn)))
let ox[37] = vecmax(abs(v(xdut.gn)-v(xdut.ctn)))
let ox[38] = vecmax(abs(v(xdut.gn)-v(vdd)))
let ox[39] = vecmax(abs(v(xdut.phbn0)-v(xdut.cbn)))
let ox[40] = vecmax(abs(v(xdut.qn)-v(xdut.cbn)))
let ox[41] = vecmax(abs(v(xdut.qn)-v(vinn)))
let ox[42] = vecmax(abs(v(xdut.pn)-v(xdut.gn)))
let ox[43] = vecmax(abs(v(xdut.pn)-v(xdut.ctn)))
let ox[44] = vecmax(abs(v(xdut.smpb)-v(xdut.pn)))
let ox[45] = vecmax(abs(v(xdut.smpb)-v(xdut.cbn)))
let ox[46] = vecmax(abs(v(vdd)-v(xdut.xgn)))
let ox[47] = vecmax(abs(v(vdd)-v(xdut.cbn)))
let ox[48] = vecmax(abs(v(xdut.smpn)-v(xdut.xgn)))
let ox[49] = vecmax(abs(v(xdut.pqn)-v(xdut.qn)))
let ox[50] = vecmax(abs(v(xdut.pqn)-v(xdut.ctn)))
let ox[51] = vecmax(abs(v(xdut.phb)-v(xdut.pqn)))
let ox[52] = vecmax(abs(v(xdut.phb)-v(xdut.cbn)))
let ox[53] = vecmax(abs(v(vdd)-v(xdut.qn)))
let ox[54] = vecmax(abs(v(vdd)-v(xdut.xqn)))
let ox[55] = vecmax(abs(v(xdut.phbn)-v(xdut.xqn)))
let ox[56] = vecmax(abs(v(xdut.gk)-v(topp)))
let ox[57] = vecmax(abs(v(xdut.gk)-v(vmid)))
let ox[58] = vecmax(abs(v(xdut.gk)-v(xdut.kb)))
let ox[59] = vecmax(abs(v(xdut.caln)-v(topp)))
let ox[60] = vecmax(abs(v(xdut.caln)-v(vmid)))
let ox[61] = vecmax(abs(v(xdut.caln)-v(vdd)))
let ox[62] = vecmax(abs(v(xdut.gk)-v(topn)))
let ox[63] = vecmax(abs(v(xdut.caln)-v(topn)))
let ox[64] = vecmax(abs(v(xdut.gk)-v(xdut.kt)))
let ox[65] = vecmax(abs(v(xdut.gk)-v(vdd)))
let ox[66] = vecmax(abs(v(xdut.pk)-v(xdut.gk)))
let ox[67] = vecmax(abs(v(xdut.pk)-v(xdut.kt)))
let ox[68] = vecmax(abs(v(xdut.calb)-v(xdut.pk)))
let ox[69] = vecmax(abs(v(xdut.calb)-v(vdd)))
let ox[70] = vecmax(abs(v(xdut.calb)-v(xdut.kbot)))
let ox[71] = vecmax(abs(v(xdut.calb)-0))
let ox[72] = vecmax(abs(v(cal)-v(xdut.pk)))
let ox[73] = vecmax(abs(v(cal)-v(xdut.kbot)))
let ox[74] = vecmax(abs(v(cal)-0))
let ox[75] = vecmax(abs(v(xdut.gk)-v(xdut.kbot)))
let ox[76] = vecmax(abs(v(vdd)-v(xdut.xgk)))
let ox[77] = vecmax(abs(v(vdd)-v(xdut.kb)))
let ox[78] = vecmax(abs(v(xdut.caln2)-v(xdut.xgk)))
let ox[79] = vecmax(abs(v(xdut.caln2)-0))
let ox[80] = vecmax(abs(v(xdut.cbst)-v(xdut.kbot)))
let ox[81] = vecmax(abs(v(xdut.cbst)-v(vmid)))
let ox[82] = vecmax(abs(v(xdut.cbst)-v(xdut.kb)))
let ox[83] = vecmax(abs(v(xdut.cbstn)-v(xdut.kbot)))
let ox[84] = vecmax(abs(v(xdut.cbstn)-0))
let ox[85] = vecmax(abs(v(xdut.calb)-v(xdut.kb)))
let ox[86] = vecmax(abs(v(xdut.calb)-v(vmid)))
let ox[87] = vecmax(abs(v(xdut.caln2)-v(xdut.kb)))
let jx = vector(56)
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
let jx[20] = vecmax(abs(v(topn)-v(xdut.cbn)))
let jx[21] = vecmax(abs(v(vinn)-v(xdut.cbn)))
let jx[22] = vecmax(abs(v(topn)-v(vdd)))
let jx[23] = vecmax(abs(v(vinn)-v(vdd)))
let jx[24] = vecmax(abs(v(vdd)-v(xdut.ctn)))
let jx[25] = vecmax(abs(v(xdut.cbn)-0))
let jx[26] = vecmax(abs(v(xdut.gn)-v(xdut.ctn)))
let jx[27] = vecmax(abs(v(xdut.pn)-v(vdd)))
let jx[28] = vecmax(abs(v(xdut.pn)-0))
let jx[29] = vecmax(abs(v(xdut.pn)-v(xdut.cbn)))
let jx[30] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let jx[31] = vecmax(abs(v(xdut.xgn)-v(xdut.cbn)))
let jx[32] = vecmax(abs(v(xdut.xgn)-0))
let jx[33] = vecmax(abs(v(xdut.qn)-v(xdut.ctn)))
let jx[34] = vecmax(abs(v(xdut.pqn)-v(vdd)))
let jx[35] = vecmax(abs(v(xdut.pqn)-0))
let jx[36] = vecmax(abs(v(xdut.pqn)-v(xdut.cbn)))
let jx[37] = vecmax(abs(v(xdut.qn)-v(xdut.cbn)))
let jx[38] = vecmax(abs(v(xdut.xqn)-v(xdut.cbn)))
let jx[39] = vecmax(abs(v(xdut.xqn)-0))
let jx[40] = vecmax(abs(v(topp)-v(xdut.kb)))
let jx[41] = vecmax(abs(v(vmid)-v(xdut.kb)))
let jx[42] = vecmax(abs(v(vmid)-v(vdd)))
let jx[43] = vecmax(abs(v(topn)-v(xdut.kb)))
let jx[44] = vecmax(abs(v(vdd)-v(xdut.kt)))
let jx[45] = vecmax(abs(v(xdut.gk)-v(xdut.kt)))
let jx[46] = vecmax(abs(v(xdut.pk)-v(vdd)))
let jx[47] = vecmax(abs(v(xdut.pk)-0))
let jx[48] = vecmax(abs(v(xdut.kbot)-0))
let jx[49] = vecmax(abs(v(xdut.pk)-v(xdut.kb)))
let jx[50] = vecmax(abs(v(xdut.kbot)-v(xdut.kb)))
let jx[51] = vecmax(abs(v(xdut.gk)-v(xdut.kb)))
let jx[52] = vecmax(abs(v(xdut.xgk)-v(xdut.kb)))
let jx[53] = vecmax(abs(v(xdut.xgk)-0))
let jx[54] = vecmax(abs(v(xdut.kb)-0))
let jx[55] = vecmax(abs(v(vmid)-0))
let ob = vector(61)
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
let ob[15] = ox[22]
let ob[16] = ox[23]
let ob[17] = ox[24]
let ob[18] = ox[26]
let ob[19] = ox[28]
let ob[20] = ox[29]
let ob[21] = ox[30]
let ob[22] = ox[32]
let ob[23] = ox[33]
let ob[24] = ox[34]
let ob[25] = ox[37]
let ob[26] = ox[38]
let ob[27] = ox[39]
let ob[28] = ox[40]
let ob[29] = ox[41]
let ob[30] = ox[42]
let ob[31] = ox[43]
let ob[32] = ox[44]
let ob[33] = ox[45]
let ob[34] = ox[46]
let ob[35] = ox[47]
let ob[36] = ox[48]
let ob[37] = ox[49]
let ob[38] = ox[50]
let ob[39] = ox[51]
let ob[40] = ox[52]
let ob[41] = ox[53]
let ob[42] = ox[54]
let ob[43] = ox[55]
let ob[44] = ox[56]
let ob[45] = ox[57]
let ob[46] = ox[58]
let ob[47] = ox[62]
let ob[48] = ox[64]
let ob[49] = ox[65]
let ob[50] = ox[66]
let ob[51] = ox[67]
let ob[52] = ox[68]
let ob[53] = ox[70]
let ob[54] = ox[72]
let ob[55] = ox[73]
let ob[56] = ox[75]
let ob[57] = ox[76]
let ob[58] = ox[78]
let ob[59] = ox[80]
let ob[60] = ox[83]
let sw = vector(6)
let sw[0] = vecmax(abs(v(xdut.gp)-v(topp)))
let sw[1] = vecmax(abs(v(xdut.gp)-v(vinp)))
let sw[2] = vecmax(abs(v(xdut.gp)-v(xdut.cbp)))
let sw[3] = vecmax(abs(v(xdut.gn)-v(topn)))
let sw[4] = vecmax(abs(v(xdut.gn)-v(vinn)))
let sw[5] = vecmax(abs(v(xdut.gn)-v(xdut.cbn)))
let ck = vector(4)
let ck[0] = vecmax(abs(v(xdut.gk)-v(topp)))
let ck[1] = vecmax(abs(v(xdut.gk)-v(topn)))
let ck[2] = vecmax(abs(v(xdut.gk)-v(vmid)))
let ck[3] = vecmax(abs(v(xdut.gk)-v(xdut.kb)))
let ct = vector(3)
let ct[0] = vecmax(v(xdut.ctp))
let ct[1] = vecmax(v(xdut.ctn))
let ct[2] = vecmax(v(xdut.kt))
let vox_max_v = vecmax(ox)
let vox_boot_v = vecmax(ob)
let vox_sw_v = vecmax(sw)
let vox_cal_v = vecmax(ck)
let vjx_max_v = vecmax(jx)
let vct_max_v = vecmax(ct)
let vdd_v = vecmax(v(vdd0))
* the boosted switch's largest gate-oxide voltage as a share of VDD (design-review case: no oxide beyond
* VDD); the same for the cal switches
let vox_sw_ratio = vox_sw_v / vdd_v
let vox_cal_ratio = vox_cal_v / vdd_v
print vox_max_v vox_boot_v vox_sw_v vox_cal_v vjx_max_v vct_max_v vdd_v vox_sw_ratio vox_cal_ratio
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
