power12: the 12-bit converter's supply and reference current at 1.474 MS/s, tt
.include $ROOT/design/pl12_core.spice
* The specification's section 3, Current, with the 12-bit version's frame (the paced-ladder architecture,
* section The 12-bit version (pl12), Conversion and run-time budget): pl12_core with pl12_ctrl (NPAIRS =
* 8, the product's) in d_cosim, started from written-back factors (benches/cosim/pl12_load_wrap.sv: cal_load
* high at the release, the six factors of benches/pl12/factors_tt.svh written through the controller's
* port, then cal_load low; no calibration runs), then eight frames of 19 cycles of the -1 dBFS
* near-Nyquist tone, and the average current into VDD and VREFP over those eight frames. The wrapper
* records the controller's inputs and outputs (pl12_io.txt) for the post script's gate-level replay
* (benches/pl12/power12_post.py). Sources and impedances as the 10-bit power deck (benches/power.sp).
.param fclk = 28e6
.param tclk = {1/fclk}
.param td = 20n
* RST_N rises half a cycle before edge 3 of the clock, so the first edge after it is td + 3 tclk
.param trst = {td + 2.5*tclk}
* edges 1 and 2 after the release the reset synchroniser, 3 the load state, 4 to 9 the six writes, 10
* (td + 12 tclk) starts frame 0: frame k starts at td + (12 + 19 k) tclk
.param tf0 = {td + 12*tclk}
* the tone: 2039 cycles in 4096 frames of 19 cycles, a prime near N/2 (specification, section 3, SNDR)
.param fin = {2039/4096*fclk/19}

* supply, references
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
* the tone: 0.891 V differential peak at 0.5 V common mode, 100 ohm a side
vinp vinp_s 0 sin(0.5 0.4455 {fin})
vinn vinn_s 0 sin(0.5 -0.4455 {fin})
rinp vinp_s vinp 100
rinn vinn_s vinn 100
* clock 50 ohm, 0.5 ns edges, 50 % duty, into the macro's clock pin (5 fF estimate)
vclk clk_s 0 pulse(0 {vdd} {td} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk_a 50
cclk clk_a 0 5f
* RST_N through 1 kohm
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.5n} {vdd})
rrst rst_s rst_a 1k
crst rst_a 0 5f

* the controller
ain [clk_a rst_a cmp rdy] [clk_d rst_d cmp_d rdy_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actl [clk_d rst_d cmp_d rdy_d] [smp_d bst_d cal_d strobe_d quiet_d b3_d b2_d b1_d b0_d r_d
+ sm32_d sm31_d sm30_d sm29_d sm28_d sm27_d sm26_d sm25_d sm24_d sm23_d sm22_d sm21_d sm20_d sm19_d sm18_d sm17_d sm16_d sm15_d sm14_d sm13_d sm12_d sm11_d sm10_d sm9_d sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d
+ sl32_d sl31_d sl30_d sl29_d sl28_d sl27_d sl26_d sl25_d sl24_d sl23_d sl22_d sl21_d sl20_d sl19_d sl18_d sl17_d sl16_d sl15_d sl14_d sl13_d sl12_d sl11_d sl10_d sl9_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pl12_load_wrap.vvp"] delay=1p
aout [smp_d bst_d cal_d strobe_d quiet_d b3_d b2_d b1_d b0_d r_d
+ sm32_d sm31_d sm30_d sm29_d sm28_d sm27_d sm26_d sm25_d sm24_d sm23_d sm22_d sm21_d sm20_d sm19_d sm18_d sm17_d sm16_d sm15_d sm14_d sm13_d sm12_d sm11_d sm10_d sm9_d sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d
+ sl32_d sl31_d sl30_d sl29_d sl28_d sl27_d sl26_d sl25_d sl24_d sl23_d sl22_d sl21_d sl20_d sl19_d sl18_d sl17_d sl16_d sl15_d sl14_d sl13_d sl12_d sl11_d sl10_d sl9_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d]
+ [smp bst cal_c strobe quiet_c b3_c b2 b1 b0 r
+ sm32 sm31 sm30 sm29 sm28 sm27 sm26 sm25 sm24 sm23 sm22 sm21 sm20 sm19 sm18 sm17 sm16 sm15 sm14 sm13 sm12 sm11 sm10 sm9_c sm8_c sm7 sm6 sm5 sm4 sm3 sm2 sm1 sm0
+ sl32 sl31 sl30 sl29 sl28 sl27 sl26 sl25 sl24 sl23 sl22 sl21 sl20 sl19 sl18 sl17 sl16 sl15 sl14 sl13 sl12 sl11 sl10 sl9 sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0_c
+ t4_c t3 t2 t1 t0 half_c d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cdone] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* the outputs whose reset value is 1 hold it from t = 0 (benches/pl12/ctrl12_start.inc)
.include $ROOT/benches/pl12/ctrl12_start.inc

* the converter
xcore vinp vinn vrefp vrefn smp bst cal strobe quiet b3 b2 b1 b0 r
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15 sm16 sm17 sm18 sm19 sm20 sm21 sm22 sm23 sm24 sm25 sm26 sm27 sm28 sm29 sm30 sm31 sm32
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 sl16 sl17 sl18 sl19 sl20 sl21 sl22 sl23 sl24 sl25 sl26 sl27 sl28 sl29 sl30 sl31 sl32
+ t4 t3 t2 t1 t0 half cmp cmpn rdy vdd 0 pl12_core

* the output code and the trim as numbers (bench only): the codes show that the converter converts
* while its current is measured, the trim that the written-back factor reached the comparator
bcode code 0 v = (v(d11)>{vdd/2} ? 2048 : 0) + (v(d10)>{vdd/2} ? 1024 : 0) + (v(d9)>{vdd/2} ? 512 : 0) + (v(d8)>{vdd/2} ? 256 : 0) + (v(d7)>{vdd/2} ? 128 : 0) + (v(d6)>{vdd/2} ? 64 : 0) + (v(d5)>{vdd/2} ? 32 : 0) + (v(d4)>{vdd/2} ? 16 : 0) + (v(d3)>{vdd/2} ? 8 : 0) + (v(d2)>{vdd/2} ? 4 : 0) + (v(d1)>{vdd/2} ? 2 : 0) + (v(d0)>{vdd/2} ? 1 : 0)
btrim trimc 0 v = (v(t4)>{vdd/2} ? 16 : 0) + (v(t3)>{vdd/2} ? 8 : 0) + (v(t2)>{vdd/2} ? 4 : 0)
+ + (v(t1)>{vdd/2} ? 2 : 0) + (v(t0)>{vdd/2} ? 1 : 0)

* the comparator's output latch starts with q low, as in the 10-bit decks
* (doc/failures/dc-latch-metastable-start.md)
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}

* the 10-bit power deck's solver settings: gear, reltol 1e-3, no step limit (its current moved by
* 0.013 % against reltol 1e-4 at 0.1 ns, doc/solver-tolerance.md). The run ends just past the rise that
* starts frame 8's c1, where the wrapper's record ends (the replay then sees frame 8's c0 and its code).
.options method=gear reltol=1e-3
.tran 0.1n {tf0 + 153.1*tclk}
.save i(vvdd) i(vrefp) v(rst_a) v(clk_a) v(cdone) v(drdy) v(code) v(trimc)
.csparam tclkv = {tclk}
.csparam tf0v = {tf0}
.csparam finv = {fin}
.control
run
* cycles of the start, counted as the specification counts calibration: from the first rising clock
* edge after RST_N rises to the edge of cal_done (10: no calibration, the factors written back)
meas tran t_rst when v(rst_a)=0.6 rise=1
meas tran t_e1 when v(clk_a)=0.6 rise=1 from=$&t_rst
meas tran t_cdone when v(cdone)=0.6 rise=1
let load_cycles = 1 + floor((t_cdone - t_e1) / tclkv + 0.5)
let t_ = tf0v + tclkv / 2
meas tran trim_code find v(trimc) at=$&t_
* frames 0 to 7 after the load
let t2_ = tf0v + 152 * tclkv
meas tran ivdd avg i(vvdd) from=$&tf0v to=$&t2_
meas tran ivrefp avg i(vrefp) from=$&tf0v to=$&t2_
let i_vdd_ua = -ivdd * 1e6
let i_vrefp_ua = -ivrefp * 1e6
let i_analog_ua = i_vdd_ua + i_vrefp_ua
* the codes of frames 0 to 7, read in the middle of the c0 that presents each (drdy high there)
let t_ = tf0v + 19.5 * tclkv
meas tran drdy1 find v(drdy) at=$&t_
meas tran code0 find v(code) at=$&t_
let t_ = tf0v + 38.5 * tclkv
meas tran code1 find v(code) at=$&t_
let t_ = tf0v + 57.5 * tclkv
meas tran code2 find v(code) at=$&t_
let t_ = tf0v + 76.5 * tclkv
meas tran code3 find v(code) at=$&t_
let t_ = tf0v + 95.5 * tclkv
meas tran code4 find v(code) at=$&t_
let t_ = tf0v + 114.5 * tclkv
meas tran code5 find v(code) at=$&t_
let t_ = tf0v + 133.5 * tclkv
meas tran code6 find v(code) at=$&t_
let t_ = tf0v + 152.5 * tclkv
meas tran code7 find v(code) at=$&t_
meas tran drdy8 find v(drdy) at=$&t_
print load_cycles trim_code i_vdd_ua i_vrefp_ua i_analog_ua drdy1 drdy8 code0 code1 code2 code3 code4 code5 code6 code7 tf0v tclkv finv
.endc
.end
