# The 12-bit controller draws 360 uA against its 80: 246 registers on the free clock

**Seen:** power12 at tt (`signoff sim` of a configuration of signoff/pl12_corners.toml and
benches/pl12/power12.toml, on f48bb0c, 2026-12-24): i_ctrl_ua 359.5 uA against the architecture's 80
(row power12_ctrl), i_total_ua 467.8 uA against 250 (row power12_current); the analog part 108.2 uA
against 151 (row power12_analog, met). Every one of the netlist's 14,412 pins took its activity from
the gate-level replay (633 intervals and 8 codes compared, no difference).

**Cause:** pl12_ctrl synthesised (flow/pl12_synth.sh: 4143 cells, 50,283 um2, 246 flip-flops) draws
431 uW at 28 MHz, 340 uW of it in the flip-flops, almost all their internal (clock-pin) power: each
flip-flop on clk costs about 1.5 uW whether its data moves or not. By register group (report_power
-instances on the same activity): the weights w (90 flip-flops) 135.5 uW, the SAR windows past and win
(29) 49.9, the weight accumulator acc (16) 24.1, dout (12) 20.5, the frame counter 10.2, the offset
trim's registers 26 (cc, trim, step and its state: pl_offcal's gate gen resets to open, and with
cal_load the trim is held in reset, so its gated clock runs in every cycle), trim_wb, cfg, wq, wc and
wk 33. Combinational cells 71 uW (the output sum over five 18-bit weights in every cycle), the clock
net 20 uW. The controller is not yet clock-gated (the architecture, pl12_ctrl row: every register
group gated by its enable).

**Fix:** open, in rtl/pl12_ctrl.sv and rtl/pl_offcal.sv. Gating the registers that hold still once the
conversions run (w, acc, trim_wb, cfg, wq, wc, wk and the offset trim's, about 140 flip-flops, 215 uW)
leaves about 180 uA; dout once a frame and the SAR windows in their cycles take it further. The
synthesised netlist has no clock tree and estimated wires (the Liberty's 10k wire load), so the
routed figure will be higher (the 10-bit controller: 88 uA synthesised, 134 routed).
