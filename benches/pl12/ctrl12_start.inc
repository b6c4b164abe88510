* ctrl12_start: pl12_ctrl's reset state from the first instant
.param tpor = {td + tclk/4}
* As benches/ctrl_start.inc for the 10-bit controller: d_cosim gives ngspice the controller's outputs
* only from the first clock edge, so the outputs whose reset value is 1 (cal, half, trim4, quiet, b3 and
* the string's sampling code 256: sm8, sm9, sl0) get that value from t = 0 until a quarter cycle after
* the first clock edge; the deck's bridges drive them as *_c.
vpor por 0 pwl(0 {vdd} {tpor} {vdd} {tpor+0.1n} 0)
bporc cal 0 v = max(v(cal_c), v(por))
bporh half 0 v = max(v(half_c), v(por))
bport t4 0 v = max(v(t4_c), v(por))
bporq quiet 0 v = max(v(quiet_c), v(por))
bporb b3 0 v = max(v(b3_c), v(por))
bpors8 sm8 0 v = max(v(sm8_c), v(por))
bpors9 sm9 0 v = max(v(sm9_c), v(por))
bporl0 sl0 0 v = max(v(sl0_c), v(por))
