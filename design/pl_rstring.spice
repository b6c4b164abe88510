* pl_rstring: two-step rppd resistor string of paced-ladder (3-bit main, 3-bit sub).
* Ports: lo hi      string ends (main nodes n0 = lo, n8 = hi); P instance lo=VREFP hi=VREFN, N instance the reverse
*        sm0..sm8   main-tap selects, logic 0/VDD, active high (TG closed); sm<i> ties main node n<i> to
*                   sub node t0 (i even) or t8 (i odd)
*        sl0..sl8   output selects, logic 0/VDD, active high; sl<j> ties sub node t<j> to out
*        out        string output (to the array's extra unit Cx)
*        vmid       main node n4 (mid-reference for the sampler's cal switches, transient current only)
*        vdd vss    supply of the local gate drivers; vss is also the rppd body and the NMOS bulk
* Code c = 8m + j closes sm<m>, sm<m+1> and sl<j> (m even) or sl<8-j> (m odd):
*   out = lo + (c/64)(hi - lo).
* Every TG has a local driver: inv1 (sm -> gp, the PMOS gate) and inv2 (gp -> gn, the NMOS gate).
* Both are skewed so a TG opens (fast rise of gp, fast fall of gn) before its replacement closes
* (slow fall of gp, slow rise of gn after it): break before make on every code change
* (margin 0.15 to 0.21 ns between VDD/2 gate crossings, all corners; closing 0.37 to 0.45 ns after the line).
* Flat, one device a line, the reason after $; its 9 + 9 switch cells repeat one pattern.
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

* ---- main-tap TGs: n<i> -> t0 (i even) or t8 (i odd); they carry the sub string's current,
* so 14 Ron/(8 Rs) <= 0.2 LSB needs Ron <= 1.4 kohm at every node voltage and corner
* SM0: lo <-> t0, selected by sm0
XSM0_i1p gp_SM0 sm0 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM0_i1n gp_SM0 sm0 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM0_i2p gn_SM0 gp_SM0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM0_i2n gn_SM0 gp_SM0 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM0_n lo gn_SM0 t0 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM0_p lo gp_SM0 t0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM1: n1 <-> t8, selected by sm1
XSM1_i1p gp_SM1 sm1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM1_i1n gp_SM1 sm1 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM1_i2p gn_SM1 gp_SM1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM1_i2n gn_SM1 gp_SM1 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM1_n n1 gn_SM1 t8 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM1_p n1 gp_SM1 t8 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM2: n2 <-> t0, selected by sm2
XSM2_i1p gp_SM2 sm2 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM2_i1n gp_SM2 sm2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM2_i2p gn_SM2 gp_SM2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM2_i2n gn_SM2 gp_SM2 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM2_n n2 gn_SM2 t0 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM2_p n2 gp_SM2 t0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM3: n3 <-> t8, selected by sm3
XSM3_i1p gp_SM3 sm3 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM3_i1n gp_SM3 sm3 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM3_i2p gn_SM3 gp_SM3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM3_i2n gn_SM3 gp_SM3 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM3_n n3 gn_SM3 t8 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM3_p n3 gp_SM3 t8 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM4: vmid <-> t0, selected by sm4
XSM4_i1p gp_SM4 sm4 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM4_i1n gp_SM4 sm4 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM4_i2p gn_SM4 gp_SM4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM4_i2n gn_SM4 gp_SM4 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM4_n vmid gn_SM4 t0 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM4_p vmid gp_SM4 t0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM5: n5 <-> t8, selected by sm5
XSM5_i1p gp_SM5 sm5 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM5_i1n gp_SM5 sm5 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM5_i2p gn_SM5 gp_SM5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM5_i2n gn_SM5 gp_SM5 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM5_n n5 gn_SM5 t8 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM5_p n5 gp_SM5 t8 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM6: n6 <-> t0, selected by sm6
XSM6_i1p gp_SM6 sm6 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM6_i1n gp_SM6 sm6 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM6_i2p gn_SM6 gp_SM6 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM6_i2n gn_SM6 gp_SM6 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM6_n n6 gn_SM6 t0 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM6_p n6 gp_SM6 t0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM7: n7 <-> t8, selected by sm7
XSM7_i1p gp_SM7 sm7 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM7_i1n gp_SM7 sm7 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM7_i2p gn_SM7 gp_SM7 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM7_i2n gn_SM7 gp_SM7 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM7_n n7 gn_SM7 t8 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM7_p n7 gp_SM7 t8 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um
* SM8: hi <-> t0, selected by sm8
XSM8_i1p gp_SM8 sm8 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSM8_i1n gp_SM8 sm8 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSM8_i2p gn_SM8 gp_SM8 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSM8_i2n gn_SM8 gp_SM8 vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSM8_n hi gn_SM8 t0 vss sg13_lv_nmos w=10u l=0.3u ng=2 as=2.9p ad=2.9p ps=21.16u pd=21.16u   $ TG NMOS: L=0.3u beats long L at ss_cold mid-rail (Ron*W least there); with the PMOS worst Ron 1.12 kohm (0.59 V, ss_cold); 2 fingers
XSM8_p hi gp_SM8 t0 vdd sg13_lv_pmos w=30u l=0.3u ng=6 as=8.7p ad=8.7p ps=63.48u pd=63.48u   $ TG PMOS: 3x the NMOS to balance conduction at 0.55-0.65 V, ss_cold; 6 fingers of 5 um

* ---- output TGs: t<j> -> out
* SL0: t0 <-> out, selected by sl0
XSL0_i1p gp_SL0 sl0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL0_i1n gp_SL0 sl0 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL0_i2p gn_SL0 gp_SL0 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL0_i2n gn_SL0 gp_SL0 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL0_n t0 gn_SL0 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL0_p t0 gp_SL0 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL1: t1 <-> out, selected by sl1
XSL1_i1p gp_SL1 sl1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL1_i1n gp_SL1 sl1 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL1_i2p gn_SL1 gp_SL1 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL1_i2n gn_SL1 gp_SL1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL1_n t1 gn_SL1 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL1_p t1 gp_SL1 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL2: t2 <-> out, selected by sl2
XSL2_i1p gp_SL2 sl2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL2_i1n gp_SL2 sl2 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL2_i2p gn_SL2 gp_SL2 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL2_i2n gn_SL2 gp_SL2 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL2_n t2 gn_SL2 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL2_p t2 gp_SL2 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL3: t3 <-> out, selected by sl3
XSL3_i1p gp_SL3 sl3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL3_i1n gp_SL3 sl3 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL3_i2p gn_SL3 gp_SL3 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL3_i2n gn_SL3 gp_SL3 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL3_n t3 gn_SL3 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL3_p t3 gp_SL3 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL4: t4 <-> out, selected by sl4
XSL4_i1p gp_SL4 sl4 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL4_i1n gp_SL4 sl4 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL4_i2p gn_SL4 gp_SL4 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL4_i2n gn_SL4 gp_SL4 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL4_n t4 gn_SL4 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL4_p t4 gp_SL4 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL5: t5 <-> out, selected by sl5
XSL5_i1p gp_SL5 sl5 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL5_i1n gp_SL5 sl5 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL5_i2p gn_SL5 gp_SL5 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL5_i2n gn_SL5 gp_SL5 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL5_n t5 gn_SL5 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL5_p t5 gp_SL5 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL6: t6 <-> out, selected by sl6
XSL6_i1p gp_SL6 sl6 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL6_i1n gp_SL6 sl6 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL6_i2p gn_SL6 gp_SL6 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL6_i2n gn_SL6 gp_SL6 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL6_n t6 gn_SL6 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL6_p t6 gp_SL6 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL7: t7 <-> out, selected by sl7
XSL7_i1p gp_SL7 sl7 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL7_i1n gp_SL7 sl7 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL7_i2p gn_SL7 gp_SL7 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL7_i2n gn_SL7 gp_SL7 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL7_n t7 gn_SL7 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL7_p t7 gp_SL7 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
* SL8: t8 <-> out, selected by sl8
XSL8_i1p gp_SL8 sl8 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ inv1 pull-up: strong, opens the TG's PMOS fast
XSL8_i1n gp_SL8 sl8 vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS late (break before make)
XSL8_i2p gn_SL8 gp_SL8 vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS late
XSL8_i2n gn_SL8 gp_SL8 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS fast
XSL8_n t8 gn_SL8 out vss sg13_lv_nmos w=1u l=0.3u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ TG NMOS: small, no DC current; Ron (3.8k tt, 14.7k ss_cold worst) against 9 drains on out: near the tau optimum
XSL8_p t8 gp_SL8 out vdd sg13_lv_pmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ TG PMOS: 3x the NMOS, as the SM gates
.ends pl_rstring
