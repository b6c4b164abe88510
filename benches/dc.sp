dc: six DC inputs after calibration
.include $ROOT/design/pl_core.spice
.param fclk = 28e6
.param tclk = {1/fclk}
.param td = 20n
* RST_N rises half a cycle before edge 3 of the clock, so the first edge after it is td + 3 tclk
.param trst = {td + 2.5*tclk}
* frame k starts at td + (47 + 14 k) tclk: edge 45 after the release ends calibration
.param tf0 = {td + 47*tclk}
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
* inputs, 100 ohm a side, 0.5 V common mode; each switches two cycles after a sampling instant
.param tsw1 = {tf0 + 5*tclk}
.param tsw2 = {tf0 + 19*tclk}
.param tsw3 = {tf0 + 33*tclk}
.param tsw4 = {tf0 + 47*tclk}
.param tsw5 = {tf0 + 61*tclk}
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

* the controller
ain [clk_a rst_a cmp rdy] [clk_d rst_d cmp_d rdy_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actl [clk_d rst_d cmp_d rdy_d] [smp_d bst_d cal_d strobe_d b3_d b2_d b1_d b0_d
+ sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pl_ctrl.vvp"] delay=1p
aout [smp_d bst_d cal_d strobe_d b3_d b2_d b1_d b0_d
+ sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d]
+ [smp bst cal_c strobe b3_c b2 b1 b0 sm8 sm7 sm6 sm5 sm4 sm3 sm2 sm1_c sm0_c sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0_c
+ t4_c t3 t2 t1 t0 half_c d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drdy cdone] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* the outputs whose reset value is 1 hold it from t = 0 (benches/ctrl_start.inc)
.include $ROOT/benches/ctrl_start.inc

* the converter
xcore vinp vinn vrefp vrefn smp bst cal strobe b3 b2 b1 b0
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8
+ t4 t3 t2 t1 t0 half cmp cmpn rdy vdd 0 pl_core

* the output code as a number (bench only)
bcode code 0 v = (v(d9)>{vdd/2} ? 512 : 0) + (v(d8)>{vdd/2} ? 256 : 0) + (v(d7)>{vdd/2} ? 128 : 0)
+ + (v(d6)>{vdd/2} ? 64 : 0) + (v(d5)>{vdd/2} ? 32 : 0) + (v(d4)>{vdd/2} ? 16 : 0) + (v(d3)>{vdd/2} ? 8 : 0)
+ + (v(d2)>{vdd/2} ? 4 : 0) + (v(d1)>{vdd/2} ? 2 : 0) + (v(d0)>{vdd/2} ? 1 : 0)
btrim trimc 0 v = (v(t4)>{vdd/2} ? 16 : 0) + (v(t3)>{vdd/2} ? 8 : 0) + (v(t2)>{vdd/2} ? 4 : 0)
+ + (v(t1)>{vdd/2} ? 2 : 0) + (v(t0)>{vdd/2} ? 1 : 0)

* the comparator's output latch (a NAND set-reset pair) starts with q low: solved free, the operating
* point leaves it at its metastable point (q = qb, about VDD/2), which the solver need
* not leave (doc/failures/dc-latch-metastable-start.md)
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}

* gear at reltol 1e-4 with steps of at most 0.3 ns, the truncation test at ngspice's trtol for decks
* with XSPICE devices (1): with xtrtol 7 (trtol 7), a decision near the comparator's trip point, which
* calibration makes by design, stopped four of the six runs of the array's third drawing with 'timestep
* too small'; trapezoidal integration stopped one; reltol 1e-3 moved two codes at ff_hot
* (doc/solver-tolerance.md, doc/failures/dc-timestep-calibration-strobe-ff-wcs.md)
.options method=gear reltol=1e-4
.tran 0.1n {tf0 + 85*tclk} 0 0.3n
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
let t_ = tf0v + 14.5 * tclkv
meas tran drdy1 find v(drdy) at=$&t_
meas tran code1 find v(code) at=$&t_
let t_ = tf0v + 28.5 * tclkv
meas tran code2 find v(code) at=$&t_
let t_ = tf0v + 42.5 * tclkv
meas tran code3 find v(code) at=$&t_
let t_ = tf0v + 56.5 * tclkv
meas tran code4 find v(code) at=$&t_
let t_ = tf0v + 70.5 * tclkv
meas tran code5 find v(code) at=$&t_
let t_ = tf0v + 84.5 * tclkv
meas tran code6 find v(code) at=$&t_
meas tran drdy6 find v(drdy) at=$&t_
print cycles trim_code drdy1 drdy6 vin1 vin2 vin3 vin4 vin5 vin6 code1 code2 code3 code4 code5 code6
.endc
.end
