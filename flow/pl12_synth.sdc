# pl12_synth: the clock of pl12_ctrl's synthesis
# 28 MHz, the 12-bit converter's only clock (the paced-ladder architecture, section The 12-bit version
# (pl12): no 3 MS/s row). Only abc reads a period at this step; the routed flow's constraints (rdy, strobe,
# the DAC window) come with that flow.
set clk_period 35.714
create_clock -name clk -period $clk_period [get_ports clk]
set_load 0.010 [all_outputs]
