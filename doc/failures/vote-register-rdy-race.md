# The vote register sampled rdy at the edge that resets the comparator

Seen: in the routed controller, hold was missed by 0.16 ns at the slow corner and 0.10 ns at the fast
one, from rdy's fall to the vote register ones[0] (clocked at clk's fall), with rdy's fall taken at
clk's fall; the resizer leaves paths that start at a clock source alone. A constraint then stood in:
rdy's earliest fall counted from strobe's least delay after clk (set_min_delay 0.3 ns clk to strobe,
met by 0.05 ns at the fast corner), the comparator's reset time taken as zero, and the model's reset
delay (0.1 ns) kept rdy high through the register's edge. The vote paths' hold was then met by
0.127 ns (slow) and 0.201 ns (fast) (flow/run.sh on commit 15c29fe, 2026-12-24).
Cause: pl_ctrl.sv counted a vote when sen && rdy && cmp at clk's falling edge, the edge whose strobe
fall resets the comparator and drops rdy: a race between clk's tree and the strobe gate plus the
comparator's reset, decided only by the clock tree's delays.
Fix: the votes are counted in the rdy domain, as the SAR register's bits are. vclk = rdy & clk & vwin
(vwin high through calibration's strobe cycles, changed at rising edges while rdy is low) clocks a
4-bit counter ones, which adds cmp (valid before rdy rises) and carries the step it counts (vstep):
the first ready of a new step restarts the count. The edge that ends a step, half a cycle or more
after its last ready, reads ones if vstep is this step and no votes otherwise (a step without a
ready). Nothing samples rdy's fall, and no clk edge writes the counter: its seven flip-flops see at
most calibration's 75 readies. A first version kept the count running and subtracted a base register
on clk at each step's end; it passed the same benches, but its four more flip-flops on clk took the
controller's current to 145.3 uA (power bench at tt). flow/pl_ctrl.sdc no longer bounds strobe's
least delay and places rdy's fall at clk's fall; it finds vclk's gates with the rclk ones (11 clock
nets, 19 cells) and stops clk on them; cmp's input delay is its 0.05 ns lead before rdy (the 0 ns
against the rdy edge before timed nothing). Calibration still ends after 85 cycles.
Figures, the working tree over 15c29fe, 2026-12-24:
- benches/logic/run.sh: rtl_checks 12828, rtl_fails 0 (6414 of them with +t_rst=0, the model's reset
  delay at 0); 145 calibration steps against the bench's own vote count, 13 with split votes, and
  calibrations whose steps 1 and 3 have no ready (a count left from the step before fails 4 checks);
  85 cycles; reset_unknown 0 over 513 edges. The old register passed the +t_rst=0 run as well (in
  Icarus its falling-edge process read rdy before the strobe's fall reached the model): the race shows
  in routed timing only.
- flow/run.sh: setup / hold slack 0.147 / 0.293 ns (slow) and 0.095 / 0.124 ns (fast), against 0.466 /
  0.127 and 1.020 / 0.048 on 15c29fe; 474 cells, 8098 um2 (461, 7853). The worst setup path is now cmp
  into the SAR register's bit 9, the lead that the SDC now times. Vote paths (OpenSTA on the routed
  design, the flow's SDC): hold into the counter 0.506 ns (slow) and 0.209 ns (fast), its own loop at
  one vclk edge; counter to trim 7.66 and 6.94 ns; cmp into the counter, setup 0.469 and 0.226 ns.
- signoff sim signoff/paced_ladder.toml cal --corner tt --samples 0: cycles 85, trim 16, offset 0.2 mV
  (0.10 LSB), untrimmed 1 mV, as on 15c29fe.
- signoff sim signoff/paced_ladder.toml power --corner tt --samples 0: i_ctrl_ua 137.5 (134.2 on
  15c29fe), i_total_ua 237.3 (233.9) against 250. OpenSTA takes activity from the VCD on the 48 ports
  only and clocks the counter as often as clk's registers; it is idle after calibration.
