* ctrl_start: the controller's reset state from the first instant
.param tpor = {td + tclk/4}
* d_cosim hands ngspice a Verilog output only once the Verilog has run, at the first change of an
* input (the first clock edge at td), and the bridges start at 0: through the operating point and
* up to td every output of the controller would sit at 0, with cal and smp low (both top plates
* floating), no string switch closed (both sub strings and the string outputs floating) and the
* array at code 0. The chip's asynchronous reset sets those outputs at power-up, so the bench gives
* the outputs whose reset value is 1 (cal, half, trim4, b3 and the string's code 0: sm0, sm1, sl0)
* that value from t = 0 until a quarter cycle after the first clock edge, by which time the
* controller shows the same reset values itself. The deck's bridges drive those seven outputs as
* *_c; the sources below give the core the larger of the bridge and the start level.
vpor por 0 pwl(0 {vdd} {tpor} {vdd} {tpor+0.1n} 0)
bporc cal 0 v = max(v(cal_c), v(por))
bporh half 0 v = max(v(half_c), v(por))
bport t4 0 v = max(v(t4_c), v(por))
bporb b3 0 v = max(v(b3_c), v(por))
bpors0 sm0 0 v = max(v(sm0_c), v(por))
bpors1 sm1 0 v = max(v(sm1_c), v(por))
bporl0 sl0 0 v = max(v(sl0_c), v(por))
