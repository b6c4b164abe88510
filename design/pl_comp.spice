* pl_comp: StrongARM comparator with offset trim

.subckt pl_comp inp inn clk trim4 trim3 trim2 trim1 trim0 half quiet outp outn rdy vdd vss

* ---- strobe inverter: clkb is low in evaluation (tail on), high in reset (reset switches on)
XMCKP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; drives the 10 um strobe-switch gate and four reset gates (about 25 fF) with edges near 100 ps
XMCKN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; pull-down half of the strobe inverter; clkb falls (evaluation starts) within about 50 ps

* ---- StrongARM
XMBN vb vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; reference sink, about 2.2 uA static: a 10 um channel (low Vt, mobility falling with heat) keeps
* it within +-15 % from ss_cold to ff_hot
XMBD vb vb vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; mirror diode, weak inversion at 2 uA
XCVB vb vdd cap_cmim w=8u l=8u   ; 97 fF decoupling of vb: the strobe still kicks vb down ~50 mV through XMCS's overlap,
* recovering in ~2 ns (extra tail current early in the evaluation, the same every strobe)
XMCS tcs vb vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u   ; tail current source, 12 fingers of 5 um (a single finger this wide loses most of its current
* in the kit's model), 60 x the diode (about 130 uA): weak inversion, so it stays a current
* source down to ~3 Ut of drop, which is all the headroom left at ss_cold; 60 rather than 40
* brings the ss_cold decision from 4.9 to 4.2 ns
XMT tail clkb tcs vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; strobe switch, 2 fingers of 5 um, about 10 mV of drop at ss_cold
* input pair: each side is six 5 um fingers drawn as six instances (the kit's mismatch model gives
* an instance one L draw of 2 nm whatever its width, a 1.5 % current error at L = 0.13 um that
* would reach 3.6 mV of offset at ff_hot as one 30 um instance; separate fingers average it as
* the layout's separate gate edges do). Per side: 30 um x 0.13 um, 3.9 um2 of gate, sigma(Vt)
* 1.1 mV (pair 1.6 mV); 1..2 uA/um, near weak inversion at every corner; body tied to the tail
* (own n-well) for headroom at 1.08 V; junctions are each finger's share of a 6-finger device
* (drains inside: less junction on fp/fn).
XM1a fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger a, inp side (fp: outp = 1 when inp > inn)
XM1b fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger b, inp side
XM1c fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger c, inp side
XM1d fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger d, inp side
XM1e fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger e, inp side
XM1f fp inp tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger f, inp side
XM2a fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger a, inn side
XM2b fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger b, inn side
XM2c fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger c, inn side
XM2d fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger d, inn side
XM2e fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger e, inn side
XM2f fn inn tail tail sg13_lv_pmos w=5u l=0.13u as=1.2p ad=0.95p ps=7.147u pd=5.38u   ; input finger f, inn side
XM3 sn sp fp vdd sg13_lv_pmos w=4u l=0.2u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; cross-coupled PMOS (fp side): turns on when fp passes |Vtp|; wide so sp/sn start early at
* ss_cold; 0.8 um2, its mismatch is divided by the integration gain (about 10)
XM4 sp sn fn vdd sg13_lv_pmos w=4u l=0.2u as=1.16p ad=1.16p ps=8.58u pd=8.58u   ; cross-coupled PMOS (fn side), matched to XM3
XM5 sn sp vss vss sg13_lv_nmos w=2u l=0.2u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; cross-coupled NMOS (sn side): regeneration to ground; 0.4 um2 keeps its share of the offset
* (divided by the integration gain) near 0.5 mV
XM6 sp sn vss vss sg13_lv_nmos w=2u l=0.2u as=0.58p ad=0.58p ps=4.58u pd=4.58u   ; cross-coupled NMOS (sp side), matched to XM5
XMRFP fp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; reset of fp to 0 V: ~100 fF from VDD in well under a nanosecond; small, to keep fp light
XMRFN fn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; reset of fn, equal to XMRFP
XMRSP sp clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; reset of sp to 0 V (ends rdy after clk falls)
XMRSN sn clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; reset of sn, equal to XMRSP

* ---- trim. Vtrip(t, half) = Vos + k (t - 16 - half/2), k > 0: fn (the inn device's drain; more
* capacitance there slows the side that makes outp = 1, so the trip point rises) takes code t, fp
* takes 31 - t; one code step moves fn - fp by C0 = 2.13 fF (the minimum cmim); a fixed unit centres
* the code at 16; a half unit on fp (half = 1) lowers the trip point by half a step.
* local inverters for the fp bank (static levels)
XTP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; trimb4 = not trim4 (static), pull-up, minimum
XTN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; trimb4 pull-down, minimum
XTP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; trimb3 = not trim3 (static), pull-up, minimum
XTN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; trimb3 pull-down, minimum
XTP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; trimb2 = not trim2 (static), pull-up, minimum
XTN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; trimb2 pull-down, minimum
XTP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; trimb1 = not trim1 (static), pull-up, minimum
XTN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; trimb1 pull-down, minimum
XTP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; trimb0 = not trim0 (static), pull-up, minimum
XTN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u   ; trimb0 pull-down, minimum

* ---- trim banks
XCAn4 fn xn4 cap_cmim w=4.715u l=4.715u   ; fn bank bit 4 (on when trim4 = 1): A = 16 C0
XCBn4 xn4 vss cap_cmim w=4.715u l=4.715u   ; B = A: with the switch off the unit is A/2, so it steps its node by 8 C0
XSn4 xn4 trim4 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.392p ad=1.392p ps=10.18u pd=10.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAn3 fn xn3 cap_cmim w=3.32u l=3.32u   ; fn bank bit 3 (on when trim3 = 1): A = 8 C0
XCBn3 xn3 vss cap_cmim w=3.32u l=3.32u   ; B = A: with the switch off the unit is A/2, so it steps its node by 4 C0
XSn3 xn3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAn2 fn xn2 cap_cmim w=2.33u l=2.33u   ; fn bank bit 2 (on when trim2 = 1): A = 4 C0
XCBn2 xn2 vss cap_cmim w=2.33u l=2.33u   ; B = A: with the switch off the unit is A/2, so it steps its node by 2 C0
XSn2 xn2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAn1 fn xn1 cap_cmim w=1.635u l=1.635u   ; fn bank bit 1 (on when trim1 = 1): A = 2 C0
XCBn1 xn1 vss cap_cmim w=1.635u l=1.635u   ; B = A: with the switch off the unit is A/2, so it steps its node by 1 C0
XSn1 xn1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAn0 fn xn0 cap_cmim w=1.14u l=1.14u   ; fn bank bit 0 (on when trim0 = 1): A = 1 C0
XCBn0 xn0 vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSn0 xn0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAp4 fp xp4 cap_cmim w=4.715u l=4.715u   ; fp bank bit 4 (on when trim4 = 0): A = 16 C0
XCBp4 xp4 vss cap_cmim w=4.715u l=4.715u   ; B = A: with the switch off the unit is A/2, so it steps its node by 8 C0
XSp4 xp4 trimb4 vss vss sg13_lv_nmos w=4.8u l=0.13u as=1.392p ad=1.392p ps=10.18u pd=10.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAp3 fp xp3 cap_cmim w=3.32u l=3.32u   ; fp bank bit 3 (on when trim3 = 0): A = 8 C0
XCBp3 xp3 vss cap_cmim w=3.32u l=3.32u   ; B = A: with the switch off the unit is A/2, so it steps its node by 4 C0
XSp3 xp3 trimb3 vss vss sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAp2 fp xp2 cap_cmim w=2.33u l=2.33u   ; fp bank bit 2 (on when trim2 = 0): A = 4 C0
XCBp2 xp2 vss cap_cmim w=2.33u l=2.33u   ; B = A: with the switch off the unit is A/2, so it steps its node by 2 C0
XSp2 xp2 trimb2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAp1 fp xp1 cap_cmim w=1.635u l=1.635u   ; fp bank bit 1 (on when trim1 = 0): A = 2 C0
XCBp1 xp1 vss cap_cmim w=1.635u l=1.635u   ; B = A: with the switch off the unit is A/2, so it steps its node by 1 C0
XSp1 xp1 trimb1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAp0 fp xp0 cap_cmim w=1.14u l=1.14u   ; fp bank bit 0 (on when trim0 = 0): A = 1 C0
XCBp0 xp0 vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSp0 xp0 trimb0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCApfix fp xpfix cap_cmim w=1.14u l=1.14u   ; fp centring unit, always on (code 16 balanced): A = 1 C0
XCBpfix xpfix vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSpfix xpfix vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAnfix fn xnfix cap_cmim w=1.14u l=1.14u   ; fn centring unit, always off (partner of the fp one): A = 1 C0
XCBnfix xnfix vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSnfix xnfix vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAphalf fp xphalf cap_cmim w=1.14u l=1.14u   ; half-step unit on fp, on when half = 1 (adds C0/2: half a step): A = 1 C0
XCBphalf xphalf vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSphalf xphalf half vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)
XCAndum fn xndum cap_cmim w=1.14u l=1.14u   ; dummy of the half unit on fn, always off: A = 1 C0
XCBndum xndum vss cap_cmim w=1.14u l=1.14u   ; B = A: with the switch off the unit is A/2, so it steps its node by 0.5 C0
XSndum xndum vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; switch, 0.3 um per C0 of A (R_on A < 50 ps; junction in the binary ratio)


* ---- quiet setting (quiet = 1, the 12-bit version's string and calibration decisions): about 7 times
* the integrating capacitance on fp and fn (the input-referred noise estimate falls from 0.34 to about
* 0.14 mV at tt), paid in integration time. Each side has a quiet node (fqp, fqn) behind an NMOS series
* switch; quiet = 0 leaves only that switch's drain on fp/fn (about 2 fF), the quiet nodes reset with
* the rest and stay at 0 V. On each quiet node: a fixed capacitor and a copy of the trim bank scaled by
* q = 7 (bit k on: q 2^(k-1) C0 to vss, off: only its switch's junction), so that the trim step keeps
* its share of the node's capacitance, and the trim its gain, in both settings (the design review
* record, finding T9). Above about VDD - Vtn the series switch lets go, and fp/fn finish the decision
* at their own load.
XMQP fp quiet fqp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; quiet series switch, fp side: about 300 ohm at tt into 0.48 pF (0.15 ns against a 2.6 ns integration); 2 fingers, the shared drain on fp
XMQN fn quiet fqn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   ; quiet series switch, fn side, equal to XMQP
XMRQP fqp clkb vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; reset of fqp (and of fp through XMQP): 0.48 pF from about 0.8 V, tau about 1 ns at tt, microvolts left after the 17.9 ns reset
XMRQN fqn clkb vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   ; reset of fqn, equal to XMRQP
XCQP fqp vss cap_cmim w=15.178u l=15.178u   ; fixed quiet capacitor, fp side, 348 fF: with the quiet bank, q times fp's own load (about 74 fF at code 16, 52 of it the trim bank, whose common part the quiet bank lacks)
XCQN fqn vss cap_cmim w=15.178u l=15.178u   ; fixed quiet capacitor, fn side, equal to XCQP
XCQPC fqp vss cap_cmim w=2.177u l=2.177u   ; quiet centring unit on fp, q C0/2 = 7.5 fF: code 16 balanced in the quiet setting as the fp centring unit does in the normal one
XCQN4 fqn xqn4 cap_cmim w=8.866u l=8.866u   ; quiet bank bit 4, fn side (on when trim4 = 1): q 2^3 C0 = 119.3 fF
XSQN4 xqn4 trim4 vss vss sg13_lv_nmos w=5.6u l=0.13u as=1.624p ad=1.624p ps=11.78u pd=11.78u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQN3 fqn xqn3 cap_cmim w=6.254u l=6.254u   ; quiet bank bit 3, fn side (on when trim3 = 1): q 2^2 C0 = 59.7 fF
XSQN3 xqn3 trim3 vss vss sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQN2 fqn xqn2 cap_cmim w=4.407u l=4.407u   ; quiet bank bit 2, fn side (on when trim2 = 1): q 2^1 C0 = 29.8 fF
XSQN2 xqn2 trim2 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQN1 fqn xqn1 cap_cmim w=3.101u l=3.101u   ; quiet bank bit 1, fn side (on when trim1 = 1): q 2^0 C0 = 14.9 fF
XSQN1 xqn1 trim1 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQN0 fqn xqn0 cap_cmim w=2.177u l=2.177u   ; quiet bank bit 0, fn side (on when trim0 = 1): q 2^-1 C0 = 7.5 fF
XSQN0 xqn0 trim0 vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQP4 fqp xqp4 cap_cmim w=8.866u l=8.866u   ; quiet bank bit 4, fp side (on when trim4 = 0): q 2^3 C0 = 119.3 fF
XSQP4 xqp4 trimb4 vss vss sg13_lv_nmos w=5.6u l=0.13u as=1.624p ad=1.624p ps=11.78u pd=11.78u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQP3 fqp xqp3 cap_cmim w=6.254u l=6.254u   ; quiet bank bit 3, fp side (on when trim3 = 0): q 2^2 C0 = 59.7 fF
XSQP3 xqp3 trimb3 vss vss sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQP2 fqp xqp2 cap_cmim w=4.407u l=4.407u   ; quiet bank bit 2, fp side (on when trim2 = 0): q 2^1 C0 = 29.8 fF
XSQP2 xqp2 trimb2 vss vss sg13_lv_nmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQP1 fqp xqp1 cap_cmim w=3.101u l=3.101u   ; quiet bank bit 1, fp side (on when trim1 = 0): q 2^0 C0 = 14.9 fF
XSQP1 xqp1 trimb1 vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.203p ad=0.203p ps=1.98u pd=1.98u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQP0 fqp xqp0 cap_cmim w=2.177u l=2.177u   ; quiet bank bit 0, fp side (on when trim0 = 0): q 2^-1 C0 = 7.5 fF
XSQP0 xqp0 trimb0 vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u   ; its switch, 0.1 um per C0 (R_on C about 0.15 ns; junction in the binary ratio)
XCQPH fqp xqph cap_cmim w=2.177u l=2.177u   ; quiet half-step unit on fp, on when half = 1: q C0/2, half a quiet step (the calibration's rounding)
XSQPH xqph half vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u   ; its switch, as quiet bank bit 0
XCQND fqn xqnd cap_cmim w=2.177u l=2.177u   ; dummy of the quiet half unit on fn, always off (its junction matches the half unit's off state)
XSQND xqnd vss vss vss sg13_lv_nmos w=0.35u l=0.13u as=0.1015p ad=0.1015p ps=1.28u pd=1.28u   ; its switch, off
* the strobe's kick on vb (see XCVB) lifts the tail current for about 2 ns, most of a quiet integration
* at ff_hot: in the quiet setting vb gets four times its decoupling, so the integration runs at about
* the static tail current (the noise estimate at ff_hot falls from 0.18 to 0.16 mV at q = 10; no
* effect at ss_cold, whose tail has no headroom to gain)
XCVQ vb xvq cap_cmim w=16u l=16u   ; 394 fF quiet decoupling of vb, four times XCVB, bottom plate switched to vss
XSVQ xvq quiet vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; its switch: vb's decoupling is static, so 1 um is enough; off, it leaves vb its junction only

* ---- StrongARM output inverters, skewed to a high threshold (strong PMOS, weak NMOS) so the
* common-mode rise of sp/sn before regeneration does not reach the latch; equal loads on sp/sn
XIBP spb sp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; sp inverter, pull-up (holds spb high until sp is well past mid-rail)
XIBN spb sp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; sp inverter, weak pull-down
XINP snb sn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; sn inverter, pull-up, equal to XIBP
XINN snb sn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; sn inverter, weak pull-down, equal to XIBN

* ---- NAND set-reset latch: q = nand(spb, qb), qb = nand(snb, q); spb low sets q = 1 (outp = 1)
XLQP1 q spb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; q NAND pull-up from spb
XLQP2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; q NAND pull-up from qb (holding)
XLQN1 q spb lq vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; q NAND series pull-down, spb input
XLQN2 lq qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; q NAND series pull-down, qb input
XLBP1 qb snb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; qb NAND pull-up from snb
XLBP2 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; qb NAND pull-up from q (holding)
XLBN1 qb snb lqb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; qb NAND series pull-down, snb input
XLBN2 lqb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; qb NAND series pull-down, q input

* ---- output buffers: outp = not qb, outn = not q (drive the controller's input and wiring)
XOPP outp qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; outp pull-up
XOPN outp qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; outp pull-down
XONP outn q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; outn pull-up
XONN outn q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; outn pull-down

* ---- ready: rdy = (sp and outp) or (sn and outn). spd/snd restore sp/sn to logic levels; the
* AOI22 takes outp/outn themselves, so rdy can only rise once the outputs show the new decision
* (R7), and sp/sn are 0 in reset, so rdy is 0 while clk is low.
XDSP spd spb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; spd = sp restored, pull-up
XDSN spd spb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; spd pull-down
XDNP snd snb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; snd = sn restored, pull-up, equal to XDSP (equal loads on spb/snb)
XDNN snd snb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   ; snd pull-down
XRN1 rdyb spd ra vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; AOI22 pull-down branch 1: spd and outp in series
XRN2 ra outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; AOI22 pull-down branch 1, second series device
XRN3 rdyb snd rb vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; AOI22 pull-down branch 2: snd and outn in series
XRN4 rb outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; AOI22 pull-down branch 2, second series device
XRP1 rdyb spd rc vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; AOI22 pull-up: (spd || outp) in series with (snd || outn)
XRP2 rdyb outp rc vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; AOI22 pull-up, parallel to XRP1
XRP3 rc snd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; AOI22 pull-up, upper pair
XRP4 rc outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; AOI22 pull-up, parallel to XRP3
XRDP rdy rdyb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   ; rdy output pull-up
XRDN rdy rdyb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   ; rdy output pull-down

.ends pl_comp
