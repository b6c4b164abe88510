* pl_sampler: top-plate sampler of paced-ladder
.subckt pl_sampler vinp vinn topp topn vmid smp bst cal vdd vss

*---------------- track drivers ----------------
XI0N s0 smp vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; input stage: takes the controller's edge; drives I1 and the NOR
XI0P s0 smp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; input stage: about 2x the NMOS for equal edges
XI1N smpb s0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; smpb (smp's polarity) moves one stage before smpn, so p falls (M8 on) while the g pull-down still holds g; drives I2, MPD and MPU x2
XI1P smpb s0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as the NMOS, 2x for equal edges
XI2N smpn smpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak: smpn falls at c0 only after p has turned M8 on, so g is not kicked below 0 when MGD lets go
XI2P smpn smpb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; smpn rises at the sampling edge: main PMOS gates and the g pull-downs, 2 x (0.5u + 2u)
XI8N bstn bst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; input stage for bst, light load (two NORs)
XI8P bstn bst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; input stage for bst, 2x for equal edges
XG1N phb bstn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; phb = NOR(bstn, s0) = bst AND smp: falls with smp whatever bst does, so cb returns to 0 while g falls
XG2N phb s0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NOR pull-down: phb falls at the sampling edge
XG1P phb bstn ng vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR series pull-up, 2x stack
XG2P ng s0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR series pull-up, 2x stack
XI5N phbn phb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one stage after phb, as smpn after smpb: pq falls (M8Q on) before MQD lets go of q; drives MQD x2
XI5P phbn phb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; rising edge with the sampling edge: MQD of both sides
XI9N phbn0 phb vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; MB0's own gate: long channel, slow fall at c1, so MB0 does not kick cb below 0 while MBI (weak) takes cb to vin
XI9P phbn0 phb vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; fast rise at the sampling edge: cb back to 0 with g; MB0 x2 (2u each)

*---------------- P side: boosted switch ----------------
XMNp topp gp vinp cbp sg13_lv_nmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u ; boosted switch: 1.3u bounds off-leakage at ff_hot (0.5 nA with 0.9 V across, the reversed droop); track tau 1.4 ns at ss_cold with 100 ohm, Ron variation x C 0.13 ns
XMPp topp smpn vinp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; plain PMOS: pulls the top up in c0; small so its vin-dependent Ron and injection stay small
XCBp ctp cbp cap_cmim w=11u l=11u ; bootstrap capacitor 182 fF, about 12x the parasitic on ct/g/q: makes up the charge that g takes from ct in c0 (MC off then), so Ron varies little with vin; the switch's gate stays at least 0.03 VDD under VDD against the top plate lagging vin at c1 (ss_cold)
XMCp ctp gp vdd ctp sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; charges ct to VDD in hold (gate g = 0); off from c0 (gate g = ct), so g in c0 is ct shared with g's load, below VDD: g - cb is not VDD plus an edge kick
XMB0p cbp phbn0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; pulls cb (and with it ct) back to 0 (VDD) as g falls at the sampling edge, so ct - g stays near VDD; holds cb at 0 in hold and c0
XMBIp cbp qp vinp cbp sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; puts cb on vin in boost (gate q = vin + k VDD); weak on purpose: cb rises over a few ns at c1, so the top plate (left behind by the plain TG at mid-rail, ss_cold) catches up before the gate is fully boosted
XM8p gp pp ctp ctp sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; ct to g while smp: 2u charges the main gate within a few hundred ps
XMPUp pp smpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; p to VDD while smp is low: M8 off in hold (at the sampling edge M8 stays on until ct falls to VDD + |Vtp|; the g pull-down wins)
XMPDp pp smpb cbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; p to cb when smp rises (start-up of M8)
XMPCp pp gp cbp cbp sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeps p at cb = vin in boost (Vgs = k VDD), where MPD cannot pass vin
XMGCp gp vdd xgp cbp sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; cascode: g reaches vin + VDD, the lower device sees at most VDD; 2u for a fast sampling edge
XMGDp xgp smpn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; pulls g down at smp fall: the sampling instant, independent of bst
XM8Qp qp pqp ctp ctp sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; ct to q in boost
XMPQUp pqp phb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pq to VDD outside boost: M8Q off
XMPQDp pqp phb cbp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pq to cb when boost starts
XMPQCp pqp qp cbp cbp sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeps pq at cb = vin in boost
XMQCp qp vdd xqp cbp sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; cascode for the q pull-down (q reaches vin + VDD)
XMQDp xqp phbn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; q pull-down after boost
CWCTp ctp vss 10f ; estimate: n-well of MC, M8, M8Q (at ct) to substrate, about 20 um2 and 18 um of edge
CWCBp cbp vdd 30f ; estimate: isolated p-well (cb) to its nBuLay and ring at vdd, about 40 um2, reverse biased

*---------------- N side: boosted switch ----------------
XMNn topn gn vinn cbn sg13_lv_nmos w=1.3u l=0.13u as=0.377p ad=0.377p ps=3.18u pd=3.18u ; as P side
XMPn topn smpn vinn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XCBn ctn cbn cap_cmim w=11u l=11u ; as P side
XMCn ctn gn vdd ctn sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as P side
XMB0n cbn phbn0 vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as P side
XMBIn cbn qn vinn cbn sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; as P side
XM8n gn pn ctn ctn sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as P side
XMPUn pn smpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMPDn pn smpb cbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMPCn pn gn cbn cbn sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMGCn gn vdd xgn cbn sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as P side
XMGDn xgn smpn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as P side
XM8Qn qn pqn ctn ctn sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as P side
XMPQUn pqn phb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMPQDn pqn phb cbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMPQCn pqn qn cbn cbn sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XMQCn qn vdd xqn cbn sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as P side
XMQDn xqn phbn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as P side
CWCTn ctn vss 10f ; estimate: as P side
CWCBn cbn vdd 30f ; estimate: as P side

*---------------- calibration drivers ----------------
XI6N caln cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cal switches' PMOS gates and I7: light load
XI6P caln cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2x for equal edges
XI7N calb caln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; calb (cal's polarity) moves one stage before caln2: pk falls (MK8 on) while MKGD still holds gk
XI7P calb caln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2x for equal edges
XI10N caln2 calb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; third stage: gk's pull-down and the NOR, so kbot falls with gk at cal's fall
XI10P caln2 calb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2x for equal edges
XK1N cbst caln2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cbst = NOR(caln2, bstn) = cal AND bst: the cal boost, falls with cal whatever bst does; from caln2 so kbot falls just after gk's pull-down starts
XK2N cbst bstn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; NOR pull-down
XK1P cbst caln2 nk vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NOR series pull-up, 2x stack
XK2P nk bstn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NOR series pull-up, 2x stack
XK3N cbstn cbst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; kbot's pull-down gate, two fast stages after caln2
XK3P cbstn cbst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 2x for equal edges

*---------------- calibration switches (one bootstrap for both, since both sources are vmid) ----------------
XMKNp topp gk vmid kb sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u ; cal switch, gate boosted to about vmid + 0.9 VDD: about 1.7 kohm at 0.5 V, ss_cold (tau 2.2 ns); 0.7u at the shortest L leaks least (0.17 nA at ff_hot, top at 0.05 V)
XMKPp topp caln vmid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; PMOS half: brings a high top plate down in the pre-charge cycle; minimum, leaks little at any top voltage (gate VDD)
XMKNn topn gk vmid kb sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u ; as P side
XMKPn topn caln vmid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XCBK kt kbot cap_cmim w=8u l=8u ; cal bootstrap capacitor 96 fF, about 15x gk's load: gk about 0.94 VDD in pre-charge, about vmid + 0.9 VDD boosted (gate to a top plate within 0.97 VDD at ss_cold)
XMKC kt gk vdd kt sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; charges kt to VDD outside calibration (gate gk = 0), off once gk is up; n-well at kt
XMK8 gk pk kt kt sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; kt to gk while cal (gk's load is two small gates); n-well at kt
XMKPU pk calb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pk to VDD outside cal: MK8 off
XMKPD pk calb kbot vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; pk to kbot while cal (0 in pre-charge, vmid boosted), so kt - pk stays within VDD
XMKPE pk cal kbot vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; gate on the cal port, two stages before calb: pulls pk down as calb starts to rise, so calb's edge does not kick pk above VDD
XMKPC pk gk kbot kb sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; keeps pk at kbot while gk is boosted (Vgs about VDD), where MKPD is weak at ss_cold: the cal and calb edges at cal's fall do not kick pk below kbot while kt is still high; in well kb
XMKGC gk vdd xgk kb sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; cascode: gk reaches vmid + VDD, the lower device sees at most VDD; in well kb (vmid while gk is boosted)
XMKGD xgk caln2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; gk pull-down: opens the cal switches on cal's fall, whatever bst does; holds gk at 0 in conversion
XMKI kbot cbst vmid kb sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; kbot to vmid while cal and bst: weak, so gk rises over a few ns and a top plate short of vmid catches up before the full boost; in well kb (no body effect)
XMK0 kbot cbstn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; kbot to 0 outside the cal boost: kt falls with gk at cal's fall, so no junction at gk sees kt - 0; 1u holds kbot near 0 while gk takes its charge from kt at cal's rise
XMKB1 kb calb vmid vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; well kb to vmid while cal: no body effect, and a top plate below vmid forward-biases the channel in pre-charge
XMKB0 kb caln2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; kb to 0 outside cal (2x lower off-leakage): weak, so kb falls after gk at cal's fall
CWKT kt vss 6f ; estimate: n-well of MKC and MK8 (at kt) to substrate, about 8 um2
CWKB kb vdd 15f ; estimate: isolated p-well of the cal NMOS, MKGC, MKI and MKPC to its nBuLay and ring at vdd, about 14 um2
CWKBOT kbot vss 4f ; estimate: the bootstrap capacitor's Metal5 plate and kbot's junctions to substrate

.ends pl_sampler
