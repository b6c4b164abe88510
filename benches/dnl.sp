dnl: DNL at the capacitor transitions
.include $ROOT/design/pl_core.spice
.param tclk = {1/28e6}
.param td = 10n

* supplies and references through the bench's source impedances
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 1
vrefp vrefp_s 0 {vref}
rrefp vrefp_s vrefp 25
vrefn vrefn_s 0 0
rrefn vrefn_s vrefn 25
* zero input at 0.5 V common mode, 100 ohm a side
vinp vinp_s 0 0.5
rinp vinp_s vinp 100
vinn vinn_s 0 0.5
rinn vinn_s vinn 100
* the sequencer's clock (28 MHz, 0.5 ns edges)
vclk clk_a 0 pulse(0 {vdd} {td} 0.5n 0.5n {tclk/2-0.5n} {tclk})

aclk [clk_a] [clk_d] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [clk_d] [smp_d bst_d b3_d b2_d b1_d b0_d sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d
+ sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d] null seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/dnl_seq.vvp"] delay=1p
adrv [smp_d bst_d b3_d b2_d b1_d b0_d sm8_d sm7_d sm6_d sm5_d sm4_d sm3_d sm2_d sm1_d sm0_d
+ sl8_d sl7_d sl6_d sl5_d sl4_d sl3_d sl2_d sl1_d sl0_d] [smp bst b3 b2 b1 b0 sm8 sm7 sm6 sm5 sm4 sm3 sm2 sm1 sm0
+ sl8 sl7 sl6 sl5 sl4 sl3 sl2 sl1 sl0] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* trim at its centre 10000, no half step, comparator idle (strobe low: reset)
vt4 trim4 0 {vdd}
* cal closes the top plates onto vmid for the first 5 ns, so that the operating point has no floating
* node; the first track starts at td = 10 ns
vcal cal 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xcore vinp vinn vrefp vrefn smp bst cal 0 b3 b2 b1 b0
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8
+ trim4 0 0 0 0 0 cmp cmpn rdy vdd 0 pl_core
* the differential top-plate voltage (bench only)
btop vtop 0 v = v(xcore.topp) - v(xcore.topn)

.options method=gear reltol=1e-4
.tran 0.2n {td + 40*tclk}
.save v(vtop)

.csparam tclkv = {tclk}
.csparam tdv = {td}
.control
run
* read the top plates 1 ns before each code window ends
let t_ = tdv + 7*tclkv - 1n
meas tran lv0 find v(vtop) at=$&t_
let t_ = tdv + 10*tclkv - 1n
meas tran lv1023 find v(vtop) at=$&t_
let t_ = tdv + 17*tclkv - 1n
meas tran lv63 find v(vtop) at=$&t_
let t_ = tdv + 20*tclkv - 1n
meas tran lv64 find v(vtop) at=$&t_
let t_ = tdv + 27*tclkv - 1n
meas tran lv255 find v(vtop) at=$&t_
let t_ = tdv + 30*tclkv - 1n
meas tran lv256 find v(vtop) at=$&t_
let t_ = tdv + 37*tclkv - 1n
meas tran lv511 find v(vtop) at=$&t_
let t_ = tdv + 40*tclkv - 1n
meas tran lv512 find v(vtop) at=$&t_
let lsb = (lv1023 - lv0) / 1023
let lsb_mv = abs(lsb) * 1000
let dnl63_lsb = (lv64 - lv63) / lsb - 1
let dnl255_lsb = (lv256 - lv255) / lsb - 1
let dnl511_lsb = (lv512 - lv511) / lsb - 1
print lsb_mv dnl63_lsb dnl255_lsb dnl511_lsb
.endc
.end
