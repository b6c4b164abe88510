cal: start-up calibration and the comparator's trip point
.param fclk = 28e6
.param tclk = {1/fclk}
.param td = 20n
* the bench's own strobe: period tm, first strobe at tm0
.param tm = 20n
.param tm0 = 20n
* ramp 1 (untrimmed, reset held): nu strobes across +-ru, from the second strobe on
.param ru = 12m
.param nu = 12
.param tu0 = {tm0 + tm}
.param tu1 = {tu0 + nu*tm}
* RST_N rises half a cycle before a clock edge, 40 ns after ramp 1
.param ke = {ceil((tu1 + 40n - td) / tclk)}
.param trst = {td + (ke - 0.5)*tclk}
* edge 1 after the release is td + ke tclk; edge 45 (cal_done) is td + (ke + 44) tclk
.param tcd = {td + (ke + 44)*tclk}
* ramp 2 (trimmed): nt strobes across +-rt; the bench takes the comparator back 10 ns after cal_done
.param rt = 2.4m
.param nt = 12
.param tt0 = {tm0 + ceil((tcd + 55n - tm0) / tm)*tm}
.param tt1 = {tt0 + nt*tm}

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
* the input: -ru..+ru over ramp 1, -rt..+rt over ramp 2, 0.5 V common mode, 100 ohm a side
vinp vinp_s 0 pwl(0 {0.5-ru/2} {tu0} {0.5-ru/2} {tu1} {0.5+ru/2} {tu1+20n} 0.5 {tt0-40n} 0.5
+ {tt0} {0.5-rt/2} {tt1} {0.5+rt/2})
vinn vinn_s 0 pwl(0 {0.5+ru/2} {tu0} {0.5+ru/2} {tu1} {0.5-ru/2} {tu1+20n} 0.5 {tt0-40n} 0.5
+ {tt0} {0.5+rt/2} {tt1} {0.5-rt/2})
rinp vinp_s vinp 100
rinn vinn_s vinn 100
vclk clk_s 0 pulse(0 {vdd} {td} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_s clk_a 50
cclk clk_a 0 5f
vrst rst_s 0 pwl(0 0 {trst} 0 {trst+0.5n} {vdd})
rrst rst_s rst_a 1k
crst rst_a 0 5f
* the bench's measurement switch and strobe (ideal; they change in mclk's low phase)
vmeas meas_a 0 pwl(0 {vdd} {tu1+15n} {vdd} {tu1+15.1n} 0 {tt0-45n} 0 {tt0-44.9n} {vdd})
* mclk strobes only while meas is high: nu + 2 strobes from tm0 (the last at tu1), then nt + 4 from
* two strobes before tt0 to the end (idle edges would only add breakpoints to the solver's steps)
vmclk1 mclk_a mclk_m pulse(0 {vdd} {tm0} 0.1n 0.1n {tm/2-0.1n} {tm} {nu+2})
vmclk2 mclk_m 0 pulse(0 {vdd} {tt0-2*tm} 0.1n 0.1n {tm/2-0.1n} {tm} {nt+4})

ain [clk_a rst_a cmp rdy meas_a mclk_a] [clk_d rst_d cmp_d rdy_d meas_d mclk_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actl [clk_d rst_d cmp_d rdy_d meas_d mclk_d] [smp_d bst_d cal_d strobe_d b3_d b2_d b1_d b0_d
+ sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d cdone_d] null ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_wrap.vvp"] delay=1p
aout [smp_d bst_d cal_d strobe_d b3_d b2_d b1_d b0_d
+ sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d
+ t4_d t3_d t2_d t1_d t0_d half_d cdone_d]
+ [smp_c bst cal strobe b3_c b2 b1 b0 sm8 sm7 sm6 sm5 sm4 sm3 sm2 sm1_c sm0_c sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0_c
+ t4_c t3 t2 t1 t0 half cdone] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* the wrapper's reset state from the first instant: d_cosim shows the Verilog's outputs only from its
* first input change (the first strobe and clock edge at 20 ns) and its bridges start at 0, which
* would leave both top plates, the sub string and the string output floating through the
* operating point. The outputs whose value in the measurement phase is 1 (smp, b3, the string's
* code 0: sm0, sm1, sl0, and trim4 of the reset code) take it from t = 0 until a quarter cycle after
* the first clock edge (as benches/ctrl_start.inc does for the converter decks); bst follows at
* 20 ns, so the sampler starts as a plain gate and then boosts, as in a frame.
.param tpor = {td + tclk/4}
vpor por 0 pwl(0 {vdd} {tpor} {vdd} {tpor+0.1n} 0)
bpors smp 0 v = max(v(smp_c), v(por))
bporb b3 0 v = max(v(b3_c), v(por))
bpors0 sm0 0 v = max(v(sm0_c), v(por))
bpors1 sm1 0 v = max(v(sm1_c), v(por))
bporl0 sl0 0 v = max(v(sl0_c), v(por))
bport t4 0 v = max(v(t4_c), v(por))

* comparator, sampler, array and the P string
xsamp vinp vinn topp topn vmid smp bst cal vdd 0 pl_sampler
xcdac topp topn b3 b2 b1 b0 xp vrefn vrefp vrefn vdd 0 pl_cdac
xstrp vrefp vrefn sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 xp vmid vdd 0 pl_rstring
xcomp topp topn strobe t4 t3 t2 t1 t0 half 0 cmp cmpn rdy vdd 0 pl_comp

btrim trimc 0 v = (v(t4)>{vdd/2} ? 16 : 0) + (v(t3)>{vdd/2} ? 8 : 0) + (v(t2)>{vdd/2} ? 4 : 0)
+ + (v(t1)>{vdd/2} ? 2 : 0) + (v(t0)>{vdd/2} ? 1 : 0)

* the comparator's output latch (a NAND set-reset pair) starts with q low: solved free, the operating
* point leaves it at its metastable point (q = qb, about VDD/2), which the solver need
* not leave (doc/failures/dc-latch-metastable-start.md)
.ic v(xcomp.q)=0 v(xcomp.qb)={vdd}

* gear at reltol 1e-4 with steps of at most 0.3 ns and ngspice's trtol for decks with XSPICE devices (1):
* trapezoidal integration was faster but stopped with 'timestep too small' on two of 33 runs of the
* array's third drawing, looser truncation (xtrtol 2, 3 or 7) stopped runs or moved trip points, and
* reltol 1e-3 stopped too (doc/failures/cal-deck-runtime.md). With the reset state from t = 0 (above),
* the operating point converges within the default 100 Newton iterations (cal-op-iterations.md).
.options method=gear reltol=1e-4
.tran 0.1n {tt1 + 20n} 0 0.3n
.save v(cmp) v(cdone) v(clk_a) v(rst_a) v(trimc)
.csparam tclkv = {tclk}
.csparam tmv = {tm}
.csparam tm0v = {tm0}
.csparam tu0v = {tu0}
.csparam tu1v = {tu1}
.csparam tt0v = {tt0}
.csparam tt1v = {tt1}
.csparam ruv = {ru}
.csparam rtv = {rt}
.csparam vrefv = {vref}
.control
run
let lsb = 2 * vrefv / 1024
* ramp 1: the untrimmed trip point
let a_ = tu0v + tmv
meas tran tcu when v(cmp)=0.6 rise=1 from=$&a_ to=$&tu1v
let ts_ = tm0v + floor((tcu - tm0v) / tmv) * tmv - tmv / 2
let untrimmed_mv = (-ruv + 2 * ruv * (ts_ - tu0v) / (tu1v - tu0v)) * 1000
let untrimmed_lsb = untrimmed_mv / 1000 / lsb
* calibration
meas tran t_rst when v(rst_a)=0.6 rise=1
meas tran t_e1 when v(clk_a)=0.6 rise=1 from=$&t_rst
meas tran t_cdone when v(cdone)=0.6 rise=1
let cycles = 1 + floor((t_cdone - t_e1) / tclkv + 0.5)
let done_before_ramp = t_cdone lt (tt0v - 40n)
meas tran trim_code find v(trimc) at=$&tt0v
* ramp 2: the trimmed trip point
let a_ = tt0v + tmv
meas tran tct when v(cmp)=0.6 rise=1 from=$&a_ to=$&tt1v
let ts_ = tm0v + floor((tct - tm0v) / tmv) * tmv - tmv / 2
let offset_mv = (-rtv + 2 * rtv * (ts_ - tt0v) / (tt1v - tt0v)) * 1000
let offset_lsb = offset_mv / 1000 / lsb
print cycles done_before_ramp trim_code untrimmed_mv untrimmed_lsb offset_mv offset_lsb
.endc
.end
