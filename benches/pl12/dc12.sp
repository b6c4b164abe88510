dc12: the 12-bit converter at tt, reset, offset trim, weight calibration and six DC inputs
.include $ROOT/design/pl12_core.spice
* The paced-ladder architecture, section The 12-bit version (pl12): pl12_core with the extracted
* pl12_cdac and pl12_ctrl (NPAIRS = 1) in d_cosim (benches/cosim/pl12_dc_wrap.sv, which writes the
* calibration's record pl12_cal.txt into the run folder). Bench conditions as the 10-bit dc deck
* (benches/dc.sp): the same sources and impedances, 28 MHz, the six DC inputs of the specification's
* section 3, each held through its own sample; a frame of 19 cycles.
.param fclk = 28e6
.param tclk = {1/fclk}
.param td = 20n
* RST_N rises half a cycle before edge 3 of the clock, so the first edge after it is td + 3 tclk
.param trst = {td + 2.5*tclk}
* the calibration (45 cycles of offset trim, 5 x (3 + 22) of weights with NPAIRS = 1) ends at edge 170
* after the release, td + 172 tclk: frame k starts at td + (172 + 19 k) tclk
.param tf0 = {td + 172*tclk}
.param v1 = -0.90
.param v2 = -0.54
.param v3 = -0.18
.param v4 = 0.18
.param v5 = 0.54
.param v6 = 0.90

* supply, references
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
* inputs, 100 ohm a side, 0.5 V common mode; each switches two cycles after a sampling instant (c3)
.param tsw1 = {tf0 + 5*tclk}
.param tsw2 = {tf0 + 24*tclk}
.param tsw3 = {tf0 + 43*tclk}
.param tsw4 = {tf0 + 62*tclk}
.param tsw5 = {tf0 + 81*tclk}
vinp vinp_s 0 pwl(0 {0.5+v1/2} {tsw1} {0.5+v1/2} {tsw1+1n} {0.5+v2/2} {tsw2} {0.5+v2/2} {tsw2+1n} {0.5+v3/2}
+ {tsw3} {0.5+v3/2} {tsw3+1n} {0.5+v4/2} {tsw4} {0.5+v4/2} {tsw4+1n} {0.5+v5/2} {tsw5} {0.5+v5/2} {tsw5+1n} {0.5+v6/2})
vinn vinn_s 0 pwl(0 {0.5-v1/2} {tsw1} {0.5-v1/2} {tsw1+1n} {0.5-v2/2} {tsw2} {0.5-v2/2} {tsw2+1n} {0.5-v3/2}
+ {tsw3} {0.5-v3/2} {tsw3+1n} {0.5-v4/2} {tsw4} {0.5-v4/2} {tsw4+1n} {0.5-v5/2} {tsw5} {0.5-v5/2} {tsw5+1n} {0.5-v6/2})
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

* the controller, with its string code out, decoded into sm and sl by the logic of its own decoder
* pl12_strdec as gates (benches/pl12/strdec12_gates.inc): ngspice's d_cosim runs one Icarus simulation
* a process, and one with pl12_ctrl's 96 outputs stalls at the first clock edge
* (doc/failures/dcosim-port-count.md)
ain [clk_a rst_a cmp rdy] [clk_d rst_d cmp_d rdy_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actl [clk_d rst_d cmp_d rdy_d] [smp_d bst_d cal_d strobe_d quiet_d b3_d b2_d b1_d b0_d r_d
+ s9_d s8_d s7_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pl12_dc_wrap.vvp"] delay=1p
.include $ROOT/benches/pl12/strdec12_gates.inc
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

* the output code as a number (bench only)
bcode code 0 v = (v(d11)>{vdd/2} ? 2048 : 0) + (v(d10)>{vdd/2} ? 1024 : 0) + (v(d9)>{vdd/2} ? 512 : 0) + (v(d8)>{vdd/2} ? 256 : 0) + (v(d7)>{vdd/2} ? 128 : 0) + (v(d6)>{vdd/2} ? 64 : 0) + (v(d5)>{vdd/2} ? 32 : 0) + (v(d4)>{vdd/2} ? 16 : 0) + (v(d3)>{vdd/2} ? 8 : 0) + (v(d2)>{vdd/2} ? 4 : 0) + (v(d1)>{vdd/2} ? 2 : 0) + (v(d0)>{vdd/2} ? 1 : 0)
btrim trimc 0 v = (v(t4)>{vdd/2} ? 16 : 0) + (v(t3)>{vdd/2} ? 8 : 0) + (v(t2)>{vdd/2} ? 4 : 0)
+ + (v(t1)>{vdd/2} ? 2 : 0) + (v(t0)>{vdd/2} ? 1 : 0)

* the comparator's output latch starts with q low, as in the 10-bit dc deck
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}

* the 10-bit dc deck's solver settings (doc/solver-tolerance.md)
.options method=gear reltol=1e-4
.tran 0.1n {tf0 + 115*tclk} 0 0.3n
.save v(code) v(drdy) v(cdone) v(rst_a) v(clk_a) v(trimc)

.csparam tclkv = {tclk}
.csparam vin1 = {v1}
.csparam vin2 = {v2}
.csparam vin3 = {v3}
.csparam vin4 = {v4}
.csparam vin5 = {v5}
.csparam vin6 = {v6}
.csparam tf0v = {tf0}
.control
run
* calibration cycles: from the first rising clock edge after RST_N rises to the edge of cal_done
meas tran t_rst when v(rst_a)=0.6 rise=1
meas tran t_e1 when v(clk_a)=0.6 rise=1 from=$&t_rst
meas tran t_cdone when v(cdone)=0.6 rise=1
let cycles = 1 + floor((t_cdone - t_e1) / tclkv + 0.5)
let t_ = tf0v + tclkv / 2
meas tran trim_code find v(trimc) at=$&t_
* codes of frames 0..5, read in the middle of the c0 that presents each (drdy high there)
let t_ = tf0v + 19.5 * tclkv
meas tran drdy1 find v(drdy) at=$&t_
meas tran code1 find v(code) at=$&t_
let t_ = tf0v + 38.5 * tclkv
meas tran code2 find v(code) at=$&t_
let t_ = tf0v + 57.5 * tclkv
meas tran code3 find v(code) at=$&t_
let t_ = tf0v + 76.5 * tclkv
meas tran code4 find v(code) at=$&t_
let t_ = tf0v + 95.5 * tclkv
meas tran code5 find v(code) at=$&t_
let t_ = tf0v + 114.5 * tclkv
meas tran code6 find v(code) at=$&t_
meas tran drdy6 find v(drdy) at=$&t_
print cycles trim_code drdy1 drdy6 vin1 vin2 vin3 vin4 vin5 vin6 code1 code2 code3 code4 code5 code6
.endc
.end
