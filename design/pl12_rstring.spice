* pl12_rstring: the 12-bit converter's two resistor strings

* ---------------------------------------------------------------- gate drivers (one a select line)
* main-tap line: up to two transmission gates (8u NMOS, 24u PMOS of gate) on gp and gn
.subckt pl12_rstring_drvm sel gp gn vdd vss
Xi1p gp sel vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=1.74p ps=12.58u pd=12.58u   $ inv1 pull-up: strong, opens the PMOS switches fast
Xi1n gp sel vss vss sg13_lv_nmos w=0.6u l=0.5u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv1 pull-down: weak, long L, closes the PMOS switches late
Xi2p gn gp vdd vdd sg13_lv_pmos w=0.8u l=0.5u as=0.232p ad=0.232p ps=2.18u pd=2.18u   $ inv2 pull-up: weak, long L, closes the NMOS switches late
Xi2n gn gp vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv2 pull-down: strong, opens the NMOS switches fast
.ends pl12_rstring_drvm

* SL0 and SL32 lines: two wide output switches (6u NMOS, 18u PMOS of gate)
.subckt pl12_rstring_drvs0 sel gp gn vdd vss
Xi1p gp sel vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ inv1 pull-up: strong, opens the PMOS switches fast
Xi1n gp sel vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS switches late
Xi2p gn gp vdd vdd sg13_lv_pmos w=0.4u l=0.5u as=0.116p ad=0.116p ps=1.38u pd=1.38u   $ inv2 pull-up: weak, long L, closes the NMOS switches late
Xi2n gn gp vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ inv2 pull-down: strong, opens the NMOS switches fast
.ends pl12_rstring_drvs0

* other output lines: two small switches (up to 1.2u NMOS, 3.6u PMOS of gate)
.subckt pl12_rstring_drvs sel gp gn vdd vss
Xi1p gp sel vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ inv1 pull-up: strong, opens the PMOS switches fast
Xi1n gp sel vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv1 pull-down: weak, long L, closes the PMOS switches late
Xi2p gn gp vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ inv2 pull-up: weak, long L, closes the NMOS switches late
Xi2n gn gp vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ inv2 pull-down: strong, opens the NMOS switches fast
.ends pl12_rstring_drvs

* ---------------------------------------------------------------- main-tap switches
* They carry the sub string's current (0.24 uA); their Ron adds 2 Ron / Rs steps at each main boundary.
* node between 0.3 and 0.7 V: transmission gate, about 0.9 kohm worst at tt (0.6 V), 3.5 kohm at ss_cold
.subckt pl12_rstring_smt a b gp gn vdd vss
Xn a gn b vss sg13_lv_nmos w=4u l=0.3u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ NMOS: L=0.3u has the least Ron x W at mid-rail; 4u: with the PMOS about 10 fF of junction and overlap on t0 or t32 when off
Xp a gp b vdd sg13_lv_pmos w=12u l=0.3u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u   $ PMOS: 3x the NMOS, balancing conduction at 0.55 to 0.65 V; 2 fingers of 6 um
.ends pl12_rstring_smt

* node below 0.3 V: NMOS alone (a PMOS there conducts nothing at ss_cold), about 0.95 kohm at 0.28 V, tt
.subckt pl12_rstring_smn a b gn vss
Xn a gn b vss sg13_lv_nmos w=1.5u l=0.3u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ NMOS: 1.5u matches the gates' Ron at the 0.3 V edge
.ends pl12_rstring_smn

* node above 0.7 V: PMOS alone, about 0.9 kohm at 0.72 V, tt
.subckt pl12_rstring_smp a b gp vdd
Xp a gp b vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u   $ PMOS: L=0.13u conducts best near 0.7 V; 2 fingers of 4 um
.ends pl12_rstring_smp

* ---------------------------------------------------------------- output switches (no DC current)
* SL0: every move of 64 steps and more (the quarter- and half-reference steps) lands here
.subckt pl12_rstring_sl0 a b gp gn vdd vss
Xn a gn b vss sg13_lv_nmos w=3u l=0.3u as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ NMOS: 3.2 kohm at 0.5 V, ss_cold, against about 8 kohm of main node and main switch
Xp a gp b vdd sg13_lv_pmos w=9u l=0.3u ng=2 as=2.61p ad=2.61p ps=18.58u pd=18.58u   $ PMOS: 3x the NMOS, for the 0.6 to 0.9 V taps
.ends pl12_rstring_sl0

* SL32: 32-step moves onto odd segments' main taps
.subckt pl12_rstring_sl32 a b gp gn vdd vss
Xn a gn b vss sg13_lv_nmos w=1.5u l=0.3u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ NMOS: half of SL0, its moves have 5.5 ns of tau
Xp a gp b vdd sg13_lv_pmos w=4.5u l=0.3u as=1.305p ad=1.305p ps=9.58u pd=9.58u   $ PMOS: 3x the NMOS
.ends pl12_rstring_sl32

* SL8, SL16, SL24: 8- and 16-step moves, behind 6 to 8 Rs of sub string
.subckt pl12_rstring_sl16 a b gp gn vdd vss
Xn a gn b vss sg13_lv_nmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ NMOS: Ron below the 32 kohm of the sub string at mid-rail, tt
Xp a gp b vdd sg13_lv_pmos w=1.8u l=0.3u as=0.522p ad=0.522p ps=4.18u pd=4.18u   $ PMOS: 3x the NMOS
.ends pl12_rstring_sl16

* the 28 others: moves of 4 steps and less
.subckt pl12_rstring_slx a b gp gn vdd vss
Xn a gn b vss sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ NMOS: small, its junction is one of 28 on the output
Xp a gp b vdd sg13_lv_pmos w=0.9u l=0.3u as=0.261p ad=0.261p ps=2.38u pd=2.38u   $ PMOS: 3x the NMOS
.ends pl12_rstring_slx

* ---------------------------------------------------------------- the two strings
.subckt pl12_rstring vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20 sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ xp xn vmid vdd vss
* Two 10-bit two-step strings (5 + 5) and one set of gate drivers that both strings share (the design
* review record, finding T12). Each string: a main string of 32 Rm (n0 = lo .. n32 = hi) and a sub
* string of 32 Rs (t0 .. t32); even main nodes switch to t0, odd ones to t32, so the sub string's
* direction reverses on every main segment. Code c = 32 m + j closes SM<m>, SM<m+1> and SL<j> (m even)
* or SL<32-j> (m odd): three switches a string. The P string runs from VREFP (code 0) toward VREFN, the
* N string from VREFN toward VREFP; vmid is the P string's n16. One step is VREF / 1024.
*
* Sizes (the paced-ladder architecture, section The 12-bit version (pl12), row pl12_rstring):
* - 32 Rm = 24.0 kohm a string: 41.7 uA, both strings 83 uA at tt against 90.
* - Main-boundary step error, in string steps: about 31 Rm / (32 Rs) from the sub string's loading
*   plus 2 Ron_SM / Rs, since the sub current reverses through the shared switch at every boundary.
*   32 Rs = 127 kohm = 170 Rm gives 0.18 steps from loading, and Ron_SM of about 0.9 kohm (tt) adds
*   0.45: about 0.7 steps against 0.8 at tt.
* - Main-tap tau: t0 and t32 swing with the code and are charged from the main node, 8 Rm = 6 kohm at
*   n16, so the junctions of the 16 or 17 main-tap switches on each set the main-tap tau; the switches
*   are as narrow as the boundary error allows at tt (doc/failures/pl12-string-tau-against-boundary.md).
* - Mid sub taps see 8 Rs = 32 kohm: a 16-step move (the only one that lands on t16) settles within
*   a step in 19 ns up to tau 6.9 ns.
* - Output switches graded by the moves that land on them: in the string search a trial of bit k moves
*   the output by 2^k steps onto a tap whose j has its lowest set bit at k, so every move of 64 steps
*   and more lands on SL0 (even segments), 32-step moves on SL32, 16 on SL16, 8 on SL8 and SL24, and
*   smaller ones on the rest. A move of 2^k steps settles within a step in 19 ns for tau up to
*   19 ns / (k ln 2): 3.4 ns for SL0, 5.5 for SL32, 6.9 for SL16, 9.1 for SL8 and SL24, 14 and more for
*   the rest. SL0 is wide, the 28 others minimal, so their 28 junctions load the output little.
* - Main-tap switches by node voltage (the N string's node i sits at i/32 VREF, the P string's at
*   1 - i/32): an NMOS alone below 0.3 V, a PMOS alone above 0.7 V, a transmission gate between.
* - Drivers: two skewed inverters a line, shared by the P and N strings' switches of that line; each
*   switch opens fast and closes late (break before make): gp rises fast and falls slowly, gn falls
*   fast and rises slowly.

* ---- drivers: one a line, for the P and the N string's switch of that line
XDM0 sm0 gpm0 gnm0 vdd vss pl12_rstring_drvm
XDM1 sm1 gpm1 gnm1 vdd vss pl12_rstring_drvm
XDM2 sm2 gpm2 gnm2 vdd vss pl12_rstring_drvm
XDM3 sm3 gpm3 gnm3 vdd vss pl12_rstring_drvm
XDM4 sm4 gpm4 gnm4 vdd vss pl12_rstring_drvm
XDM5 sm5 gpm5 gnm5 vdd vss pl12_rstring_drvm
XDM6 sm6 gpm6 gnm6 vdd vss pl12_rstring_drvm
XDM7 sm7 gpm7 gnm7 vdd vss pl12_rstring_drvm
XDM8 sm8 gpm8 gnm8 vdd vss pl12_rstring_drvm
XDM9 sm9 gpm9 gnm9 vdd vss pl12_rstring_drvm
XDM10 sm10 gpm10 gnm10 vdd vss pl12_rstring_drvm
XDM11 sm11 gpm11 gnm11 vdd vss pl12_rstring_drvm
XDM12 sm12 gpm12 gnm12 vdd vss pl12_rstring_drvm
XDM13 sm13 gpm13 gnm13 vdd vss pl12_rstring_drvm
XDM14 sm14 gpm14 gnm14 vdd vss pl12_rstring_drvm
XDM15 sm15 gpm15 gnm15 vdd vss pl12_rstring_drvm
XDM16 sm16 gpm16 gnm16 vdd vss pl12_rstring_drvm
XDM17 sm17 gpm17 gnm17 vdd vss pl12_rstring_drvm
XDM18 sm18 gpm18 gnm18 vdd vss pl12_rstring_drvm
XDM19 sm19 gpm19 gnm19 vdd vss pl12_rstring_drvm
XDM20 sm20 gpm20 gnm20 vdd vss pl12_rstring_drvm
XDM21 sm21 gpm21 gnm21 vdd vss pl12_rstring_drvm
XDM22 sm22 gpm22 gnm22 vdd vss pl12_rstring_drvm
XDM23 sm23 gpm23 gnm23 vdd vss pl12_rstring_drvm
XDM24 sm24 gpm24 gnm24 vdd vss pl12_rstring_drvm
XDM25 sm25 gpm25 gnm25 vdd vss pl12_rstring_drvm
XDM26 sm26 gpm26 gnm26 vdd vss pl12_rstring_drvm
XDM27 sm27 gpm27 gnm27 vdd vss pl12_rstring_drvm
XDM28 sm28 gpm28 gnm28 vdd vss pl12_rstring_drvm
XDM29 sm29 gpm29 gnm29 vdd vss pl12_rstring_drvm
XDM30 sm30 gpm30 gnm30 vdd vss pl12_rstring_drvm
XDM31 sm31 gpm31 gnm31 vdd vss pl12_rstring_drvm
XDM32 sm32 gpm32 gnm32 vdd vss pl12_rstring_drvm
XDS0 sl0 gps0 gns0 vdd vss pl12_rstring_drvs0
XDS1 sl1 gps1 gns1 vdd vss pl12_rstring_drvs
XDS2 sl2 gps2 gns2 vdd vss pl12_rstring_drvs
XDS3 sl3 gps3 gns3 vdd vss pl12_rstring_drvs
XDS4 sl4 gps4 gns4 vdd vss pl12_rstring_drvs
XDS5 sl5 gps5 gns5 vdd vss pl12_rstring_drvs
XDS6 sl6 gps6 gns6 vdd vss pl12_rstring_drvs
XDS7 sl7 gps7 gns7 vdd vss pl12_rstring_drvs
XDS8 sl8 gps8 gns8 vdd vss pl12_rstring_drvs
XDS9 sl9 gps9 gns9 vdd vss pl12_rstring_drvs
XDS10 sl10 gps10 gns10 vdd vss pl12_rstring_drvs
XDS11 sl11 gps11 gns11 vdd vss pl12_rstring_drvs
XDS12 sl12 gps12 gns12 vdd vss pl12_rstring_drvs
XDS13 sl13 gps13 gns13 vdd vss pl12_rstring_drvs
XDS14 sl14 gps14 gns14 vdd vss pl12_rstring_drvs
XDS15 sl15 gps15 gns15 vdd vss pl12_rstring_drvs
XDS16 sl16 gps16 gns16 vdd vss pl12_rstring_drvs
XDS17 sl17 gps17 gns17 vdd vss pl12_rstring_drvs
XDS18 sl18 gps18 gns18 vdd vss pl12_rstring_drvs
XDS19 sl19 gps19 gns19 vdd vss pl12_rstring_drvs
XDS20 sl20 gps20 gns20 vdd vss pl12_rstring_drvs
XDS21 sl21 gps21 gns21 vdd vss pl12_rstring_drvs
XDS22 sl22 gps22 gns22 vdd vss pl12_rstring_drvs
XDS23 sl23 gps23 gns23 vdd vss pl12_rstring_drvs
XDS24 sl24 gps24 gns24 vdd vss pl12_rstring_drvs
XDS25 sl25 gps25 gns25 vdd vss pl12_rstring_drvs
XDS26 sl26 gps26 gns26 vdd vss pl12_rstring_drvs
XDS27 sl27 gps27 gns27 vdd vss pl12_rstring_drvs
XDS28 sl28 gps28 gns28 vdd vss pl12_rstring_drvs
XDS29 sl29 gps29 gns29 vdd vss pl12_rstring_drvs
XDS30 sl30 gps30 gns30 vdd vss pl12_rstring_drvs
XDS31 sl31 gps31 gns31 vdd vss pl12_rstring_drvs
XDS32 sl32 gps32 gns32 vdd vss pl12_rstring_drvs0

* ---- P string, main: 32 x Rm from vrefp (np0) to vrefn (np32)
XRMP0 vrefp np1 vss rppd w=2u l=5.5u b=0   $ Rm 749 ohm: w=2u for matching (0.53 % sigma a resistor, 0.47 mV at the middle tap), l=5.5u
XRMP1 np1 np2 vss rppd w=2u l=5.5u b=0
XRMP2 np2 np3 vss rppd w=2u l=5.5u b=0
XRMP3 np3 np4 vss rppd w=2u l=5.5u b=0
XRMP4 np4 np5 vss rppd w=2u l=5.5u b=0
XRMP5 np5 np6 vss rppd w=2u l=5.5u b=0
XRMP6 np6 np7 vss rppd w=2u l=5.5u b=0
XRMP7 np7 np8 vss rppd w=2u l=5.5u b=0
XRMP8 np8 np9 vss rppd w=2u l=5.5u b=0
XRMP9 np9 np10 vss rppd w=2u l=5.5u b=0
XRMP10 np10 np11 vss rppd w=2u l=5.5u b=0
XRMP11 np11 np12 vss rppd w=2u l=5.5u b=0
XRMP12 np12 np13 vss rppd w=2u l=5.5u b=0
XRMP13 np13 np14 vss rppd w=2u l=5.5u b=0
XRMP14 np14 np15 vss rppd w=2u l=5.5u b=0
XRMP15 np15 vmid vss rppd w=2u l=5.5u b=0
XRMP16 vmid np17 vss rppd w=2u l=5.5u b=0
XRMP17 np17 np18 vss rppd w=2u l=5.5u b=0
XRMP18 np18 np19 vss rppd w=2u l=5.5u b=0
XRMP19 np19 np20 vss rppd w=2u l=5.5u b=0
XRMP20 np20 np21 vss rppd w=2u l=5.5u b=0
XRMP21 np21 np22 vss rppd w=2u l=5.5u b=0
XRMP22 np22 np23 vss rppd w=2u l=5.5u b=0
XRMP23 np23 np24 vss rppd w=2u l=5.5u b=0
XRMP24 np24 np25 vss rppd w=2u l=5.5u b=0
XRMP25 np25 np26 vss rppd w=2u l=5.5u b=0
XRMP26 np26 np27 vss rppd w=2u l=5.5u b=0
XRMP27 np27 np28 vss rppd w=2u l=5.5u b=0
XRMP28 np28 np29 vss rppd w=2u l=5.5u b=0
XRMP29 np29 np30 vss rppd w=2u l=5.5u b=0
XRMP30 np30 np31 vss rppd w=2u l=5.5u b=0
XRMP31 np31 vrefn vss rppd w=2u l=5.5u b=0
* ---- P string, sub: 32 x Rs, tp0 .. tp32
XRSP0 tp0 tp1 vss rppd w=0.5u l=7.5u b=0   $ Rs 3.97 kohm: w=0.5u, narrow; its matching counts 30x less than the main string's
XRSP1 tp1 tp2 vss rppd w=0.5u l=7.5u b=0
XRSP2 tp2 tp3 vss rppd w=0.5u l=7.5u b=0
XRSP3 tp3 tp4 vss rppd w=0.5u l=7.5u b=0
XRSP4 tp4 tp5 vss rppd w=0.5u l=7.5u b=0
XRSP5 tp5 tp6 vss rppd w=0.5u l=7.5u b=0
XRSP6 tp6 tp7 vss rppd w=0.5u l=7.5u b=0
XRSP7 tp7 tp8 vss rppd w=0.5u l=7.5u b=0
XRSP8 tp8 tp9 vss rppd w=0.5u l=7.5u b=0
XRSP9 tp9 tp10 vss rppd w=0.5u l=7.5u b=0
XRSP10 tp10 tp11 vss rppd w=0.5u l=7.5u b=0
XRSP11 tp11 tp12 vss rppd w=0.5u l=7.5u b=0
XRSP12 tp12 tp13 vss rppd w=0.5u l=7.5u b=0
XRSP13 tp13 tp14 vss rppd w=0.5u l=7.5u b=0
XRSP14 tp14 tp15 vss rppd w=0.5u l=7.5u b=0
XRSP15 tp15 tp16 vss rppd w=0.5u l=7.5u b=0
XRSP16 tp16 tp17 vss rppd w=0.5u l=7.5u b=0
XRSP17 tp17 tp18 vss rppd w=0.5u l=7.5u b=0
XRSP18 tp18 tp19 vss rppd w=0.5u l=7.5u b=0
XRSP19 tp19 tp20 vss rppd w=0.5u l=7.5u b=0
XRSP20 tp20 tp21 vss rppd w=0.5u l=7.5u b=0
XRSP21 tp21 tp22 vss rppd w=0.5u l=7.5u b=0
XRSP22 tp22 tp23 vss rppd w=0.5u l=7.5u b=0
XRSP23 tp23 tp24 vss rppd w=0.5u l=7.5u b=0
XRSP24 tp24 tp25 vss rppd w=0.5u l=7.5u b=0
XRSP25 tp25 tp26 vss rppd w=0.5u l=7.5u b=0
XRSP26 tp26 tp27 vss rppd w=0.5u l=7.5u b=0
XRSP27 tp27 tp28 vss rppd w=0.5u l=7.5u b=0
XRSP28 tp28 tp29 vss rppd w=0.5u l=7.5u b=0
XRSP29 tp29 tp30 vss rppd w=0.5u l=7.5u b=0
XRSP30 tp30 tp31 vss rppd w=0.5u l=7.5u b=0
XRSP31 tp31 tp32 vss rppd w=0.5u l=7.5u b=0
* ---- P string, main-tap switches: even nodes to tp0, odd to tp32
XSMP0 vrefp tp0 gpm0 vdd pl12_rstring_smp   $ node at 1.000 V
XSMP1 np1 tp32 gpm1 vdd pl12_rstring_smp   $ node at 0.969 V
XSMP2 np2 tp0 gpm2 vdd pl12_rstring_smp   $ node at 0.938 V
XSMP3 np3 tp32 gpm3 vdd pl12_rstring_smp   $ node at 0.906 V
XSMP4 np4 tp0 gpm4 vdd pl12_rstring_smp   $ node at 0.875 V
XSMP5 np5 tp32 gpm5 vdd pl12_rstring_smp   $ node at 0.844 V
XSMP6 np6 tp0 gpm6 vdd pl12_rstring_smp   $ node at 0.812 V
XSMP7 np7 tp32 gpm7 vdd pl12_rstring_smp   $ node at 0.781 V
XSMP8 np8 tp0 gpm8 vdd pl12_rstring_smp   $ node at 0.750 V
XSMP9 np9 tp32 gpm9 vdd pl12_rstring_smp   $ node at 0.719 V
XSMP10 np10 tp0 gpm10 gnm10 vdd vss pl12_rstring_smt   $ node at 0.688 V
XSMP11 np11 tp32 gpm11 gnm11 vdd vss pl12_rstring_smt   $ node at 0.656 V
XSMP12 np12 tp0 gpm12 gnm12 vdd vss pl12_rstring_smt   $ node at 0.625 V
XSMP13 np13 tp32 gpm13 gnm13 vdd vss pl12_rstring_smt   $ node at 0.594 V
XSMP14 np14 tp0 gpm14 gnm14 vdd vss pl12_rstring_smt   $ node at 0.562 V
XSMP15 np15 tp32 gpm15 gnm15 vdd vss pl12_rstring_smt   $ node at 0.531 V
XSMP16 vmid tp0 gpm16 gnm16 vdd vss pl12_rstring_smt   $ node at 0.500 V
XSMP17 np17 tp32 gpm17 gnm17 vdd vss pl12_rstring_smt   $ node at 0.469 V
XSMP18 np18 tp0 gpm18 gnm18 vdd vss pl12_rstring_smt   $ node at 0.438 V
XSMP19 np19 tp32 gpm19 gnm19 vdd vss pl12_rstring_smt   $ node at 0.406 V
XSMP20 np20 tp0 gpm20 gnm20 vdd vss pl12_rstring_smt   $ node at 0.375 V
XSMP21 np21 tp32 gpm21 gnm21 vdd vss pl12_rstring_smt   $ node at 0.344 V
XSMP22 np22 tp0 gpm22 gnm22 vdd vss pl12_rstring_smt   $ node at 0.312 V
XSMP23 np23 tp32 gnm23 vss pl12_rstring_smn   $ node at 0.281 V
XSMP24 np24 tp0 gnm24 vss pl12_rstring_smn   $ node at 0.250 V
XSMP25 np25 tp32 gnm25 vss pl12_rstring_smn   $ node at 0.219 V
XSMP26 np26 tp0 gnm26 vss pl12_rstring_smn   $ node at 0.188 V
XSMP27 np27 tp32 gnm27 vss pl12_rstring_smn   $ node at 0.156 V
XSMP28 np28 tp0 gnm28 vss pl12_rstring_smn   $ node at 0.125 V
XSMP29 np29 tp32 gnm29 vss pl12_rstring_smn   $ node at 0.094 V
XSMP30 np30 tp0 gnm30 vss pl12_rstring_smn   $ node at 0.062 V
XSMP31 np31 tp32 gnm31 vss pl12_rstring_smn   $ node at 0.031 V
XSMP32 vrefn tp0 gnm32 vss pl12_rstring_smn   $ node at 0.000 V
* ---- P string, output switches: tp<j> to xp
XSLP0 tp0 xp gps0 gns0 vdd vss pl12_rstring_sl0
XSLP1 tp1 xp gps1 gns1 vdd vss pl12_rstring_slx
XSLP2 tp2 xp gps2 gns2 vdd vss pl12_rstring_slx
XSLP3 tp3 xp gps3 gns3 vdd vss pl12_rstring_slx
XSLP4 tp4 xp gps4 gns4 vdd vss pl12_rstring_slx
XSLP5 tp5 xp gps5 gns5 vdd vss pl12_rstring_slx
XSLP6 tp6 xp gps6 gns6 vdd vss pl12_rstring_slx
XSLP7 tp7 xp gps7 gns7 vdd vss pl12_rstring_slx
XSLP8 tp8 xp gps8 gns8 vdd vss pl12_rstring_sl16
XSLP9 tp9 xp gps9 gns9 vdd vss pl12_rstring_slx
XSLP10 tp10 xp gps10 gns10 vdd vss pl12_rstring_slx
XSLP11 tp11 xp gps11 gns11 vdd vss pl12_rstring_slx
XSLP12 tp12 xp gps12 gns12 vdd vss pl12_rstring_slx
XSLP13 tp13 xp gps13 gns13 vdd vss pl12_rstring_slx
XSLP14 tp14 xp gps14 gns14 vdd vss pl12_rstring_slx
XSLP15 tp15 xp gps15 gns15 vdd vss pl12_rstring_slx
XSLP16 tp16 xp gps16 gns16 vdd vss pl12_rstring_sl16
XSLP17 tp17 xp gps17 gns17 vdd vss pl12_rstring_slx
XSLP18 tp18 xp gps18 gns18 vdd vss pl12_rstring_slx
XSLP19 tp19 xp gps19 gns19 vdd vss pl12_rstring_slx
XSLP20 tp20 xp gps20 gns20 vdd vss pl12_rstring_slx
XSLP21 tp21 xp gps21 gns21 vdd vss pl12_rstring_slx
XSLP22 tp22 xp gps22 gns22 vdd vss pl12_rstring_slx
XSLP23 tp23 xp gps23 gns23 vdd vss pl12_rstring_slx
XSLP24 tp24 xp gps24 gns24 vdd vss pl12_rstring_sl16
XSLP25 tp25 xp gps25 gns25 vdd vss pl12_rstring_slx
XSLP26 tp26 xp gps26 gns26 vdd vss pl12_rstring_slx
XSLP27 tp27 xp gps27 gns27 vdd vss pl12_rstring_slx
XSLP28 tp28 xp gps28 gns28 vdd vss pl12_rstring_slx
XSLP29 tp29 xp gps29 gns29 vdd vss pl12_rstring_slx
XSLP30 tp30 xp gps30 gns30 vdd vss pl12_rstring_slx
XSLP31 tp31 xp gps31 gns31 vdd vss pl12_rstring_slx
XSLP32 tp32 xp gps32 gns32 vdd vss pl12_rstring_sl32
* ---- N string, main: 32 x Rm from vrefn (nn0) to vrefp (nn32)
XRMN0 vrefn nn1 vss rppd w=2u l=5.5u b=0   $ Rm 749 ohm: w=2u for matching (0.53 % sigma a resistor, 0.47 mV at the middle tap), l=5.5u
XRMN1 nn1 nn2 vss rppd w=2u l=5.5u b=0
XRMN2 nn2 nn3 vss rppd w=2u l=5.5u b=0
XRMN3 nn3 nn4 vss rppd w=2u l=5.5u b=0
XRMN4 nn4 nn5 vss rppd w=2u l=5.5u b=0
XRMN5 nn5 nn6 vss rppd w=2u l=5.5u b=0
XRMN6 nn6 nn7 vss rppd w=2u l=5.5u b=0
XRMN7 nn7 nn8 vss rppd w=2u l=5.5u b=0
XRMN8 nn8 nn9 vss rppd w=2u l=5.5u b=0
XRMN9 nn9 nn10 vss rppd w=2u l=5.5u b=0
XRMN10 nn10 nn11 vss rppd w=2u l=5.5u b=0
XRMN11 nn11 nn12 vss rppd w=2u l=5.5u b=0
XRMN12 nn12 nn13 vss rppd w=2u l=5.5u b=0
XRMN13 nn13 nn14 vss rppd w=2u l=5.5u b=0
XRMN14 nn14 nn15 vss rppd w=2u l=5.5u b=0
XRMN15 nn15 nn16 vss rppd w=2u l=5.5u b=0
XRMN16 nn16 nn17 vss rppd w=2u l=5.5u b=0
XRMN17 nn17 nn18 vss rppd w=2u l=5.5u b=0
XRMN18 nn18 nn19 vss rppd w=2u l=5.5u b=0
XRMN19 nn19 nn20 vss rppd w=2u l=5.5u b=0
XRMN20 nn20 nn21 vss rppd w=2u l=5.5u b=0
XRMN21 nn21 nn22 vss rppd w=2u l=5.5u b=0
XRMN22 nn22 nn23 vss rppd w=2u l=5.5u b=0
XRMN23 nn23 nn24 vss rppd w=2u l=5.5u b=0
XRMN24 nn24 nn25 vss rppd w=2u l=5.5u b=0
XRMN25 nn25 nn26 vss rppd w=2u l=5.5u b=0
XRMN26 nn26 nn27 vss rppd w=2u l=5.5u b=0
XRMN27 nn27 nn28 vss rppd w=2u l=5.5u b=0
XRMN28 nn28 nn29 vss rppd w=2u l=5.5u b=0
XRMN29 nn29 nn30 vss rppd w=2u l=5.5u b=0
XRMN30 nn30 nn31 vss rppd w=2u l=5.5u b=0
XRMN31 nn31 vrefp vss rppd w=2u l=5.5u b=0
* ---- N string, sub: 32 x Rs, tn0 .. tn32
XRSN0 tn0 tn1 vss rppd w=0.5u l=7.5u b=0   $ Rs 3.97 kohm: w=0.5u, narrow; its matching counts 30x less than the main string's
XRSN1 tn1 tn2 vss rppd w=0.5u l=7.5u b=0
XRSN2 tn2 tn3 vss rppd w=0.5u l=7.5u b=0
XRSN3 tn3 tn4 vss rppd w=0.5u l=7.5u b=0
XRSN4 tn4 tn5 vss rppd w=0.5u l=7.5u b=0
XRSN5 tn5 tn6 vss rppd w=0.5u l=7.5u b=0
XRSN6 tn6 tn7 vss rppd w=0.5u l=7.5u b=0
XRSN7 tn7 tn8 vss rppd w=0.5u l=7.5u b=0
XRSN8 tn8 tn9 vss rppd w=0.5u l=7.5u b=0
XRSN9 tn9 tn10 vss rppd w=0.5u l=7.5u b=0
XRSN10 tn10 tn11 vss rppd w=0.5u l=7.5u b=0
XRSN11 tn11 tn12 vss rppd w=0.5u l=7.5u b=0
XRSN12 tn12 tn13 vss rppd w=0.5u l=7.5u b=0
XRSN13 tn13 tn14 vss rppd w=0.5u l=7.5u b=0
XRSN14 tn14 tn15 vss rppd w=0.5u l=7.5u b=0
XRSN15 tn15 tn16 vss rppd w=0.5u l=7.5u b=0
XRSN16 tn16 tn17 vss rppd w=0.5u l=7.5u b=0
XRSN17 tn17 tn18 vss rppd w=0.5u l=7.5u b=0
XRSN18 tn18 tn19 vss rppd w=0.5u l=7.5u b=0
XRSN19 tn19 tn20 vss rppd w=0.5u l=7.5u b=0
XRSN20 tn20 tn21 vss rppd w=0.5u l=7.5u b=0
XRSN21 tn21 tn22 vss rppd w=0.5u l=7.5u b=0
XRSN22 tn22 tn23 vss rppd w=0.5u l=7.5u b=0
XRSN23 tn23 tn24 vss rppd w=0.5u l=7.5u b=0
XRSN24 tn24 tn25 vss rppd w=0.5u l=7.5u b=0
XRSN25 tn25 tn26 vss rppd w=0.5u l=7.5u b=0
XRSN26 tn26 tn27 vss rppd w=0.5u l=7.5u b=0
XRSN27 tn27 tn28 vss rppd w=0.5u l=7.5u b=0
XRSN28 tn28 tn29 vss rppd w=0.5u l=7.5u b=0
XRSN29 tn29 tn30 vss rppd w=0.5u l=7.5u b=0
XRSN30 tn30 tn31 vss rppd w=0.5u l=7.5u b=0
XRSN31 tn31 tn32 vss rppd w=0.5u l=7.5u b=0
* ---- N string, main-tap switches: even nodes to tn0, odd to tn32
XSMN0 vrefn tn0 gnm0 vss pl12_rstring_smn   $ node at 0.000 V
XSMN1 nn1 tn32 gnm1 vss pl12_rstring_smn   $ node at 0.031 V
XSMN2 nn2 tn0 gnm2 vss pl12_rstring_smn   $ node at 0.062 V
XSMN3 nn3 tn32 gnm3 vss pl12_rstring_smn   $ node at 0.094 V
XSMN4 nn4 tn0 gnm4 vss pl12_rstring_smn   $ node at 0.125 V
XSMN5 nn5 tn32 gnm5 vss pl12_rstring_smn   $ node at 0.156 V
XSMN6 nn6 tn0 gnm6 vss pl12_rstring_smn   $ node at 0.188 V
XSMN7 nn7 tn32 gnm7 vss pl12_rstring_smn   $ node at 0.219 V
XSMN8 nn8 tn0 gnm8 vss pl12_rstring_smn   $ node at 0.250 V
XSMN9 nn9 tn32 gnm9 vss pl12_rstring_smn   $ node at 0.281 V
XSMN10 nn10 tn0 gpm10 gnm10 vdd vss pl12_rstring_smt   $ node at 0.312 V
XSMN11 nn11 tn32 gpm11 gnm11 vdd vss pl12_rstring_smt   $ node at 0.344 V
XSMN12 nn12 tn0 gpm12 gnm12 vdd vss pl12_rstring_smt   $ node at 0.375 V
XSMN13 nn13 tn32 gpm13 gnm13 vdd vss pl12_rstring_smt   $ node at 0.406 V
XSMN14 nn14 tn0 gpm14 gnm14 vdd vss pl12_rstring_smt   $ node at 0.438 V
XSMN15 nn15 tn32 gpm15 gnm15 vdd vss pl12_rstring_smt   $ node at 0.469 V
XSMN16 nn16 tn0 gpm16 gnm16 vdd vss pl12_rstring_smt   $ node at 0.500 V
XSMN17 nn17 tn32 gpm17 gnm17 vdd vss pl12_rstring_smt   $ node at 0.531 V
XSMN18 nn18 tn0 gpm18 gnm18 vdd vss pl12_rstring_smt   $ node at 0.562 V
XSMN19 nn19 tn32 gpm19 gnm19 vdd vss pl12_rstring_smt   $ node at 0.594 V
XSMN20 nn20 tn0 gpm20 gnm20 vdd vss pl12_rstring_smt   $ node at 0.625 V
XSMN21 nn21 tn32 gpm21 gnm21 vdd vss pl12_rstring_smt   $ node at 0.656 V
XSMN22 nn22 tn0 gpm22 gnm22 vdd vss pl12_rstring_smt   $ node at 0.688 V
XSMN23 nn23 tn32 gpm23 vdd pl12_rstring_smp   $ node at 0.719 V
XSMN24 nn24 tn0 gpm24 vdd pl12_rstring_smp   $ node at 0.750 V
XSMN25 nn25 tn32 gpm25 vdd pl12_rstring_smp   $ node at 0.781 V
XSMN26 nn26 tn0 gpm26 vdd pl12_rstring_smp   $ node at 0.812 V
XSMN27 nn27 tn32 gpm27 vdd pl12_rstring_smp   $ node at 0.844 V
XSMN28 nn28 tn0 gpm28 vdd pl12_rstring_smp   $ node at 0.875 V
XSMN29 nn29 tn32 gpm29 vdd pl12_rstring_smp   $ node at 0.906 V
XSMN30 nn30 tn0 gpm30 vdd pl12_rstring_smp   $ node at 0.938 V
XSMN31 nn31 tn32 gpm31 vdd pl12_rstring_smp   $ node at 0.969 V
XSMN32 vrefp tn0 gpm32 vdd pl12_rstring_smp   $ node at 1.000 V
* ---- N string, output switches: tn<j> to xn
XSLN0 tn0 xn gps0 gns0 vdd vss pl12_rstring_sl0
XSLN1 tn1 xn gps1 gns1 vdd vss pl12_rstring_slx
XSLN2 tn2 xn gps2 gns2 vdd vss pl12_rstring_slx
XSLN3 tn3 xn gps3 gns3 vdd vss pl12_rstring_slx
XSLN4 tn4 xn gps4 gns4 vdd vss pl12_rstring_slx
XSLN5 tn5 xn gps5 gns5 vdd vss pl12_rstring_slx
XSLN6 tn6 xn gps6 gns6 vdd vss pl12_rstring_slx
XSLN7 tn7 xn gps7 gns7 vdd vss pl12_rstring_slx
XSLN8 tn8 xn gps8 gns8 vdd vss pl12_rstring_sl16
XSLN9 tn9 xn gps9 gns9 vdd vss pl12_rstring_slx
XSLN10 tn10 xn gps10 gns10 vdd vss pl12_rstring_slx
XSLN11 tn11 xn gps11 gns11 vdd vss pl12_rstring_slx
XSLN12 tn12 xn gps12 gns12 vdd vss pl12_rstring_slx
XSLN13 tn13 xn gps13 gns13 vdd vss pl12_rstring_slx
XSLN14 tn14 xn gps14 gns14 vdd vss pl12_rstring_slx
XSLN15 tn15 xn gps15 gns15 vdd vss pl12_rstring_slx
XSLN16 tn16 xn gps16 gns16 vdd vss pl12_rstring_sl16
XSLN17 tn17 xn gps17 gns17 vdd vss pl12_rstring_slx
XSLN18 tn18 xn gps18 gns18 vdd vss pl12_rstring_slx
XSLN19 tn19 xn gps19 gns19 vdd vss pl12_rstring_slx
XSLN20 tn20 xn gps20 gns20 vdd vss pl12_rstring_slx
XSLN21 tn21 xn gps21 gns21 vdd vss pl12_rstring_slx
XSLN22 tn22 xn gps22 gns22 vdd vss pl12_rstring_slx
XSLN23 tn23 xn gps23 gns23 vdd vss pl12_rstring_slx
XSLN24 tn24 xn gps24 gns24 vdd vss pl12_rstring_sl16
XSLN25 tn25 xn gps25 gns25 vdd vss pl12_rstring_slx
XSLN26 tn26 xn gps26 gns26 vdd vss pl12_rstring_slx
XSLN27 tn27 xn gps27 gns27 vdd vss pl12_rstring_slx
XSLN28 tn28 xn gps28 gns28 vdd vss pl12_rstring_slx
XSLN29 tn29 xn gps29 gns29 vdd vss pl12_rstring_slx
XSLN30 tn30 xn gps30 gns30 vdd vss pl12_rstring_slx
XSLN31 tn31 xn gps31 gns31 vdd vss pl12_rstring_slx
XSLN32 tn32 xn gps32 gns32 vdd vss pl12_rstring_sl32
.ends pl12_rstring
