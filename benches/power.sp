power: supply and reference current at 2 MS/s
.include $ROOT/design/pl_core.spice
.param fclk = 28e6
.param tclk = {1/fclk}
.param td = 20n
.param trst = {td + 2.5*tclk}
.param tf0 = {td + 47*tclk}
.param fin = {2039/4096*fclk/14}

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
actl [clk_d rst_d cmp_d rdy_d] [smp_d bst_d cal_d strobe_d b3_d b2_d b1_d b0_d
+ sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d drdy_d cdone_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl_vcd.vvp"] delay=1p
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

* the comparator's output latch (a NAND set-reset pair) starts with q low: solved free, the operating
* point leaves it at its metastable point (q = qb, about VDD/2), which the solver need
* not leave (doc/failures/dc-latch-metastable-start.md)
.ic v(xcore.xcomp.q)=0 v(xcore.xcomp.qb)={vdd}

* reltol 1e-3 (the current moved by 0.013 % against reltol 1e-4 at 0.1 ns, doc/solver-tolerance.md);
* gear at ngspice's trtol for XSPICE decks (1): xtrtol 7 stopped the dc deck at decisions near the trip
* point, trapezoidal integration stopped the cal and dc decks (doc/failures/dc-timestep-calibration-strobe-ff-wcs.md)
.options method=gear reltol=1e-3
.tran 0.1n {tf0 + 127*tclk}
.save i(vvdd) i(vrefp) v(cdone) v(clk_a) v(rst_a)
.csparam tclkv = {tclk}
.csparam tf0v = {tf0}
.control
run
meas tran t_cdone when v(cdone)=0.6 rise=1
* frames 1 to 8 after calibration
let t1_ = tf0v + 14 * tclkv
let t2_ = tf0v + 126 * tclkv
meas tran ivdd avg i(vvdd) from=$&t1_ to=$&t2_
meas tran ivrefp avg i(vrefp) from=$&t1_ to=$&t2_
let i_vdd_ua = -ivdd * 1e6
let i_vrefp_ua = -ivrefp * 1e6
let i_analog_ua = i_vdd_ua + i_vrefp_ua
print i_vdd_ua i_vrefp_ua i_analog_ua
.endc
.end
