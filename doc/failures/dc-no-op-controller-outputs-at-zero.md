# The dc deck had no operating point at fs, 1.08 V, -40 C: the controller's outputs at 0 until its first edge

Seen: the whole-converter dc bench at the crossing fs_1v08_cold (sweeps/crossings.toml) stopped before
its transient: gmin and source stepping failed, every node NaN. The other crossings converged; five
of 30 seeds of the cal deck at tt needed 1000 Newton iterations for their operating point
(cal-op-iterations.md).

Cause: d_cosim hands ngspice a Verilog output only once the Verilog has run, at the first change of
an input: the first clock edge at td = 20 ns. Until then every dac_bridge output sits at 0, so the
operating point was solved with cal and smp low (both top plates floating on capacitors alone), no
main-tap or output switch of either string closed (both sub strings and the string outputs floating,
held only by junction leakage) and the array at code 0. A floating node held by leakage alone at
-40 C, where the junctions' leakage is smallest, leaves the Jacobian near singular. The earlier note on
d_cosim's initial value (dcosim-initial-value.md) checked the converter benches after the first edge
only.

Fix: the deck's start, not a tolerance. The chip's asynchronous reset sets the controller's outputs at
power-up; the benches now give the outputs whose reset value is 1 (cal, half, trim4, b3 and the
string's code 0: sm0, sm1, sl0) that value from t = 0 until a quarter cycle after the first clock
edge, when the controller shows the same values itself (benches/ctrl_start.inc, included by the dc
and power decks; the cal deck gives the values of its measurement phase the same way). With it the
operating point converges (by dynamic gmin stepping) and the run gives its six codes: 23, 218, 414,
609, 805, 1000, inl 0.31 LSB, model gap 0 LSB (signoff sim sweeps/crossings.toml dc --corner
fs_1v08_cold, 2026-12-24, build/xdc_fs).
