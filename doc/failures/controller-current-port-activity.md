# The controller's current came from 48 annotated pins of 1459

Seen: the power bench's controller current, 137.5 uA of the 237.1 uA total at tt (58 % of the current
row; CI of 9c29ace), was OpenSTA's report_power on the routed netlist with `read_vcd` of the RTL's
VCD, and `report_activity_annotation` counted 48 annotated pins of 1459 (3.3 %). The 48 are the
controller's ports (4 inputs, 44 outputs): every cell pin, the clock tree's and the registers' among
them, took OpenSTA's propagated default activity.

Cause: read_vcd matches a VCD variable to a pin by its path below the scope, a top-level port or an
instance's pin (instance/pin). The RTL's VCD holds RTL signals at the module's scope; the routed
netlist's instances (Yosys's cells, the clock trees, the resizer's buffers) have no counterpart in
it, and a net inside the module is not a pin, so even the nets that keep an RTL name (cc, fc, sen,
arst_n) took nothing from it.

Fix: the activity of the routed netlist itself. `benches/cosim/ctrl_vcd.sv` records the controller's
inputs and its 44 outputs from time zero to the end of the dump (`ctrl_io.txt` in the run folder);
`benches/power_post.py` replays the inputs at their recorded times on `6_final.v` with the kit's
sg13g2_stdcell models in Icarus (`benches/cosim/ctrl_gate.sv`), compares every output with the RTL's
in each interval between two records and dout at each drdy (a difference fails the bench), dumps the
netlist's nets and its cells' pins over the same frames (1 to 8, by ctrl_vcd's rule on the netlist's
own smp and cal_done, checked against the RTL's instants) and gives that VCD to report_power. The
models have no delays, so the clock tree and the gates of strobe, rclk and vclk pass an edge at once;
in the replay's copy of the netlist every register output comes 1 fs after its cell's, and no
register can take a value launched by the same edge. Row ctrl_activity_annotated (at least 95 % of
the pins annotated) holds the current row to such a figure.

What moved (`make cosim layout && signoff sim signoff/paced_ladder.toml power --corner tt --out
build/pw` on a943ac6, 2026-12-24; the same routed netlist in both reports):

| | RTL's VCD | gate-level VCD |
|---|---|---|
| annotated pins | 48 of 1459 (3.3 %) | 1459 of 1459 (100 %) |
| controller current | 137.5 uA | 150.1 uA |
| sequential, combinational, clock | 100.5, 5.2, 59.3 uW | 109.8, 12.0, 58.3 uW |
| i_total_ua (analog 99.6 uA) | 237.1 uA | 249.7 uA against 250 |

The default had the calibration vote counter (ones, vstep and vclk's tree, idle after calibration)
12.9 uW too high and the rest 28 uW too low: the frame counter, the output register, the SAR bits
(dq, tq, past) and the rclk trees. The replay checked 797 intervals and 8 codes at drdy, no
difference. Without the 1 fs the same record gave the same figures (no race showed on this netlist).
The current row is now met by 0.3 uA. The activity is that of a simulation without delays: glitch
power is not in it.

What followed: with the calibration at 7 votes a step (the offset trim a module of its own, 472
cells), the same bench gave 149.6 uA and 249.0 uA in all (signoff sim signoff/paced_ladder.toml power
--corner tt on 31ac100's controller, 2026-12-24): the row met by 1.0 uA. The offset trim's 18
registers (counter, step, trim, half, state, vote window) took clk in every frame after the search had
ended, and the 10 bits of dout in all 14 cycles of a frame for one load. Both are now clocked through
gates of their enables (rtl/pl_offcal.sv: gclk = clk & gen, gen the search's state sampled at clk's
fall; rtl/pl_ctrl.sv: oclk = clk & den, den high at the fall in c13), each an ordinary flip-flop at
clk's fall and an AND, as strobe is built, since the kit's latch-based gating cells are dont_use in
the flow. The same bench then gave 101.3 uA for the controller (1450 of 1450 pins annotated, the RTL's
VCD 82.6) and 200.7 uA in all (signoff sim power at tt on fcb5cd4, 2026-12-24); the flow's
slack stays met (setup 0.060 ns slow, 0.061 ns fast; hold 0.291 and 0.103 ns).
