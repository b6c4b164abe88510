* pl_sampler: injection, droop, track and calibration tau
.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8

vsup vdd0 0 {vdd}
rsup vdd0 vdd 1
* controller signals and inputs; frame k starts (smp rising) at 10 ns + k 500 ns, clock 28 MHz
vsp sp 0 pwl( 0.0000n 0.5000 460.0000n 0.5000 460.1000n 0.9500 960.0000n 0.9500 960.1000n 0.0500
+ 1127.1929n 0.0500 1127.2929n 0.9500 1460.0000n 0.9500 1460.1000n 0.5000 1627.1929n 0.5000
+ 1627.2929n 0.9500 1960.0000n 0.9500 1960.1000n 0.0750 2075.7143n 0.0750 2076.2143n 0.1250
+ 2460.0000n 0.1250 2460.1000n 0.2750 2575.7143n 0.2750 2576.2143n 0.3250 2960.0000n 0.3250
+ 2960.1000n 0.4750 3075.7143n 0.4750 3076.2143n 0.5250 3460.0000n 0.5250 3460.1000n 0.6750
+ 3575.7143n 0.6750 3576.2143n 0.7250 3960.0000n 0.7250 3960.1000n 0.8750 4075.7143n 0.8750
+ 4076.2143n 0.9250 4460.0000n 0.9250 4460.1000n 0.9500 5627.1929n 0.9500 5627.2929n 0.0500
+ 5997.1929n 0.0500 5997.2929n 0.5000 6127.1929n 0.5000 6127.2929n 0.0500 )
vsn sn 0 pwl( 0.0000n 0.5000 460.0000n 0.5000 460.1000n 0.0500 960.0000n 0.0500 960.1000n 0.9500
+ 1127.1929n 0.9500 1127.2929n 0.0500 1460.0000n 0.0500 1460.1000n 0.5000 1627.1929n 0.5000
+ 1627.2929n 0.0500 1960.0000n 0.0500 1960.1000n 0.9250 2075.7143n 0.9250 2076.2143n 0.8750
+ 2460.0000n 0.8750 2460.1000n 0.7250 2575.7143n 0.7250 2576.2143n 0.6750 2960.0000n 0.6750
+ 2960.1000n 0.5250 3075.7143n 0.5250 3076.2143n 0.4750 3460.0000n 0.4750 3460.1000n 0.3250
+ 3575.7143n 0.3250 3576.2143n 0.2750 3960.0000n 0.2750 3960.1000n 0.1250 4075.7143n 0.1250
+ 4076.2143n 0.0750 4460.0000n 0.0750 4460.1000n 0.0500 5627.1929n 0.0500 5627.2929n 0.9500
+ 5997.1929n 0.9500 5997.2929n 0.5000 6127.1929n 0.5000 6127.2929n 0.9500 )
vsmp smp 0 pwl( 0.0000n 0 10.0000n 0 10.1000n {vdd} 117.1429n {vdd} 117.2429n 0 510.0000n 0
+ 510.1000n {vdd} 617.1429n {vdd} 617.2429n 0 1010.0000n 0 1010.1000n {vdd} 1117.1429n {vdd}
+ 1117.2429n 0 1510.0000n 0 1510.1000n {vdd} 1617.1429n {vdd} 1617.2429n 0 2010.0000n 0
+ 2010.1000n {vdd} 2117.1429n {vdd} 2117.2429n 0 2510.0000n 0 2510.1000n {vdd} 2617.1429n {vdd}
+ 2617.2429n 0 3010.0000n 0 3010.1000n {vdd} 3117.1429n {vdd} 3117.2429n 0 3510.0000n 0
+ 3510.1000n {vdd} 3617.1429n {vdd} 3617.2429n 0 4010.0000n 0 4010.1000n {vdd} 4117.1429n {vdd}
+ 4117.2429n 0 4510.0000n 0 4510.1000n {vdd} 4617.1429n {vdd} 4617.2429n 0 5510.0000n 0
+ 5510.1000n {vdd} 5617.1429n {vdd} 5617.2429n 0 6010.0000n 0 6010.1000n {vdd} 6117.1429n {vdd}
+ 6117.2429n 0 )
vbst bst 0 pwl( 0.0000n 0 45.7143n 0 45.8143n {vdd} 117.1729n {vdd} 117.2729n 0 545.7143n 0
+ 545.8143n {vdd} 617.1729n {vdd} 617.2729n 0 1045.7143n 0 1045.8143n {vdd} 1117.1729n {vdd}
+ 1117.2729n 0 1545.7143n 0 1545.8143n {vdd} 1617.1729n {vdd} 1617.2729n 0 2045.7143n 0
+ 2045.8143n {vdd} 2117.1729n {vdd} 2117.2729n 0 2545.7143n 0 2545.8143n {vdd} 2617.1729n {vdd}
+ 2617.2729n 0 3045.7143n 0 3045.8143n {vdd} 3117.1729n {vdd} 3117.2729n 0 3545.7143n 0
+ 3545.8143n {vdd} 3617.1729n {vdd} 3617.2729n 0 4045.7143n 0 4045.8143n {vdd} 4117.1729n {vdd}
+ 4117.2729n 0 4545.7143n 0 4545.8143n {vdd} 4617.1729n {vdd} 4617.2729n 0 5045.7143n 0
+ 5045.8143n {vdd} 5510.0000n {vdd} 5510.1000n 0 5545.7143n 0 5545.8143n {vdd} 5617.1729n {vdd}
+ 5617.2729n 0 6045.7143n 0 6045.8143n {vdd} 6117.1729n {vdd} 6117.2729n 0 6545.7143n 0
+ 6545.8143n {vdd} 6652.8571n {vdd} 6652.9571n 0 )
vcal cal 0 pwl( 0.0000n 0 5010.0000n 0 5010.1000n {vdd} 5510.0000n {vdd} 5510.1000n 0 6510.0000n 0
+ 6510.1000n {vdd} 6617.1429n {vdd} 6617.2429n 0 )
rsp sp vinp 100
rsn sn vinn 100
* vmid from the resistor string: 0.5 V behind about 6 kohm
vvm vm0 0 0.5
rvm vm0 vmid 6k
* instrument (labelled, ideal): in the cal frame, 27 fC into topp and out of topn over 1 ns, four
* cycles after cal rises (three boosted): a 40 mV differential step at 0.5 V for the cal tau
ikp 0 topp pulse(0 27u 5152.857n 0.05n 0.05n 0.95n 1)
ikn topn 0 pulse(0 27u 5152.857n 0.05n 0.05n 0.95n 1)

xdut vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
* load (labelled, ideal): the array's 16 units of 80 fF plus its parasitic, 1.34 pF a side
cloadp topp 0 1.34p
cloadn topn 0 1.34p

.save v(vinp) v(vinn) v(topp) v(topn) v(vmid) v(vdd) v(vdd0) v(cal) v(bst)
.save v(xdut.smpn) v(xdut.smpb) v(xdut.phbn) v(xdut.phbn0) v(xdut.phb) v(xdut.calb) v(xdut.caln)
.save v(xdut.caln2) v(xdut.cbst) v(xdut.cbstn)
.save v(xdut.gp) v(xdut.ctp) v(xdut.cbp) v(xdut.pp) v(xdut.qp) v(xdut.pqp) v(xdut.xgp) v(xdut.xqp)
.save v(xdut.gn) v(xdut.ctn) v(xdut.cbn) v(xdut.pn) v(xdut.qn) v(xdut.pqn) v(xdut.xgn) v(xdut.xqn)
.save v(xdut.gk) v(xdut.kt) v(xdut.kbot) v(xdut.pk) v(xdut.xgk) v(xdut.kb)

.control
tran 0.05n 6.69u 0 0.2n
let vd = v(topp) - v(topn)
let vc = (v(topp) + v(topn))/2
let lsb = 2/1024
* sampling instants (50 % of smp's fall): ts(k) = 10 ns + k 500 ns + 3 tclk + 0.05 ns
let ts1 = 10n + 1*500n + 3/28e6 + 0.05n
let ts2 = ts1 + 500n
let ts3 = ts1 + 1000n
let ts11 = ts1 + 5000n
let ts12 = ts1 + 5500n
* held values 5 ns after sampling and 360 ns later (a conversion); an input step, where there is one,
* comes 10 ns after sampling, inside the interval (its feedthrough is part of what a conversion sees)
* F1: +0.9 V held, input kept (the cal switch of the low side leaks)
let t = ts1 + 5n
meas tran d1 find vd at=$&t
meas tran c1 find vc at=$&t > /dev/null
let t = ts1 + 365n
meas tran d1e find vd at=$&t > /dev/null
* F2: -0.9 V held, input then +0.9 V (the main switches leak with 0.9 V across)
let t = ts2 + 5n
meas tran d2 find vd at=$&t
meas tran c2 find vc at=$&t > /dev/null
let t = ts2 + 9n
meas tran d2a find vd at=$&t > /dev/null
let t = ts2 + 14n
meas tran d2b find vd at=$&t > /dev/null
let t = ts2 + 365n
meas tran d2e find vd at=$&t > /dev/null
* F3: zero held (tops at the common mode, as through most of a conversion), input then +0.9 V
let t = ts3 + 5n
meas tran d3 find vd at=$&t
meas tran c3 find vc at=$&t > /dev/null
let t = ts3 + 9n
meas tran d3a find vd at=$&t > /dev/null
let t = ts3 + 14n
meas tran d3b find vd at=$&t > /dev/null
let t = ts3 + 365n
meas tran d3e find vd at=$&t > /dev/null
* F11 (first frame after calibration): +0.9 V held, input then -0.9 V
let t = ts11 + 5n
meas tran d11 find vd at=$&t > /dev/null
let t = ts11 + 365n
meas tran d11e find vd at=$&t > /dev/null
* F12: zero held, input then -0.9 V
let t = ts12 + 5n
meas tran d12 find vd at=$&t > /dev/null
let t = ts12 + 365n
meas tran d12e find vd at=$&t > /dev/null
let inj_gain_pct = 100*((d1 - d2)/1.8 - 1)
let inj_cm_mv = 1000*((c1 + c2 + c3)/3 - 0.5)
let inj_off_mv = 1000*d3
let droop_dc_lsb = (d1e - d1)/lsb
let droop_rev_lsb = (d2e - d2)/lsb
let droop_mid_pos_lsb = (d3e - d3)/lsb
let droop_mid_neg_lsb = (d12e - d12)/lsb
* the conversion's own state: tops at the common mode, input at either full scale; the worse of the two
let droop_mid_lsb = droop_mid_pos_lsb
if abs(droop_mid_neg_lsb) > abs(droop_mid_pos_lsb)
  let droop_mid_lsb = droop_mid_neg_lsb
end
print inj_gain_pct inj_cm_mv inj_off_mv droop_dc_lsb droop_rev_lsb droop_mid_lsb
* droop over 360 ns against the held voltage and the input (for the model), LSB: dr_h<held>_i<input>,
* p9 = +0.9 V, m9 = -0.9 V, 0 = zero; ft_*: the share of the input step's feedthrough in it
let dr_hp9_ip9_lsb = droop_dc_lsb
let dr_hm9_ip9_lsb = droop_rev_lsb
let dr_h0_ip9_lsb = droop_mid_pos_lsb
let dr_hp9_im9_lsb = (d11e - d11)/lsb
let dr_h0_im9_lsb = droop_mid_neg_lsb
let ft_hm9_ip9_lsb = (d2b - d2a)/lsb
let ft_h0_ip9_lsb = (d3b - d3a)/lsb
print dr_hp9_ip9_lsb dr_hm9_ip9_lsb dr_h0_ip9_lsb dr_hp9_im9_lsb dr_h0_im9_lsb ft_hm9_ip9_lsb ft_h0_ip9_lsb
* F4..F8: each top plate's tau against its level, 50 mV steps, e^-1 and e^-3 points (after the ramp)
let taus = vector(10)
let j = 0
while j < 5
  let v0 = 0.1 + 0.2*j
  let t = 10n + (4 + j)*500n + 1/28e6 + 30n
  let yp1 = v0 + 0.025 - 0.05*exp(-1)
  let yp3 = v0 + 0.025 - 0.05*exp(-3)
  let yn1 = 1 - v0 - 0.025 + 0.05*exp(-1)
  let yn3 = 1 - v0 - 0.025 + 0.05*exp(-3)
  meas tran tp1 when v(topp)=$&yp1 rise=1 td=$&t > /dev/null
  meas tran tp3 when v(topp)=$&yp3 rise=1 td=$&t > /dev/null
  meas tran tn1 when v(topn)=$&yn1 fall=1 td=$&t > /dev/null
  meas tran tn3 when v(topn)=$&yn3 fall=1 td=$&t > /dev/null
  let taus[2*j] = (tp3 - tp1)/2/1n
  let taus[2*j+1] = (tn3 - tn1)/2/1n
  let j = j + 1
end
print taus
let tau_min_ns = vecmin(taus)
let tau_max_ns = vecmax(taus)
let ron_var_ns = tau_max_ns - tau_min_ns
let tau_track_ns = tau_max_ns
print tau_track_ns tau_min_ns ron_var_ns
* F10, calibration as the controller gives it, the tops starting at 0.95 V and 0.05 V (F9's sample):
* cal rises at 10 ns + 10 x 500 ns with bst low (pre-charge, the cal switch a plain TG), bst rises one
* cycle later (boost); cal and bst fall at the edge where smp rises for F11 (c0 of the first frame).
* pre_*: the tops where the boost starts
let tb = 10n + 10*500n + 1/28e6
meas tran pre_p find v(topp) at=$&tb > /dev/null
meas tran pre_n find v(topn) at=$&tb > /dev/null
let pre_top_max_v = max(pre_p, pre_n)
let pre_top_min_v = min(pre_p, pre_n)
* cal tau: decay of the 40 mV differential step (instrument ikp, ikn), from its e^-1 to its e^-3 point
let tk = 10n + 10*500n + 4/28e6 + 1.5n
meas tran dk find vd at=$&tk > /dev/null
let y1 = dk*exp(-1)
let y3 = dk*exp(-3)
meas tran tc1 when vd=$&y1 fall=1 td=$&tk > /dev/null
meas tran tc3 when vd=$&y3 fall=1 td=$&tk > /dev/null
let tau_cal_ns = (tc3 - tc1)/2/1n
let kick_mv = 1000*dk
meas tran gkb find v(xdut.gk) at=$&tk > /dev/null
meas tran vmb find v(vmid) at=$&tk > /dev/null
let gk_boost_v = gkb - vmb
* the cal switch's gate, gk, against the tops over the cal frame and into c0 of F11 (gk falls while
* the plain TG takes the tops toward the input)
let tc0 = 10n + 10*500n
let tce = 10n + 11*500n + 10n
let ekp = abs(v(xdut.gk) - v(topp))
let ekn = abs(v(xdut.gk) - v(topn))
meas tran ekpm max ekp from=$&tc0 to=$&tce > /dev/null
meas tran eknm max ekn from=$&tc0 to=$&tce > /dev/null
let vox_calframe_v = max(ekpm, eknm)
let vox_calframe_ratio = vox_calframe_v / vecmax(v(vdd0))
print kick_mv tau_cal_ns pre_top_min_v pre_top_max_v gk_boost_v vox_calframe_v vox_calframe_ratio
* F13: cal for three cycles, bst high one cycle longer: the cal switch opens on cal's fall alone
let to1 = 10n + 13*500n + 3/28e6 + 3n
let to2 = 10n + 13*500n + 4/28e6
meas tran gko max v(xdut.gk) from=$&to1 to=$&to2 > /dev/null
meas tran kbo max v(xdut.kbot) from=$&to1 to=$&to2 > /dev/null
let gk_open_mv = 1000*gko
let kbot_open_mv = 1000*kbo
print gk_open_mv kbot_open_mv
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
let vox_cal_ratio = vox_cal_v / vdd_v
print vox_max_v vox_boot_v vox_sw_v vox_cal_v vjx_max_v vct_max_v vdd_v vox_cal_ratio
.endc
.end
