settle12: the 12-bit strings' outputs after their half-reference step
.param ts1 = 200n
.param ts2 = 510n
.param ts3 = 620n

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

* The load: the leaves of pl12_core wired as it wires them: the extracted pl12_cdac's Cx and wiring on
* xp and xn, in series with the array (r at 0), the sampler in hold and the comparator in reset on the
* top plates.
xsamp vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
xcdac topp topn b3 0 0 0 0 xp xn vrefp vrefn vdd 0 pl12_cdac
xstr vrefp vrefn
+ sm0 sm1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sm16 sm17 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sl16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ xp xn vmid vdd 0 pl12_rstring
xcomp topp topn 0 trim4 0 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_comp
vt4 trim4 0 {vdd}

* sample a zero input (track 10..110 ns, boost from 46 ns), then hold in the sampling state, b = 1000;
* cal holds the top plates on vmid for the first 5 ns, so the operating point has no floating plate
vcal cal 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vsmp smp 0 pwl(0 0 10n 0 10.1n {vdd} 110n {vdd} 110.1n 0)
vbst bst 0 pwl(0 0 46n 0 46.1n {vdd} 110n {vdd} 110.1n 0)
vb3 b3 0 {vdd}
* Three code changes, 0.1 ns edges, all lines at one instant:
* ts1: code 0 (sm0, sm1, sl0) to 512 (sm16, sm17, sl0), the half-reference step onto main node n16;
* ts2: 512 to 528 (sm16, sm17, sl16), a 16-step move onto the middle sub tap of the middle segment,
*      the tap with the most resistance behind it, at mid-rail;
* ts3: 528 back to 0, the half-reference step the other way, with the heavily loaded lines opening.
vsm0 sm0 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.1n} 0 {ts3} 0 {ts3+0.1n} {vdd})
vsm1 sm1 0 pwl(0 {vdd} {ts1} {vdd} {ts1+0.1n} 0 {ts3} 0 {ts3+0.1n} {vdd})
vsm16 sm16 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vdd} {ts3} {vdd} {ts3+0.1n} 0)
vsm17 sm17 0 pwl(0 0 {ts1} 0 {ts1+0.1n} {vdd} {ts3} {vdd} {ts3+0.1n} 0)
vsl0 sl0 0 pwl(0 {vdd} {ts2} {vdd} {ts2+0.1n} 0 {ts3} 0 {ts3+0.1n} {vdd})
vsl16 sl16 0 pwl(0 0 {ts2} 0 {ts2+0.1n} {vdd} {ts3} {vdd} {ts3+0.1n} 0)

.options method=gear reltol=1e-4
.tran 0.1n {ts3 + 310n}
.save v(xp) v(xn) v(vdd) v(xstr.gpm0) v(xstr.gnm0) v(xstr.gpm16) v(xstr.gnm16)
+ v(xstr.gps0) v(xstr.gns0) v(xstr.gps16) v(xstr.gns16)

.csparam t1v = {ts1}
.csparam t2v = {ts2}
.csparam t3v = {ts3}
.control
run
* err30: distance from the final value (taken 300 ns after the edge) 30 ns after the select edge
* (specification, section 3, String settling, with 12-bit codes 0 to 512); the worse of P and N.
let t_ = t1v + 0.05n + 30n
meas tran xp30 find v(xp) at=$&t_
meas tran xn30 find v(xn) at=$&t_
let t_ = t1v + 0.05n + 300n
meas tran xpfin find v(xp) at=$&t_
meas tran xnfin find v(xn) at=$&t_
let errp_mv = abs(xp30 - xpfin) * 1000
let errn_mv = abs(xn30 - xnfin) * 1000
let err30_mv = errp_mv
if errn_mv > errp_mv
  let err30_mv = errn_mv
end
* tau of the tail, from the errors 10 ns and 20 ns after the edge (xp falls, xn rises)
let t_ = t1v + 0.05n + 10n
meas tran xp10 find v(xp) at=$&t_
meas tran xn10 find v(xn) at=$&t_
let t_ = t1v + 0.05n + 20n
meas tran xp20 find v(xp) at=$&t_
meas tran xn20 find v(xn) at=$&t_
let taup_ns = 10/ln(abs(xp10 - xpfin)/abs(xp20 - xpfin))
let taun_ns = 10/ln(abs(xn10 - xnfin)/abs(xn20 - xnfin))
let tau_ns = taup_ns
if taun_ns > taup_ns
  let tau_ns = taun_ns
end
* the 16-step move onto the middle sub tap: its error 19 ns after the edge (a quiet decision's DAC
* window, the paced-ladder architecture, section The 12-bit version (pl12)) and its tau from the
* errors 5 ns and 15 ns after the edge; final values 100 ns after the edge
let t_ = t2v + 0.05n + 100n
meas tran xpmfin find v(xp) at=$&t_
meas tran xnmfin find v(xn) at=$&t_
let t_ = t2v + 0.05n + 19n
meas tran xpm19 find v(xp) at=$&t_
meas tran xnm19 find v(xn) at=$&t_
let err19_mid_mv = abs(xpm19 - xpmfin) * 1000
if abs(xnm19 - xnmfin) * 1000 > err19_mid_mv
  let err19_mid_mv = abs(xnm19 - xnmfin) * 1000
end
let t_ = t2v + 0.05n + 5n
meas tran xpm5 find v(xp) at=$&t_
meas tran xnm5 find v(xn) at=$&t_
let t_ = t2v + 0.05n + 15n
meas tran xpm15 find v(xp) at=$&t_
meas tran xnm15 find v(xn) at=$&t_
let tau_mid_ns = 10/ln(abs(xpm5 - xpmfin)/abs(xpm15 - xpmfin))
if 10/ln(abs(xnm5 - xnmfin)/abs(xnm15 - xnmfin)) > tau_mid_ns
  let tau_mid_ns = 10/ln(abs(xnm5 - xnmfin)/abs(xnm15 - xnmfin))
end
* the step back from 528 to 0
let t_ = t3v + 0.05n + 30n
meas tran xp30b find v(xp) at=$&t_
meas tran xn30b find v(xn) at=$&t_
let t_ = t3v + 0.05n + 300n
meas tran xpfinb find v(xp) at=$&t_
meas tran xnfinb find v(xn) at=$&t_
let err30_back_mv = abs(xp30b - xpfinb) * 1000
if abs(xn30b - xnfinb) * 1000 > err30_back_mv
  let err30_back_mv = abs(xn30b - xnfinb) * 1000
end
* break before make: at each code change, the time from the opening switch's gate crossing VDD/2
* to the closing switch's, for the PMOS gates (gp) and the NMOS gates (gn); positive is break first
let hv_ = 0.5*v(vdd)[0]
meas tran o1p when v(xstr.gpm0)=$&hv_ rise=1
meas tran c1p when v(xstr.gpm16)=$&hv_ fall=1
meas tran o1n when v(xstr.gnm0)=$&hv_ fall=1
meas tran c1n when v(xstr.gnm16)=$&hv_ rise=1
meas tran o3p when v(xstr.gpm16)=$&hv_ rise=1
meas tran c3p when v(xstr.gpm0)=$&hv_ fall=1
meas tran o3n when v(xstr.gnm16)=$&hv_ fall=1
meas tran c3n when v(xstr.gnm0)=$&hv_ rise=1
meas tran o2p when v(xstr.gps0)=$&hv_ rise=1
meas tran c2p when v(xstr.gps16)=$&hv_ fall=1
meas tran o2n when v(xstr.gns0)=$&hv_ fall=1
meas tran c2n when v(xstr.gns16)=$&hv_ rise=1
meas tran o4p when v(xstr.gps16)=$&hv_ rise=1
meas tran c4p when v(xstr.gps0)=$&hv_ fall=1
meas tran o4n when v(xstr.gns16)=$&hv_ fall=1
meas tran c4n when v(xstr.gns0)=$&hv_ rise=1
let bsm = vector(4)
let bsm[0] = c1p - o1p
let bsm[1] = c1n - o1n
let bsm[2] = c3p - o3p
let bsm[3] = c3n - o3n
let bsl = vector(4)
let bsl[0] = c2p - o2p
let bsl[1] = c2n - o2n
let bsl[2] = c4p - o4p
let bsl[3] = c4n - o4n
let break_sm_ns = minimum(bsm)*1e9
let break_sl_ns = minimum(bsl)*1e9
let xp_final_v = xpfin
echo "errp_mv = $&errp_mv"
echo "errn_mv = $&errn_mv"
echo "err30_mv = $&err30_mv"
echo "taup_ns = $&taup_ns"
echo "taun_ns = $&taun_ns"
echo "tau_ns = $&tau_ns"
echo "err19_mid_mv = $&err19_mid_mv"
echo "tau_mid_ns = $&tau_mid_ns"
echo "err30_back_mv = $&err30_back_mv"
echo "break_sm_ns = $&break_sm_ns"
echo "break_sl_ns = $&break_sl_ns"
echo "xp_final_v = $&xp_final_v"
.endc
.end
