* pl12_cdac: the 12-bit converter's capacitor array with one redundant half unit a side

.subckt pl12_cdac topp topn b3 b2 b1 b0 r xp xn vrefp vrefn vdd vss
* The paced-ladder architecture, sections Layout of pl_cdac and The 12-bit version (pl12), row
* pl12_cdac; the design review record, findings T2 and T10.
* pl_cdac's array, unchanged (units 8, 4, 2, 1 and Cx a side, the dummy ring, the bit paths and the
* bottom-plate drivers), plus one redundant half unit r = Cu/2 a side, decided after b0: the bits below
* each cap bit then exceed it by 0.5 Cu (128 LSB12), the margin of the centred window.
* topp/topn: top plates (cap_cmim PLUS). b3..b0: the cap bits; r: the redundant bit. A 1 on any of them
* moves the P bottom plate from VREFP to VREFN and the N one from VREFN to VREFP; sampling state b3 = 1,
* b2..b0 = 0, r = 0. xp/xn: the string outputs onto Cx. Unit Cu: 7.3 um square cap_cmim, 80 fF, 0.137 %
* sigma. Every unit is its own instance (its own draw).
* Wiring capacitance comes from the extraction of layout/pl_cdac.py (top cell pl12_cdac; no estimates here).
* ---- P side: units 8, 4, 2, 1 and Cx -------------------------------------------------------------
* bit 3 (b9, weight 8): eight units on bottom plate bp3
XCP3a topp bp3 cap_cmim w=7.3u l=7.3u   $ one of 8 units of the MSB; 7.3 um for 80 fF and 0.137 % sigma
XCP3b topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3c topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3d topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3e topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3f topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3g topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP3h topp bp3 cap_cmim w=7.3u l=7.3u   $ unit
XCP2a topp bp2 cap_cmim w=7.3u l=7.3u   $ bit 2 (b8, weight 4)
XCP2b topp bp2 cap_cmim w=7.3u l=7.3u   $ unit
XCP2c topp bp2 cap_cmim w=7.3u l=7.3u   $ unit
XCP2d topp bp2 cap_cmim w=7.3u l=7.3u   $ unit
XCP1a topp bp1 cap_cmim w=7.3u l=7.3u   $ bit 1 (b7, weight 2)
XCP1b topp bp1 cap_cmim w=7.3u l=7.3u   $ unit
XCP0a topp bp0 cap_cmim w=7.3u l=7.3u   $ bit 0 (b6, weight 1)
XCPx  topp xp  cap_cmim w=7.3u l=7.3u   $ Cx = Cu: the string's full span is 256 LSB12
XCPr  topp bpr cap_cmim w=7.3u l=3.65u  $ r = Cu/2: half the unit's area (weight 128 LSB12)

* ---- N side: the mirror ---------------------------------------------------------------------------
XCN3a topn bn3 cap_cmim w=7.3u l=7.3u   $ unit, as the P side
XCN3b topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3c topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3d topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3e topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3f topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3g topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN3h topn bn3 cap_cmim w=7.3u l=7.3u   $ unit
XCN2a topn bn2 cap_cmim w=7.3u l=7.3u   $ unit
XCN2b topn bn2 cap_cmim w=7.3u l=7.3u   $ unit
XCN2c topn bn2 cap_cmim w=7.3u l=7.3u   $ unit
XCN2d topn bn2 cap_cmim w=7.3u l=7.3u   $ unit
XCN1a topn bn1 cap_cmim w=7.3u l=7.3u   $ unit
XCN1b topn bn1 cap_cmim w=7.3u l=7.3u   $ unit
XCN0a topn bn0 cap_cmim w=7.3u l=7.3u   $ unit
XCNx  topn xn  cap_cmim w=7.3u l=7.3u   $ Cx_N
XCNr  topn bnr cap_cmim w=7.3u l=3.65u  $ r_N, as r_P

* ---- dummy ring: 28 units around the 4 x 8 core, both plates at vss (edge matching only) ----------
XCD00 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD01 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD02 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD03 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD04 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD05 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD06 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD07 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD08 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD09 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD10 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD11 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD12 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD13 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD14 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD15 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD16 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD17 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD18 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD19 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD20 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD21 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD22 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD23 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD24 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD25 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD26 vss vss cap_cmim w=7.3u l=7.3u   $ dummy
XCD27 vss vss cap_cmim w=7.3u l=7.3u   $ dummy

* ---- bit path: P takes b through an always-on TG, N takes ~b from an inverter of the same size ----
* The TG and the inverter have about the same delay (one gate), so P and N plates move together.
XTP3n b3 vdd dp3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ delay-match TG, as the inverter below
XTP3p b3 vss dp3 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ PMOS 2x for equal strength
XIN3n dn3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ~b for the N driver; drives about 12 um of gate
XIN3p dn3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ PMOS 2x for a balanced edge
XTP2n b2 vdd dp2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XTP2p b2 vss dp2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XIN2n dn2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XIN2p dn2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XTP1n b1 vdd dp1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XTP1p b1 vss dp1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XIN1n dn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XIN1p dn1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XTP0n b0 vdd dp0 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XTP0p b0 vss dp0 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XIN0n dn0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as bit 3
XIN0p dn0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ as bit 3
XTPrn r vdd dpr vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ r: the P path's delay-match TG, as bit 3
XTPrp r vss dpr vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as bit 3
XINrn dnr r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ r: ~r for the N driver, as bit 3
XINrp dnr r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ as bit 3

* ---- bottom-plate drivers, PMOS at VREFP and NMOS at VREFN (R1), sized by weight -----------------
* Unit driver N 0.5/0.13, P 1/0.13: Ron about 1.5 kohm against 1 Cu plus its share of the array,
* tau well under 1 ns, so a plate is within 0.1 LSB of its reference long before 25 ns. PMOS gate
* swing is VREFP - 0 = 1.0 V (source at VREFP), NMOS gate swing VDD.
XDP3n bp3 dp3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u  $ 8 x unit
XDP3p bp3 dp3 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=8.76u  $ 8 x unit
XDN3n bn3 dn3 vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u  $ 8 x unit
XDN3p bn3 dn3 vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.52p ps=9.36u pd=8.76u  $ 8 x unit
XDP2n bp2 dp2 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 4 x unit
XDP2p bp2 dp2 vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u  $ 4 x unit
XDN2n bn2 dn2 vrefn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 4 x unit
XDN2p bn2 dn2 vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.76p ps=5.36u pd=4.76u  $ 4 x unit
XDP1n bp1 dp1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 2 x unit
XDP1p bp1 dp1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2 x unit
XDN1n bn1 dn1 vrefn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ 2 x unit
XDN1p bn1 dn1 vrefp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2 x unit
XDP0n bp0 dp0 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ unit driver
XDP0p bp0 dp0 vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ unit driver
XDN0n bn0 dn0 vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ unit driver
XDN0p bn0 dn0 vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ unit driver
XDPrn bpr dpr vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ r: the unit driver (the smallest drawn) on Cu/2 and its long track
XDPrp bpr dpr vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ r: as bit 0
XDNrn bnr dnr vrefn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u      $ r: as bit 0
XDNrp bnr dnr vrefp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ r: as bit 0

.ends pl12_cdac
