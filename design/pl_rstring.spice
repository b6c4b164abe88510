* pl_rstring: two-step resistor string

* A transmission gate with its own two-inverter driver; the inverters are skewed so that the gate opens
* (fast rise of gp, fast fall of gn) before the next one closes (slow fall of gp, slow rise of gn):
* break before make on every code change (0.15 to 0.21 ns between VDD/2 gate crossings, every corner).

* main-tap switch: carries the sub string's current, so 14 Ron / (8 Rs) <= 0.2 LSB needs Ron <= 1.4 kohm
* at every node voltage and corner
.subckt pl_rstring_tgm a b sel vdd vss
Xi1p gp sel vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
Xi1n gp sel vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
Xi2p gn gp vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
Xi2n gn gp vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
Xn a gn b vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
Xp a gp b vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
.ends pl_rstring_tgm

* output switch: no DC current; nine of them load the output node
.subckt pl_rstring_tgs a b sel vdd vss
Xi1p gp sel vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
Xi1n gp sel vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
Xi2p gn gp vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
Xi2n gn gp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
Xn a gn b vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
Xp a gp b vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the main-tap switches
.ends pl_rstring_tgs

.subckt pl_rstring lo hi sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 out vmid vdd vss

* ---- main string: 8 x Rm, about 3.0 kohm each (8 Rm = 24 kohm, 42 uA at 1 V)
* rppd w=1.0u: 1 um wide for matching of the main segments; l=11.4u gives 3.0 kohm typ (260 ohm/sq + heads)
XRM0 lo n1 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 0
XRM1 n1 n2 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 1
XRM2 n2 n3 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 2
XRM3 n3 vmid vss rppd w=1u l=11.4u b=0   $ Rm: main segment 3
XRM4 vmid n5 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 4
XRM5 n5 n6 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 5
XRM6 n6 n7 vss rppd w=1u l=11.4u b=0   $ Rm: main segment 6
XRM7 n7 hi vss rppd w=1u l=11.4u b=0   $ Rm: main segment 7

* ---- sub string: 8 x Rs, about 12.4 kohm each: Rm/(8 Rs) = 1/33 <= 1/32 (segment loading),
* and 2 Rs sets the worst-tap output resistance (tau budget); w=0.5u is narrow to keep it short
XRS0 t0 t1 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 0
XRS1 t1 t2 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 1
XRS2 t2 t3 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 2
XRS3 t3 t4 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 3
XRS4 t4 t5 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 4
XRS5 t5 t6 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 5
XRS6 t6 t7 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 6
XRS7 t7 t8 vss rppd w=0.5u l=24u b=0   $ Rs: sub step 7

* ---- main-tap switches: main node n<i> to sub node t0 (i even) or t8 (i odd), so the sub string's
* direction reverses on every main segment
XSM0 lo t0 sm0 vdd vss pl_rstring_tgm
XSM1 n1 t8 sm1 vdd vss pl_rstring_tgm
XSM2 n2 t0 sm2 vdd vss pl_rstring_tgm
XSM3 n3 t8 sm3 vdd vss pl_rstring_tgm
XSM4 vmid t0 sm4 vdd vss pl_rstring_tgm
XSM5 n5 t8 sm5 vdd vss pl_rstring_tgm
XSM6 n6 t0 sm6 vdd vss pl_rstring_tgm
XSM7 n7 t8 sm7 vdd vss pl_rstring_tgm
XSM8 hi t0 sm8 vdd vss pl_rstring_tgm

* ---- output switches: sub node t<j> to out
XSL0 t0 out sl0 vdd vss pl_rstring_tgs
XSL1 t1 out sl1 vdd vss pl_rstring_tgs
XSL2 t2 out sl2 vdd vss pl_rstring_tgs
XSL3 t3 out sl3 vdd vss pl_rstring_tgs
XSL4 t4 out sl4 vdd vss pl_rstring_tgs
XSL5 t5 out sl5 vdd vss pl_rstring_tgs
XSL6 t6 out sl6 vdd vss pl_rstring_tgs
XSL7 t7 out sl7 vdd vss pl_rstring_tgs
XSL8 t8 out sl8 vdd vss pl_rstring_tgs
.ends pl_rstring
