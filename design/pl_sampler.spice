* pl_sampler: top-plate sampler of paced-ladder (first cut), sg13_lv devices.
* Per side a boosted transmission gate from vin to the top plate, and a calibration switch from the
* top plate to vmid; shared gate drivers.
* Ports:
*   vinp vinn  inputs (0.05 .. 0.95 V, 100 ohm source)
*   topp topn  top plates of the arrays (about 1.34 pF a side)
*   vmid       0.5 V from the P string's n4 (about 6 kohm Thevenin)
*   smp        logic, high = track (c0 .. c3 rising); its falling edge is the sampling instant and turns
*              the switch off by itself whatever bst does
*   bst        logic, high = boost (c1 .. c3 rising); only acts while smp is high
*   cal        logic, high = topp and topn each tied to vmid (smp = bst = 0 then)
*   vdd vss    supply
* Phases, per side (node names with suffix p or n):
*   hold  (smp 0):        ct = VDD, cb = 0 (bootstrap capacitor charged to VDD), g = q = 0, p = pq = VDD
*   c0    (smp 1, bst 0): g = ct = VDD, cb = 0: a plain transmission gate (NMOS gate VDD, PMOS gate 0)
*   boost (smp 1, bst 1): q = ct lets cb follow vin, so g = ct = vin + k VDD (k = Cb/(Cb + parasitics),
*                         about 0.87): no device sees more than VDD across its oxide or junctions in any
*                         settled state (edges give kicks of up to 6 % for about 100 ps: README.md)
* Two boosted outputs of one capacitor: g (main gate, on while smp) and q (gate of the charge and
* input switches, on only while smp and bst). Devices whose gate or diffusions reach vin + VDD sit in
* an isolated p-well (isolbox, nBuLay, ring at vdd) whose p-well is cb (0 in hold, vin in boost), so
* gate-to-bulk and junctions stay within VDD and the main switch has no body effect in boost. The
* PMOS that touch ct sit in an n-well tied to ct (n-well to substrate reaches vin + VDD, a well
* junction of about 10 V breakdown, not a device junction).
* Inline comments after ";" give the reason for each size. Diffusions: single finger, 0.29 um extension: as=ad=W*0.29u, ps=pd=2*(W+0.29u).
.subckt pl_sampler vinp vinn topp topn vmid smp bst cal vdd vss

*---------------- shared drivers ----------------
* smp: a first stage takes the controller's edge; smpb (smp's polarity) moves before smpn, so that at c0
* p falls (M8 on) while the g pull-down still holds g, and g is never left floating while kicked
XI0N s0 smp vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; input stage: takes the controller's edge; drives I1 and the NOR
XI0P s0 smp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; input stage: about 2x the NMOS for equal edges
XI1N smpb s0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives I2 (4u of gate), MPD and MPU x2
XI1P smpb s0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as the NMOS, 2x for equal edges
XI2N smpn smpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; weak: smpn falls at c0 only after p has turned M8 on, so g is not kicked below 0 when MGD lets go
XI2P smpn smpb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; smpn rises at the sampling edge: main PMOS gates and the g pull-downs, 2 x (0.5u + 2u)
* phb = NOR(bstn, s0) = bst AND smp: high only in boost, and it falls with smp whatever bst does; phbn
* one stage later, as smpn: at the sampling edge cb goes back to 0 (ct to VDD) while g falls, so that
* no junction at g or q sees ct - 0; at c1 pq falls (M8Q on) before the q pull-down lets go of q
XI8N bstn bst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; input stage for bst, light load
XI8P bstn bst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; input stage for bst, 2x for equal edges
XG1N phb bstn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NOR pull-down: phb falls at the sampling edge
XG2N phb s0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; NOR pull-down: phb falls at the sampling edge
XG1P phb bstn ng vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR series pull-up, 2x stack
XG2P ng s0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; NOR series pull-up, 2x stack
XI5N phbn phb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; drives MQD of both sides
XI5P phbn phb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; rising edge with the sampling edge: MQD of both sides
* phbn0 = phbn for MB0 alone: fast rise (cb back to 0 with the sampling edge), slow fall at c1, so that
* MB0's gate does not kick cb below 0 while MBI (weak) is still taking cb to vin
XI9N phbn0 phb vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u ; long channel: slow fall of MB0's gate at c1
XI9P phbn0 phb vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u ; fast rise at the sampling edge: MB0 x2 (2u each)
* calibration drivers
XI6N caln cal vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; static signal, light load
XI6P caln cal vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; static signal, light load
XI7N calb caln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; static signal, light load
XI7P calb caln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; static signal, light load

*---------------- P side ----------------
XMNp topp gp vinp cbp sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; boosted switch: about 0.5 kohm at ss_cold with Vgs = k VDD (track tau 0.83 ns with 100 ohm); 2u bounds off-leakage at ff_hot (0.38 nA/um at 0.9 V)
XMPp topp smpn vinp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; plain PMOS: pulls the top up in c0; small so its vin-dependent Ron and injection stay small
XCBp ctp cbp cap_cmim w=9u l=9u ; bootstrap capacitor 122 fF, about 7x the parasitic on ct/g/q: k about 0.88, so g - vin = k VDD leaves about 0.13 V of oxide margin for the top plate lagging vin at c1 and for edge kicks
XMCp ctp qp vdd ctp sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; charges ct to VDD in hold and c0 (gate q = 0), off in boost (gate q = ct)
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
XMKNp topp calb vmid kb sg13_lv_nmos w=2.6u l=0.18u as=0.754p ad=0.754p ps=5.78u pd=5.78u ; cal switch: L=0.18 has the best Ron x off-leakage; bulk kb = vmid in cal (no body effect): about 3.4 kohm at 0.5 V, ss_cold
XMKPp topp caln vmid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; PMOS half of the cal TG: minimum, nearly off at 0.5 V (helps at tt/ff only)
CWCTp ctp vss 10f ; estimate: n-well of MC, M8, M8Q (at ct) to substrate, about 20 um2 and 18 um of edge
CWCBp cbp vdd 30f ; estimate: isolated p-well (cb) to its nBuLay and ring at vdd, about 40 um2, reverse biased

*---------------- N side ----------------
XMNn topn gn vinn cbn sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u ; as P side
XMPn topn smpn vinn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
XCBn ctn cbn cap_cmim w=9u l=9u ; as P side
XMCn ctn qn vdd ctn sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u ; as P side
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
XMKNn topn calb vmid kb sg13_lv_nmos w=2.6u l=0.18u as=0.754p ad=0.754p ps=5.78u pd=5.78u ; as P side
XMKPn topn caln vmid vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; as P side
CWCTn ctn vss 10f ; estimate: as P side
CWCBn cbn vdd 30f ; estimate: as P side

*---------------- calibration switches' p-well ----------------
* kb: isolated p-well of both cal NMOS: vmid in cal (Ron without body effect), 0 otherwise (low off-leakage)
XMKB1 kb calb vmid vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; kb to vmid in cal: charges only a well, static
XMKB0 kb caln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u ; kb to 0 outside cal
CWKB kb vdd 25f ; estimate: isolated p-well of the two cal NMOS to its nBuLay and ring at vdd, about 24 um2

.ends pl_sampler
