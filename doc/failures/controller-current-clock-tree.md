# The routed controller draws 134 uA, the Yosys netlist 88 uA

Seen: the power bench's controller current rose from 88.2 uA (Yosys netlist, no clock tree) to
154.6 uA on the first routed netlist, and the total to 254.4 uA against the current row's 250 uA.
Cause: the routed netlist carries clk's clock tree (21 buffers for 63 registers) and the trees of rdy;
with the builder's buf_8 and buf_16 the clock group drew 74 uW of the 186 uW. The registers'
own clock-pin power (99 uW for 83 flip-flops at 28 MHz) is the same in both netlists. Only the 48 ports
take activity from the RTL's VCD (3.4 % of the routed netlist's pins); the rest is OpenSTA's propagated
estimate, and 94 % of the power is clock-driven, which the clock's definition sets.
Fix: clock buffers from buf_2 and buf_4 only and a 50 % core utilisation (flow/config.mk): the clock
group draws 53 uW, the controller 134.2 uA and the total 233.9 uA, so the current row holds with 16 uA
to spare. The architecture's budget of 70 uA for the controller is still exceeded; the registers'
clock-pin power alone is 82 uA.
