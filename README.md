# paced-ladder

paced-ladder is SAR ADC IP for the general-purpose analog input of a microcontroller, on IHP SG13G2
(sg13_lv devices, VDD 1.08 to 1.32 V, -40 to 85 C), in two macros that share their sampler, comparator
and drawing script:

- **the 10-bit macro** (pl_core with pl_ctrl): 10 bits at 2 MS/s, 14 cycles of a 28 MHz clock per
  sample, its comparator offset trimmed at power-up; signed off (SIGNOFF PASS, section Results);
- **the 12-bit macro** (pl12_core with pl12_ctrl, section The 12-bit macro): 12 bits at 1.474 MS/s, 19
  cycles per sample, a redundant half unit a side, 10-bit strings of quarter-LSB12 steps, and the MSB
  capacitor weights measured at power-up and corrected digitally; built at the typical corner, its
  corners, model parameters, SNDR, flow and datasheet section still open (`signoff/pending`).

Both convert a +-1.0 V differential input at a 0.5 V common mode against references of 1.0 V and 0 V
(1 LSB = 1.953 mV, 1 LSB12 = 0.488 mV). The analog cores are hand-written SPICE; the controllers are
synthesisable SystemVerilog; the capacitor arrays are drawn by a short KLayout script.

The binding specification is kept outside this repository (the paced-ladder specification, sections
1 to 3); its locked rows are copied in `signoff/paced_ladder.limits.toml` and
`signoff/pl_cdac.limits.toml`.

**Full scale.** The specification's input range is +-1.0 V. The top-plate parasitic scales the DAC
(not the input) by g = 16 Cu / (16 Cu + Cp), so the codes reach 0 and 1023 near +-g x VREF', not at
+-1.0 V (VREF', the reference at the array's pins, is 0.996 V). With the extracted array, the charge
run (bench `cp`) gives g x VREF' = 0.947 V (ff_hot) to 0.957 V (ss_cold), so inputs beyond about
+-0.95 V clip, and the dc bench's six codes a gain error of 4.3 to 5.3 % (the run named under
Results). The six DC inputs (+-0.90 V) and the -1 dBFS tone (0.891 V peak) stay inside.

## Block diagram

```
 VINP --[pl_sampler: boosted TG]--+-- topp ---------------------+--> pl_comp (PMOS StrongARM, 5-bit cap trim)
 VINN --[pl_sampler: boosted TG]--+-- topn ---------------------+        | cmp, rdy
          cal TGs: topp, topn -> vmid (n4 of the P string)       |        v
                                                                 |   pl_ctrl (SystemVerilog, 28 MHz)
 pl_cdac (P and N): 8Cu 4Cu 2Cu 1Cu + Cx, dummy ring             |   frame, calibration, SAR register,
   bottom-plate drivers VREFP/VREFN <- b[3:0] (P) and ~b (N)     |   string decoder, output register
   Cx_P <- xp <- pl_rstring (P)   Cx_N <- xn <- pl_rstring (N)   |        |
                 sm[8:0], sl[8:0] (shared by both strings) <-----+--> dout[9:0], drdy, cal_done
```

| Path | What |
|---|---|
| `design/pl_sampler.spice` | top-plate sampler: per side a bootstrapped NMOS with a PMOS in parallel (plain TG in c0, boosted from c1), bootstrapped cal switches to vmid |
| `design/pl_cdac.spice` | differential 4-bit cap_cmim array (8, 4, 2, 1 units and Cx a side, Cu = 80 fF), dummy ring, bottom-plate drivers |
| `design/pl_rstring.spice` | two-step rppd string (3-bit main, 3-bit sub), at most three TGs closed per code |
| `design/pl_comp.spice` | PMOS-input StrongARM, 5-bit capacitive trim plus the calibration half step, set-reset latch, ready |
| `design/pl_core.spice` | the analog core that wires the four leaves (benches include it) |
| `layout/pl_cdac.py` | the drawn capacitor array (KLayout script on the kit's PCells), written to `build/layout/pl_cdac.gds` |
| `rtl/pl_ctrl.sv`, `rtl/pl_offcal.sv`, `rtl/pl_strdec.sv` | the controller: frame, start-up offset trim (pl_offcal, 7 votes a step), SAR register moved by the comparator's ready, string decoder, output register |
| `rtl/pl_model.sv` | the real-number model of the analog core (sampler, array, strings, comparator), with the core's logic ports, for Icarus |
| `flow/` | the controller's OpenROAD flow: `run.sh` (the kit's stock ORFS flow on ihp-sg13g2, then timing at the slow and fast Liberty corners), `config.mk`, `pl_ctrl.sdc` and the flow's hooks |
| `benches/` | ngspice decks and post scripts, the controller's RTL bench and reset test (`benches/logic/`), the bench wrappers that d_cosim loads and the power bench's gate-level replay (`benches/cosim/`), the model's block decks, its converter top and the command benches dc, sndr and linearity (`benches/model/`) |
| `python/paced_ladder/` | numpy measurements: DNL at forced transitions, transition levels from a ramp or a sine histogram, DNL and INL over every code, best-fit line with gain and offset error, coherent-FFT SNDR, the sampler's tracking fit |
| `scripts/` | the results tables of the README and the review (`results_table.py`, `cpu_minutes.py`) and the datasheet's plots (`datasheet_plots.py`) |
| `signoff/` | the sign-off configurations (`paced_ladder.toml`: every locked row; `pl_cdac.toml`: the drawn array), the locked limits, and `pending` (every open item) |
| `sweeps/` | configurations run once outside CI by make targets (corner crossings, solver reference, linearity on the model) |
| `doc/` | the datasheet (`datasheet.md`) and its plots, design-review table with the CPU-minutes of each bench, crossing, mismatch, linearity and solver notes, failure notes (`doc/failures/`), layout picture |

## The 12-bit macro (pl12)

```
 VINP/VINN --[pl_sampler]-- topp/topn --+--> pl_comp (quiet setting in every string and calibration decision) --> cmp, rdy
 pl12_cdac a side: 8Cu 4Cu 2Cu 1Cu, r = Cu/2 (redundant), Cx = Cu, dummy ring;  b[3:0], r  <--+
 Cx_P <- xp, Cx_N <- xn <- pl12_rstring: two 10-bit strings (5 + 5), one set of select drivers <--+ sm[32:0], sl[32:0]
 pl12_ctrl (28 MHz): offset trim (pl_offcal, 7 votes a step), weight calibration (NPAIRS pairs a weight),
   SAR register (b3, b2, b1, b0, r normal; ten string bits quiet), string decoder, digital correction
   --> dout[11:0], drdy, cal_done; factors (weights, trim) read out and written back through caddr/cdin/cdout
```

| Path | What |
|---|---|
| `design/pl12_core.spice` | the 12-bit analog core: pl_sampler, pl12_cdac, pl12_rstring, pl_comp |
| `design/pl12_cdac.spice`, `layout/pl_cdac.py` | pl_cdac's array plus one redundant half unit r a side with its driver, drawn as the script's second top cell (`build/layout/pl12_cdac.gds`) |
| `design/pl12_rstring.spice` | both 10-bit strings (32 Rm, 32 Rs each, the sub direction reversing on every main segment) with one set of gate drivers for the select lines they share |
| `design/pl_comp.spice` | the comparator with its quiet pin (the 10-bit core ties it off): a quiet node a side with a scaled copy of the trim banks |
| `rtl/pl12_ctrl.sv`, `rtl/pl12_strdec.sv` | the 12-bit controller (parameter NPAIRS: 8 in the product, 1 in the transistor run) and its string decoder |
| `rtl/pl12_model.sv` | the first real-number model of the 12-bit core (linear array and ideal strings, offsets, noise and decision times a setting) |
| `benches/pl12/`, `benches/logic12/` | the 12-bit benches: dc12, power12, rstring12, settle12, comp12, cdac12_weights, and pl12_ctrl's RTL bench logic12 |
| `signoff/pl12.toml`, `signoff/pl12_cdac.toml` | the 12-bit configuration (kind models; every row the project's own) and the drawn 12-bit array's (kind analog) |

**Conversion.** Frame of 19 cycles: c0 presents the last code (drdy) and returns to the sampling state
(b3 = 1, b2..b0 and r at 0, the string at s = 256 quarter steps, 64 LSB12); c1, c2 track boosted; c3's
rising edge samples; c4..c8 decide b3, b2, b1, b0 and r in the comparator's normal setting with the
string held; c9..c18 the ten string bits in the quiet setting. The output is
dout = clip(floor(2048 + sum over b3..b0 and r of (d - d_sampling) W + (s - 256) / 4 + 1/8), 0, 4095), the
weights W in LSB12 on the string's grid (1/32 LSB12 in the registers).

**Calibration and its factors.** From the reset's release: the offset trim (45 cycles), then for r, b0,
b1, b2, b3 in turn three cycles with cal high and the bottom plates at b_k alone, then NPAIRS pairs of
string-only searches (b_k = 1 and the bits below at 0; b_k = 0 and every bit below at 1) in the order 1,
0, 0, 1: W_k = W(below) + mean (s0 - s1) / 4. 940 cycles with NPAIRS = 8 (logic12), 170 with 1 (dc12).
The factors are read out at any time on cdout (caddr 0..4: W_r, W_0 .. W_3; 5: the trim). With cal_load
high at the reset's release the controller waits in a load state, takes writes (cwr, caddr, cdin at
clk's rise) and starts converting when cal_load falls, with no calibration: a microcontroller keeps its
factors across a power cycle so.

**Benches.** dc12 is the one transistor run that pays for a calibration (NPAIRS = 1; the droop over a
pair at tt is about 0.02 LSB12 by the sampler_dc bench's figures, below the 0.05 that would ask for 2);
power12 starts from written-back factors. ngspice's d_cosim (Icarus) hangs on a port wider than 32
bits, so the transistor decks' wrappers give sm[32:0] and sl[32:0] as two ports each
(doc/failures/pl12-dcosim-port-over-32-bits.md); the whole pl12_ctrl, its decoder included, runs in
every 12-bit deck.

### Results of the 12-bit macro

<!-- results12: begin -->
*Generated by scripts/results_table.py from the run: signoff run signoff/pl12.toml in the CI run (.ci/run) on a clean clone of commit ff2601c, 2026-12-24, 8 workers on 8 cores, empty HOME: spec 13 of 19 rows met, the six missed ones in signoff/pending, verdict SIGNOFF OPEN.*

| Row | Limit | Worst | Unit | View | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| worst relative error of the extracted array's weights (b3..b0 and r, P, N and differential) against 2048, 1024, 512, 256 and 128 LSB12 | at most 1 | 0.8223 | % | extracted pl12_cdac | tt | 0.8223 | 0.8223 | met |
| string output's distance from final 30 ns after the code 0 to 512 step, worse of P and N | at most 0.98 | 0.2421 | mV | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler | tt | 0.2421 | 0.2421 | met on the schematic |
| largest DNL at the 31 main boundaries of either string, end-point step | at most 0.2 | 0.18027 | LSB12 | schematic | tt | 0.18027 | 0.18027 | met on the schematic |
| current of both strings from VREFP, largest over the 1024 codes, 1.0 V reference | at most 90 | 83.478 | uA | schematic | tt | 83.478 | 83.478 | met on the schematic |
| tail time constant of the string output after the half-reference step onto main node n16 | at most 3.4 | 4.5525 | ns | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler | ss_cold | 4.5525 | 4.5525 | missed on the schematic |
| mismatch sigma of the P string's middle tap (code 512, main node n16) against its ideal line | at most 0.2 | 0.10657 | LSB12 | schematic | tt, sigma of 30 samples | 0.10657 | 0.10657 | met on the schematic |
| input-referred noise of the quiet setting, .noise estimate: white density over 1 / (2 tint) (T3) | at most 0.16 | 0.18692 | mV | schematic | ff_hot | 0.079616 | 0.18692 | missed on the schematic |
| strobe to ready in the quiet setting, 0.1 mV input | at most 12 | 14.388 | ns | schematic | ss_cold | 14.388 | 14.388 | missed on the schematic |
| trim gain of the quiet setting over the normal one, mean step over codes 0 to 31 (T9) | at least 0.9, at most 1.1 | 0.95253 | ratio | schematic | tt | 0.95253 | 0.95253 | met on the schematic |
| comparator input load a side in reset, the larger side and setting, +-10 mV differential step (T3) | at most 25 | 32.864 | fF | schematic | tt | 32.864 | 32.864 | missed on the schematic |
| current from VDD and VREFP over eight frames of the -1 dBFS near-Nyquist tone at 1.474 MS/s, plus the controller's at 28 MHz | at most 250 | 484.57 | uA | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler, plus the synthesised controller | tt | 484.57 | 484.57 | missed on the schematic |
| share of the controller netlist's pins whose activity comes from the gate-level replay's VCD | at least 95 | 100 | % | synthesised controller (gate-level activity) | tt | 100 | 100 | met on the schematic |
| current from VDD and VREFP over eight frames of the -1 dBFS near-Nyquist tone, the controller left out | at most 151 | 108.21 | uA | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler | tt | 108.21 | 108.21 | met on the schematic |
| the controller's current at 28 MHz from its netlist with the replay's activity (OpenSTA, typical Liberty) | at most 80 | 376.36 | uA | synthesised controller (gate-level activity) | tt | 376.36 | 376.36 | missed on the schematic |
| largest distance of the six codes from their best-fit line, after the weight calibration | at most 2 | 0.5429 | LSB12 | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler | tt | 0.5429 | 0.5429 | met on the schematic |
| largest distance, in string codes, of a measured s0 from the s0 that s1 and the reference predict | at most 1 | 1 | codes | extracted pl12_cdac; schematic pl12_rstring, pl_comp, pl_sampler | tt | 1 | 1 | met on the schematic |
| clock cycles from reset release to cal_done, offset trim and weight calibration at NPAIRS = 8 | at most 1024 | 940 | cycles | RTL | tt | 940 | 940 | met |
| failed checks of pl12_ctrl's self-checking bench around the 12-bit model | at most 0 | 0 | checks | RTL | tt | 0 | 0 | met |
| output bits of pl12_ctrl unknown (x or z) after reset | at most 0 | 0 | outputs | RTL | tt | 0 | 0 | met |
<!-- results12: end -->

## Ports

pl_core (the analog core; the controller drives its logic inputs):

| Port | Dir | What |
|---|---|---|
| vinp, vinn | in | analog inputs, 0.5 V common mode, +-1.0 V differential (100 ohm source each at the bench) |
| vrefp, vrefn | in | references, 1.0 V and 0 V (25 ohm each, no decoupling outside the macro) |
| smp | in | sampler on (track); its fall is the sampling instant and opens the switch whatever bst does |
| bst | in | boost: c1 and c2 of a frame while smp is high (main switch); in calibration, the cal switch's boost after its pre-charge cycle |
| cal | in | top plates on vmid (calibration); its fall opens the cal switch whatever bst does |
| strobe | in | the comparator's clock: high decide, low reset (forced reset at the fall) |
| b3..b0 | in | array bits 9..6; a 1 moves the P bottom plate from VREFP to VREFN and the N one from VREFN to VREFP; sampling state b = 1000 |
| sm0..sm8, sl0..sl8 | in | string switches, shared by both strings; code 8m + j closes sm<m>, sm<m+1> and sl<j> (m even) or sl<8-j> (m odd) |
| trim4..trim0, half | in | comparator trim code (trip point rises with it) and the calibration half step (lowers it by half a step) |
| cmp, cmpn | out | decision (cmp = 1: topp > topn, above the trip point) and its complement, held through reset |
| rdy | out | one rising edge a strobe, after cmp shows the new decision; low while strobe is low |
| vdd, vss | | supply |

Inner nets that benches probe: topp, topn (top plates), xp, xn (string outputs), vmid (P string n4),
and in pl_cdac the bottom plates bp3..bp0, bn3..bn0 (labelled in the layout).

The leaves: pl_sampler (vinp vinn topp topn vmid smp bst cal vdd vss), pl_cdac (topp topn b3 b2 b1
b0 xp xn vrefp vrefn vdd vss), pl_rstring (lo hi sm0..sm8 sl0..sl8 out vmid vdd vss; the P instance
has lo = VREFP, hi = VREFN, the N instance the reverse), pl_comp (inp inn clk trim4..trim0 half outp
outn rdy vdd vss; Vtrip = Vos + k (t - 16 - half / 2)).

The controller (pl_ctrl): clk, rst_n (asynchronous assert, released through two flip-flops), cmp,
rdy in; smp, bst, cal, strobe, b[3:0], sm[8:0], sl[8:0], trim[4:0], half, dout[9:0], drdy, cal_done
out.

## Timing

A frame is 14 cycles of the 28 MHz clock (35.7 ns a cycle):

| Cycle | What happens |
|---|---|
| c0 | dout takes the code just finished, drdy high for this cycle; the bottom plates and strings return to the sampling state (code 512); smp rises, the sampler a plain transmission gate (bst low) |
| c1, c2 | track with the boosted switch (bst high) |
| c3 | smp and bst fall at its rising edge: the sampling instant |
| c4 .. c13 | strobe high phases: decisions for bits 9..0; the first rdy edge in bit k's window stores cmp and sets bit k-1 as the trial at once; a window with no decision keeps the fallback 1; rdy outside the ten windows is ignored |

The sample taken in frame k is presented on dout with drdy at the start of frame k+1; drdy stays low
until the first conversion after calibration.

Calibration, from the release of RST_N: cal high (top plates on vmid), the array and strings in the
sampling state, trim at 10000 and half high. The cal switch is a plain transmission gate through reset
and the first cycle after the release (it brings the top plates near vmid), and boosted (bst high)
from the second cycle until cal falls. Two settle cycles, then for trim bit 4 down to 0: one settle
cycle with the trial bit set, 7 strobes, a majority vote of 4 (each strobe's vote counted as its rdy
rises). cal_done rises 45 cycles after the first clock edge that follows RST_N's rise (2 of the reset
synchroniser, 2 settle cycles, 5 steps of 8 and one more; at most 96 allowed), and frame 0 starts. The
offset trim is a module of its own (`rtl/pl_offcal.sv`, NVOTE strobes a step), which the controller
instantiates with NVOTE = 7. A majority of 7 errs with a probability of 14 % when the residual lies half
a noise sigma from the trial, 1.5 % at one sigma and 0.06 % at 1.5 sigma; an error costs about that
distance beyond the half-step rounding (the paced-ladder architecture, section Timing). The first
design took 15 strobes a step and 85 cycles.

## Benches

Decks are plain ngspice; signoff supplies the models, corner, seed and cells (`signoff help spec`).

| Bench | What it runs | What it prints |
|---|---|---|
| `dnl` | the whole core with the sequencer `benches/cosim/dnl_seq.sv`: for each pair (0, 1023), (63, 64), (255, 256), (511, 512), 3 cycles of track at a zero input, 1 of hold at code 512, 3 at each code; the top plates read 1 ns before each window ends | dnl63_lsb, dnl255_lsb, dnl511_lsb (specification, section 3, DNL) |
| `settle` | the whole core, a zero input sampled, both strings stepped from code 0 to 32 into their Cx | err30_mv, the worse string 30 ns after the select edge against its value 300 ns after |
| `dc` | command bench `benches/model/dc.py`: the whole-converter deck `benches/dc.sp` (the controller in Icarus through d_cosim; its outputs that reset to 1 held there from t = 0 by `benches/ctrl_start.inc`, since d_cosim shows the Verilog's outputs only from the first clock edge): calibration, then the six inputs, each held through its frame's track and changed two cycles after its sampling instant; codes read by the stated latency, drdy checked; the line through the six points. At 28 MHz it then runs the block decks of its corner and the real-number model on the same six inputs, with the model's noise off (the deck has none); at 42 MHz (stretch row) the transistor deck alone | cycles, the six codes, inl_lsb, gain_error_pct, offset_error_lsb; the model's codes, its gain and offset error, gap_lsb (row model_agrees) and the block parameters |
| `sndr` | command bench `benches/model/sndr.py`: the block decks of its corner (below), then pl_ctrl with pl_model in Icarus (`benches/model/tb_conv.sv`): calibration, 4096 samples of a coherent tone of 0.891 V differential peak, 2039 cycles (995.6 kHz at 2 MS/s); Gaussian draws of kT/C and comparator noise with seed 1 | sndr_db over the whole band, DC and the signal bin excluded; the block parameters |
| `cal` | comparator, sampler, array and the P string with the controller inside `benches/cosim/cal_wrap.sv`: (1) RST_N low, the wrapper holds the sampler in track and the array at code 512, trim 10000, half off, and strobes the comparator at 50 MHz through a +-12 mV ramp (2 mV a strobe); (2) calibration as in the converter; (3) a +-2.4 mV ramp (0.4 mV a strobe) with the trim that calibration left. A trip point is the input midway between the last strobe low and the first high. Run for 30 fixed mismatch seeds at tt | cycles, trim_code, untrimmed_mv, offset_mv, offset_lsb, done_before_ramp |
| `power` | the whole converter: calibration, then a coherent -1 dBFS tone at 2039/4096 of the sample rate; currents into VDD and VREFP over frames 1 to 8. The controller runs in Icarus inside `benches/cosim/ctrl_vcd.sv`, which records its inputs and outputs from time zero to the end of frame 8 (`ctrl_io.txt`) and dumps the RTL's VCD. `power_post.py` runs the controller's flow (`flow/run.sh`, its own copy in the run folder), replays the recorded inputs on the routed netlist `6_final.v` with the kit's sg13g2_stdcell models (`benches/cosim/ctrl_gate.sv`), fails if any of the netlist's outputs differs from the RTL's between two records or dout at a drdy, and runs OpenSTA's report_power on the netlist with its parasitics and the replay's VCD of frames 1 to 8 (typical Liberty, 28 MHz). Beside it, for the record, the same report with the RTL's VCD, which names only the ports | i_analog_ua, i_ctrl_ua, i_total_ua, ctrl_annotated_pins, ctrl_annotated_pct (row ctrl_activity_annotated), gate_checks, gate_mismatches, gate_codes, i_ctrl_rtl_ua, ctrl_rtl_annotated_pct |
| `cp` | the whole core in hold (comparator in reset, string at code 0) and beside it pl_cdac alone, each top plate held at 0.5 V by an ideal switch: bits 2 and 1 switch with the plates held (the charge is 6 Cu VREF' a side, Cu as drawn), back, the switches open, and the bits switch again with the plates floating (each moves by 6 Cu VREF' / (16 Cu + Cp)). VREF' is the bottom plates' swing from v(vrefp) to v(vrefn) at the pins at each step (the strings' current through the 25 ohm sources leaves about 0.996 V). The plates are read 10 ns before the floating step and 10, 35 and 45 ns after it; after the step the comparator's floating tail discharges below threshold and drags both core plates down together (a 1/t drift that settles in no bench time), so each side's step at 45 ns is read with that common drift taken out (the common mode's move per volt of the tail, from the reads at 35 and 45 ns), topp - topn as read | cu_core_ff, Cp of the core and of the array alone a side, g_core = 16 Cu / (16 Cu + Cp), gain_err_cp_pct, fullscale_v = g VREF'; vrefp_pin_v, vrefn_pin_v, vref_held_v, vref_float_v (VREF' at the two steps); drift in uV/ns over 10 ns before the step (drift_p_pre_uvns, drift_n_pre_uvns, drift_cm_pre_uvns) and after it (drift_p_uvns, drift_n_uvns, drift_cm_uvns, drift_diff_uvns; drift_ap_uvns, drift_an_uvns the array alone); k_tail, cm_drift_mv (the common drift taken out at 45 ns), chk_p_ff, chk_n_ff (Cp read the same way at 10 ns minus at 45 ns) |
| `logic` | the controller's RTL bench `benches/logic/tb_pl_ctrl.sv` in Icarus, pl_ctrl against pl_model with ideal parameters (`tests/cases/model_ideal.par`, the comparator offset set by the bench per case), every code checked against the reference SAR code of the model's held input: offsets in the top sixth of a trim step (R3); the first drdy (R8); conversions over the range and a quarter step either side of transitions; answers late, missing or during track, and a comparator too slow for every bit (R7); at most three string switches; calibration within 96 cycles; each calibration step's trim bit against the bench's own count of its votes, with the comparator's noise on so that votes split (3 and 4 of 7 among them) and with steps in which the comparator is too slow to give a ready; bst in the cal switch's pre-charge; run with the model's comparator reset delay (0.1 ns) and again with none (`+t_rst=0`), the checks of both runs counted. Then the reset test `benches/logic/tb_reset.sv`: every output bit checked for x or z at each clock edge from the assertion of reset through calibration and frames, and through a second reset in mid-conversion | rtl_checks, rtl_fails (both runs), rtl_fails_t_rst0 (the run without reset delay), reset_unknown (output bits ever unknown), reset_edges |
| `cdac` | pl_cdac alone, top plates held at 0.5 V, bits switched from 1000 to 0111, back, to 1111 and 0111; every plate read 25 ns after each edge against its reference (R1) | cdac_err_lsb |
| `cdac_weights` | pl_cdac alone, top plates held at 0.5 V by ideal sources, ideal references: from the sampling state each bit switches alone and back, then Cx is driven across the string's span; each top-plate source's current is integrated in the simulation (a CCCS into 1 pF), and a weight is the differential charge dQ(topp) - dQ(topn) of its 0 -> 1 move | the weights in units, the array-alone DNL of the 511/512, 255/256 and 63/64 transitions |
| `sampler`, `sampler_dc` | pl_sampler alone into the array's load: the sampled near-Nyquist tone (SNDR, gate-oxide voltages); DC injection, hold droop, track tau against level, Ron variation, the cal switch's tau | see the rows |
| `rstring` | both strings, all 64 codes of the P string (a DC sweep of the code, selects decoded by behavioural sources) | span_err_lsb (R4), step_err_max_lsb (row string_steps, the taps that the model takes), boundary errors, vmid |
| `comp` | pl_comp alone at 28 MHz, trip points by bisection (13 halvings of +-80 mV, one strobe a trial): untrimmed trip point, trim steps, range, half step, the three trim codes that complete the model's seven points (18, 20, 24) and the superposition check at codes 15 and 31, decision time for 1 mV, cmp lead over rdy, rdy edges | vos_mv, k_mv, kmsb_mv, range_min_mv, half_mv, superpos_err_mv, tdec_ns, lead_ns, nrdy_err, i_avg_ua, nfail |
| `comp_vos` | the same fixture, the untrimmed trip point alone (30 seeds at ss_cold) | vos_mv, nfail |
| `flow` | `flow/run.sh`: the kit's stock ORFS flow on ihp-sg13g2 (sg13g2_stdcell, `flow/config.mk`, constraints `flow/pl_ctrl.sdc` at 42 MHz, which covers 28 MHz) from Yosys to the routed design, then the routed design timed at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner, each in a session of its own, with the flow's parasitics and 5 % derates | violations (detailed-route DRC, antenna, max slew, capacitance and fanout), setup and hold slack at each corner, cells, area |

## Layout of pl_cdac

`make layout` runs `$PYTHON_EXE layout/pl_cdac.py`, which draws the array on the kit's PCells (cmim,
nmos, pmos) and writes `build/layout/pl_cdac.gds`; `make layout-png` also writes the picture
`doc/pl_cdac_layout.png`. It follows the paced-ladder architecture, section Layout of pl_cdac: cmim
units at a 12 um pitch, a 4 x 8 core in a ring of 28 dummies, top plates on TopMetal1, bottom plates
on Metal5 and down to Metal3 tracks under the array, the bottom-plate drivers in one row below it.
The core's columns are single-sided (P P N N N N P P), so each top-plate bus runs between units of its
own side only: two buses a side (P in column gaps 1 and 7, N in 3 and 5), none beside the grounded
dummies. Each bus runs up to a TopVia2 beside the top core row and leaves the core on TopMetal2 over
the north dummy row; topn has a TopMetal2 trunk, topp a TopMetal1 trunk one TopVia2 further.
Metal4 strips (vss) screen the Metal3 tracks only where they cross a row gap. Every port and the
bottom plates bp3..bp0, bn3..bn0 are labelled on metal in the top cell. The drawing is the third
attempt at the core's top-plate budget (`doc/failures/top-plate-parasitic-over-budget.md`).

![pl_cdac layout](doc/pl_cdac_layout.png)

Figures of `signoff run signoff/pl_cdac.toml` on this drawing (2026-12-24, on 15c29fe with the
attempt-3 drawing, SIGNOFF PASS): the kit's KLayout DRC deck clean; LVS by netgen, circuits match
uniquely; area 14222 um2 (130.0 x 109.4 um); 434.2 fF of wiring capacitance in the C-only extraction.
The row on the array alone (`dnl511_array`, the 511/512 step from the bit weights of bench
`cdac_weights`) is -0.00029 to -0.00026 LSB over the three corners against +-0.2; the planted fault
`tests/faults/msb_unit_typed_as_bit2.patch` (one MSB unit typed as a bit-2 unit) is caught by LVS.

Neighbour coupling (design review L3). A side's columns are of two kinds, outer (P beside the
dummies, N beside P) and inner (P beside N, N beside N), and so are its rows (outer: beside the
dummy rows); at the 511/512, 255/256 and 63/64 steps both halves hold as many units of each kind, so
a coupling of any kind of neighbour scales with the weights. Each column's four tracks are counted
from its bus side, so a track sits alike against its bus in every column. What the script prints,
per bit (both sides' units together, neighbour counts summed; sum x^2 and y^2 in pitches from the
centre):

| Bit | Units | Up/down: same, other, dummy | Left/right: same, other, dummy | Sum x^2 | Sum y^2 |
|---|---|---|---|---|---|
| 3 | 16 | 24, 0, 8 | 20, 8, 4 | 84.0 | 20.0 |
| 2 | 8 | 12, 0, 4 | 10, 4, 2 | 42.0 | 10.0 |
| 1 | 4 | 4, 0, 4 | 6, 2, 0 | 13.0 | 9.0 |
| 0 | 2 | 4, 0, 0 | 2, 1, 1 | 14.5 | 0.5 |
| x | 2 | 4, 0, 0 | 2, 1, 1 | 14.5 | 0.5 |

The extraction's couplings (bench `cdac_weights` at tt, runs named in that failure note): each
top plate to its own bits' bottom plates beyond the MIM, 702, 702, 707, 697 and 696 aF a unit on topp
for bits 3 to 0 and Cx (705, 705, 714, 697, 696 on topn), so that the array alone gives -0.0003,
-0.0001 and +0.0005 LSB at the 511/512, 255/256 and 63/64 steps with nominal devices;
C(topp, bn3, bn2, bn1, bn0 and xn) = 29.3, 14.7, 0, 7.3, 7.3 aF and C(topn, bp3, bp2, bp1, bp0, xp) =
29.3, 14.7, 14.7, 0, 0 aF, which balance at the three steps. Beside them C(topp, topn) = 1.78 fF, and
the top plates' wiring to vss 24.9 fF (topp) and 18.1 fF (topn).

## The real-number model

`rtl/pl_model.sv` has the analog core's logic ports (smp, bst, cal, strobe, b, sm, sl, trim, half in;
cmp, rdy out) and real inputs for VINP and VINN, so pl_ctrl runs against it unchanged. It follows the
paced-ladder architecture, section Real-number model (with the array's equation as corrected by
design-review finding L1):

- sampler, at smp's fall: vs = (1 + a1) vd - (tau0 + tau2 vd^2) dvd/dt + n_s, n_s Gaussian with
  sigma^2 = 2 kT / C_s; the held value drifts by droop x vs over a conversion;
- array and strings, a side each: the top plate keeps its charge from the sampling instant,
  F_p(topp) = F_p(vcm + vs/2) - VREF' sum_k cb_p[k] (b_k - s_k) + cx_p (x_P - x_P(0)) and
  F_n(topn) = F_n(vcm - vs/2) + VREF' sum_k cb_n[k] (b_k - s_k) + cx_n (x_N - x_N(0)), solved for the
  plate's voltage through the piecewise-linear F (the plate's charge against its voltage, every bottom
  plate held: the array, the wiring, the sampler's junctions and the comparator's inputs in reset);
  topp - topn is zero while cal is high; each string output settles to its tap as
  x(c) = tap(c) + (x_prev - tap(c)) exp(-t / tau_s);
- comparator, at strobe's rise: cmp = (topp - topn - v_trip + n_c > 0), n_c Gaussian, with
  v_trip = vt16 + sum_j [trim_j differs from code 16's] kt_j + half kh + d kd + kcm (vcm - 0.5)
  + [cal low] (kw0 + kw (W - 512) / 512), d the previous decision (the latch's state, cmp),
  vcm = (topp + topn) / 2 (vmid, tap_p(32), while cal holds the plates) and W = 64 b + the string's
  code, the word on the DAC; cmp after tdec, rdy 0.2 ns later, no decision if the strobe falls
  first.

It reads its parameters at time zero from a text file (`+par=`, one `key index value` a line, SI
units) and draws its noise from a fixed seed (`+seed=`). `benches/model/params.py` makes that file
at the bench's corner from block runs with the corner's models and the drawn array's extraction
(the decks in `benches/model/`):

| Deck | What it runs | Parameters |
|---|---|---|
| `array.sp` | pl_core, the sampler in hold and the comparator in reset (finding L2): the top plates held at 0.5 V (charge meters on their sources) while each bit moves alone and back and the strings step from code 0 to 32 and back; then held on topp = 0.5 + x, topn = 0.5 - x, a staircase of 0.05 V from topp = 0.05 to 0.95 V; then floating while each bit moves alone and back, and the strings step from code 0 to 32 (the cross-check of the charge model, and the strings' settling) | VREF' at the array's pins, cb_p, cb_n 0..3, cx_p, cx_n, qt_p, qt_n 0..18, C_s a side (the floating MSB), tau_s (the string output's error at 10 and 25 ns, the slower side); reported: Cp a side at 0.5 V and as the cp bench takes it, and the floating steps against the charge model (float_gap_lsb) |
| `string.sp` | both strings, a DC sweep of all 64 codes | the 64 taps of each string |
| `comp.sp` | pl_comp alone: seven trip points by bisection (code 16, the five trim bits toggled, the half step; 12 halvings of +-80 mV); at code 16 the trip point of a second strobe after a first that decided +20 mV and one that decided -20 mV, and the single strobe's at a common mode of 0.40 and 0.60 V (11 halvings of +-5 mV each); then a timing run at code 16, the input 1 mV either side of the trip point | vt16, kt0..kt4, kh, kd, kcm, tdec, and tint (the strobe to fp at 0.3 V) |
| `kick.sp` | pl_core with the sampler in hold and cal low, the word on the bits and the strings (32, 512, 992), the top plates held at 0.5 +- vt/2 by ideal switches and then floating, one strobe: the trip point by bisection (10 halvings of +-4 mV) at each word | kw0, kw by a straight line in u = (W - 512) / 512 (the comparator's kick at the strobe, returned through the array from the bit drivers and references; doc/failures/model-comparator-memory.md) |
| `noise.sp` | .noise on a copy of pl_comp's input stage (bias, tail source, strobe switch, the six fingers a side) with fp and fn held at 0.15 V; a StrongARM has no steady operating point in evaluation, so .noise cannot run on pl_comp itself | the white input-referred density; sigma = density x sqrt(1 / (2 tint)), an estimate |
| `sampler.sp` | pl_sampler into C_s: four DC frames (+-0.90, +-0.45 V), then 16 samples of a coherent 875 kHz tone at 0.891 V peak; held values 5 ns and 360 ns after each sampling instant | a1 (the DC frames' slope), droop, tau0 and tau2 fitted to the tone (finding L5, `measure.fit_tracking`) |

The parameter file (`+par=PATH`): one entry a line, `key index value`, SI units, index 0 for a
scalar, `#` starts a comment; every key is required, and a missing file, an unparsed line, an unknown
key, an index out of range, a repeated or a missing entry stops the model.

| Key | What |
|---|---|
| vref_a | VREF', the reference at the array's pins under the string current |
| cb_p, cb_n 0..3 | each side's held charge of b[0]..b[3] (bits 6..9) per volt of VREF', top plate at 0.5 V; ideal 2^k Cu |
| cx_p, cx_n | each side's held charge of the string step per volt of its output; ideal Cu |
| qt_p, qt_n 0..18 | each top plate's charge at 0.05 + 0.05 i V against 0.5 V, every bottom plate held and the core in its conversion state; rising with i; ideal 16 Cu (v - 0.5) |
| cs_f, temp_k | a side's sampling capacitance (the floating MSB step) and the temperature, for kT/C (off with temp_k 0) |
| a1, tau0, tau2 | the sampler's gain term and tracking error -(tau0 + tau2 vd^2) dvd/dt |
| droop | change of the held difference over 360 ns per volt held (a leak toward zero is negative), in proportion to the time since the sampling instant |
| tap_p 0..63, tap_n 0..63, tau_s | the strings' outputs at each code (P falls from VREFP, N rises from VREFN) and their settling time constant |
| vt16, kt 0..4, kh | the trip point at trim 16 and half 0 (latch at 0, common mode 0.5 V); its change with trim bit j of code 16 toggled (j < 4 set, j = 4 cleared); its change with half |
| kd, kcm | the trip point after a decision of 1 minus that after a 0 (a strobe sequence; the model adds kd when the latch holds 1); its change per volt of the inputs' common mode, the slope from 0.40 to 0.60 V (the plates sit at 0.498 to 0.509 V before the strobes of a conversion at tt and ff_hot) |
| kw0, kw | with the plates floating (cal low), the trip point on the array's plates less vt16 at word 512, and its change from word 512 to 1024 (the model adds kw0 + kw (W - 512) / 512, W = 64 b + the string's code) |
| sn, tdec | the comparator's input-referred noise (off with 0) and the strobe-to-cmp time; rdy follows cmp by 0.2 ns if the strobe is still high, and falls 0.1 ns after the strobe falls (`+t_rst=NS` sets this reset delay; the controller samples rdy only at its rise) |

The sampler takes the input as a straight line through its last two updates when both lie within
1 ns before the sampling instant (extrapolated to the instant, dvd/dt the secant), and as held
otherwise.

The converter as a model is `benches/model/tb_conv.sv`: `iverilog -g2012 -s tb_conv` with
rtl/pl_strdec.sv, rtl/pl_offcal.sv, rtl/pl_ctrl.sv, rtl/pl_model.sv and itself, then `vvp -n X +par=P +out=F
[+seed=N] [+fclk=HZ]` and either `+dc=PATH` (one differential input a line, each held through its
frame and changed two cycles after the previous sampling instant, as benches/dc.sp does) or
`+tone_amp=V +tone_cycles=M +n=N [+tone_phase=RAD]` (fin = (fclk / 14) M / N on the clock as
simulated, the input updated at each falling clock edge and 0.1 and 0.05 ns before each rising one).
RST_N rises half a cycle before the third rising edge. The output file has `#` lines, among them
`# cal_cycles C` and `# trim T`, then one line a conversion in frame order: the code, the exact input
at its sampling instant and its slope (0 for DC). A bad argument or file, calibration past 96 cycles,
or no drdy within two frames stops it with a non-zero exit. With ideal parameters
(`tests/cases/model_ideal.par`) it gives the ideal code at every input (`tests/test_model.py`).

The controller's RTL benches (`benches/logic/run.sh`) run against pl_model with those ideal
parameters: `tb_pl_ctrl.sv` sets the comparator's offset per case by assigning the model's vt16 after
it has loaded, checks every code that drdy presents against the reference SAR code of the model's
held sample, and replaces cmp and rdy for one strobe (a late answer, no answer) or injects a ready
pulse in track (R7); after each calibration step it checks the trim bit against its own count of the
step's votes (with noise, and with steps that have no ready); it prints `PASS N checks` or `FAIL n of N checks`, and runs twice, with the model's
comparator reset delay of 0.1 ns and with none (`+t_rst=0`). `tb_reset.sv` starts with
RST_N unknown, low from 1 ns for three rising edges, then released through calibration and three
frames, then asserted again in mid-conversion and released for a second calibration; at every clock
edge after RST_N first falls it checks each of the 44 output bits as the edge comes and 0.1 ns after,
and prints the count of bits ever unknown. A bench that cannot be built or does not finish makes the
script exit non-zero.

## The controller's flow

`flow/run.sh [folder]` runs the kit's stock OpenROAD flow scripts (ORFS, `$FLOW_HOME`) for the
ihp-sg13g2 platform on sg13g2_stdcell with `flow/config.mk`, from Yosys (read_slang) to the routed
design, in a build folder (never the source tree), then times the routed design with its parasitics
at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner, each in its own OpenROAD
session, with 5 % early and late derates, and prints the flow bench's figures. The constraints
(`flow/pl_ctrl.sdc`) time clk at 42 MHz, which covers 28 MHz; rdy is a clock of its own on its
port (the SAR register's and the calibration vote counter's), strobe is clk gated (within 1.5 ns
of clk), and the array's select outputs must settle 9 ns before the next strobe. `flow/config.mk` is
the flow's design configuration (paths count from its own folder); `pre_cts.tcl` and `post_cts.tcl`
release and keep the gates that the SDC holds around the clock tree and repair timing with the tree
built; `make_tracks.tcl` and `fastroute.tcl` put the tracks on the cells' grid and hold back 30 % of
each layer in global routing; `corner_sta.tcl` times one corner (environment: PL_RESULTS, the flow's
results folder; PL_SDC; PL_LIB; PL_CORNER; PL_OUT, a `key = value` file; PL_CHECKS=1 also counts the
route DRC and antenna violations of 6_final.odb). The power bench's post script (`benches/power_post.py`)
runs the same flow into its own run folder, then simulates the routed netlist (`6_final.v`) in Icarus
on the kit's sg13g2_stdcell models, driven by the inputs that the co-simulation recorded at their
recorded times (`benches/cosim/ctrl_gate.sv`). The models have no delays, and the clock tree's buffers
and the gates of strobe, rclk and vclk then pass an edge at once; in the replay's copy of the netlist
each register output comes 1 fs after its cell's, so that no register can take a value launched by the
same edge, and the replay compares all 44 outputs with the RTL's in every interval between two records
(any difference fails the bench). Cells with no model and no connection (fill, tap) are left out of
the copy. The netlist's nets and its cells' pins are dumped from the start of frame 1 to the start of
frame 9 (frames counted by smp's rise with cal_done high, as in the RTL's dump), and OpenSTA's
report_power takes that VCD with the parasitics, the typical Liberty and 28 MHz; row
ctrl_activity_annotated holds at least 95 % of the netlist's pins to it. The activity is that of a
simulation without delays: glitches are not in it.

## Results

<!-- results: begin -->
*Generated by scripts/results_table.py from the run: signoff run signoff/paced_ladder.toml in the CI run (.ci/run) on a clean clone of commit ff2601c, 2026-12-24 (8 workers on 8 cores, empty HOME, the comparator's quiet pin tied off), verdict SIGNOFF PASS (51 of 51 rows, 3 faults).*

| Row | Limit | Worst | Unit | View | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| DNL at the 63/64 transition | at least -0.7, at most 0.7 | 0.029729 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | -0.0074231 | 0.029729 | met on the schematic |
| DNL at the 255/256 transition | at least -0.7, at most 0.7 | -0.0081185 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ss_cold | -0.0081185 | -0.0040904 | met on the schematic |
| DNL at the 511/512 transition | at least -0.7, at most 0.7 | 0.0085899 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | -0.0080826 | 0.0085899 | met on the schematic |
| string output error 30 ns after a half-reference step (0.25 LSB) | at most 3.9 | 0.5673 | mV | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ss_cold | 0.0939 | 0.5673 | met on the schematic |
| six DC codes from their best-fit line, typical corner | at most 2 | 0 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 0 | 0 | met on the schematic |
| six DC codes from their best-fit line | at most 2 | 0.6 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | 0 | 0.6 | met on the schematic |
| largest code difference, model against transistors, six DC inputs | at most 1 | 1 | LSB | model against extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | 0 | 1 | met on the schematic |
| clock cycles from reset release to the end of calibration | at most 96 | 45 | cycles | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 45 | 45 | met on the schematic |
| comparator offset after trim, 30 fixed mismatch seeds | at least -1, at most 1 | 0.3072 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt sample 1 | -0.3072 | 0.3072 | met on the schematic |
| SNDR, near-Nyquist tone, model | at least 56 | 58.646 | dB | model (parameters from extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler) | ff_hot | 58.646 | 60.208 | met on the schematic |
| current from VDD and VREFP together at 2 MS/s | at most 250 | 201.16 | uA | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 201.16 | 201.16 | met on the schematic |
| SNDR on the model, stretch | at least 59 | 58.646 | dB | model (parameters from extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler) | ff_hot | 58.646 | 60.208 | missed on the schematic (stretch) |
| six DC codes at 3 MS/s with a 42 MHz clock, stretch | at most 2 | 0.7238 | LSB | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot fclk=42000000.0 | 0 | 0.7238 | met on the schematic (stretch) |
| failed checks of the controller's self-checking bench around the model | at most 0 | 0 | checks | RTL | tt | 0 | 0 | met |
| controller outputs unknown (x or z) after reset, Icarus | at most 0 | 0 | outputs | RTL | tt | 0 | 0 | met |
| routed controller: detailed-route DRC, antenna, and max slew, capacitance and fanout violations | at most 0 | 0 | violations | routed controller | tt | 0 | 0 | met |
| worst setup slack of the routed controller, slow corner, 5 % derate | at least 0 | 0.0603 | ns | routed controller | tt | 0.0603 | 0.0603 | met |
| worst hold slack of the routed controller, slow corner, 5 % derate | at least 0 | 0.2909 | ns | routed controller | tt | 0.2909 | 0.2909 | met |
| worst setup slack of the routed controller, fast corner, 5 % derate | at least 0 | 0.061 | ns | routed controller | tt | 0.061 | 0.061 | met |
| worst hold slack of the routed controller, fast corner, 5 % derate | at least 0 | 0.1032 | ns | routed controller | tt | 0.1032 | 0.1032 | met |
| worst bottom plate against its reference 25 ns after it switches (R1) | at most 0.1 | 0.0010752 | LSB | extracted pl_cdac | ff_hot | 5.796e-07 | 0.0010752 | met |
| SNDR of the sampled -1 dBFS near-Nyquist tone (R5) | at least 66.7 | 78.184 | dB | schematic | ss_cold | 78.184 | 82.947 | met on the schematic |
| largest gate-oxide voltage of the boosted switch over the tone run, as a share of VDD | at most 1 | 0.97051 | x VDD | schematic | ss_cold | 0.91677 | 0.97051 | met on the schematic |
| track time constant with the 100 ohm source, worst input level | at most 12 | 1.353 | ns | schematic | ss_cold | 0.965 | 1.353 | met on the schematic |
| Ron variation x C over VIN 0.05..0.95 V (R5) | at most 0.3 | 0.127 | ns | schematic | ss_cold | 0.0545 | 0.127 | met on the schematic |
| differential time constant of the cal switches at 0.5 V | at most 5 | 2.228 | ns | schematic | ss_cold | 1.508 | 2.228 | met on the schematic |
| hold droop over a conversion, +-0.9 V held, input kept | at least -0.25, at most 0.25 | -0.03497 | LSB | schematic | ff_hot | -0.03497 | -5.12e-05 | met on the schematic |
| hold droop over a conversion, input reversed after sampling | at least -0.25, at most 0.25 | 0.16164 | LSB | schematic | ff_hot | 5.12e-05 | 0.16164 | met on the schematic |
| hold droop over a conversion, top plates at the common mode, input at +-0.9 V | at least -0.25, at most 0.25 | -0.044785 | LSB | schematic | ff_hot | -0.044785 | -3.415e-07 | met on the schematic |
| largest gate-oxide voltage of the cal switch over a calibration from the rails, as a share of VDD | at most 1 | 0.96256 | x VDD | schematic | ss_cold | 0.89711 | 0.96256 | met on the schematic |
| 0-to-63 span error of the P string (R4) | at least -0.2, at most 0.2 | -0.0076565 | LSB | schematic | ff_hot | -0.0076565 | 0.0071395 | met on the schematic |
| largest step error of the P string's 64 taps | at most 0.5 | 0.33813 | LSB | schematic | ss_cold | 0.25557 | 0.33813 | met on the schematic |
| the largest trim step (15 to 16), at most 1.3 LSB (R3) | at most 2.54 | 1.8945 | mV | schematic | ff_hot | 1.0352 | 1.8945 | met on the schematic |
| the smaller side of the trim range: 4.5 x the 3.0 mV sigma that rows untrimmed_sigma* hold | at least 13.5 | 15.137 | mV | schematic | ss_cold | 15.137 | 29.023 | met on the schematic |
| trip point at codes 15 and 31 against the seven-point superposition, at most half an LSB (L4) | at most 0.98 | 0.23438 | mV | schematic | ff_hot | 0.17578 | 0.23438 | met on the schematic |
| strobe to ready, 1 mV input | at most 5 | 4.3393 | ns | schematic | ss_cold | 1.2145 | 4.3393 | met on the schematic |
| the latched decision is valid before rdy rises (R7) | at least 0.05 | 0.08133 | ns | schematic | ff_hot | 0.08133 | 0.19238 | met on the schematic |
| rising rdy edges minus strobes (R7) | at least 0, at most 0 | 0 | edges | schematic | tt | 0 | 0 | met on the schematic |
| bisection trials of the comp bench whose transient stopped early | at most 0 | 0 | trials | schematic | tt | 0 | 0 | met on the schematic |
| bisection trials of the comp_vos bench whose transient stopped early | at most 0 | 0 | trials | schematic | tt | 0 | 0 | met on the schematic |
| top-plate parasitic of the whole core in hold, the larger side (finding L2) | at most 80 | 64.123 | fF | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | 62.459 | 64.123 | met on the schematic |
| differential full scale that the top-plate parasitic leaves, g x VREF | at least 0.94 | 0.94702 | V | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | 0.94702 | 0.95722 | met on the schematic |
| SNDR of the sampled near-Nyquist tone, the model's sampler against the transistors' (L5) | at most 1 | 0.11597 | dB | model against extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | ff_hot | 0.040066 | 0.11597 | met on the schematic |
| current from VDD and VREFP into the analog core at 2 MS/s (the architecture's budget) | at most 119 | 99.856 | uA | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 99.856 | 99.856 | met on the schematic |
| share of the routed controller's pins with activity from its gate-level simulation (power bench) | at least 95 | 100 | % | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 100 | 100 | met on the schematic |
| sigma of the untrimmed comparator offset, 30 seeds at ss_cold | at most 3 | 1.2574 | mV | schematic | ss_cold, sigma of 30 samples | 1.2574 | 1.2574 | met on the schematic |
| sigma of the untrimmed offset in the cal bench, 30 seeds (reported beside cal_offset) | at most 3 | 2.2087 | mV | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt, sigma of 30 samples | 2.2087 | 2.2087 | met on the schematic |
| clock cycles from reset release to the end of calibration, 7 votes a trim step (architecture, Timing) | at most 48 | 45 | cycles | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 45 | 45 | met on the schematic |
| clock cycles of calibration over the 30 fixed mismatch seeds, 7 votes a trim step | at most 48 | 45 | cycles | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt sample 1 | 45 | 45 | met on the schematic |
| mismatch sigma of the 511/512 step, the array alone | at most 0.3 | 0.27711 | LSB | extracted pl_cdac | tt, sigma of 30 samples | 0.27711 | 0.27711 | met |
| mismatch sigma of the 255/256 step, the array alone | at most 0.21 | 0.14529 | LSB | extracted pl_cdac | tt, sigma of 30 samples | 0.14529 | 0.14529 | met |
| mismatch sigma of the 63/64 step, the array alone | at most 0.11 | 0.096268 | LSB | extracted pl_cdac | tt, sigma of 30 samples | 0.096268 | 0.096268 | met |
| calibration finished before the cal bench's trimmed ramp starts | at least 1 | 1 | flag | extracted pl_cdac; schematic pl_comp, pl_rstring, pl_sampler | tt | 1 | 1 | met on the schematic |
<!-- results: end -->

The column View says which view of each block the row's bench simulates: `extracted pl_cdac` is the
drawn array's C-only extraction (`signoff/paced_ladder.toml` lists its layout), the other blocks are
their SPICE netlists. The sign-off command's Status says 'on the schematic' whenever any block of the
bench is simulated from its netlist. Rows not measured are open in `signoff/pending`.

From the same run, beside the rows:

| Corner | Gain error (dc, six codes: transistors / model) | Offset error (dc: transistors / model) | Trim code (dc) | Cu as drawn (cp) | Cp of the core, topp / topn (cp) | Cp of the array alone, topp / topn (cp) | g (cp) | Full scale g x VREF' (cp) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.71 / 4.71 % | 0.00 / 0.00 LSB | 16 | 81.4 fF | 62.6 / 55.1 fF | 28.3 / 21.7 fF | 0.957 | +-0.953 V |
| ss_cold | 4.31 / 4.31 % | 0.00 / 0.00 LSB | 16 | 89.8 fF | 62.5 / 54.5 fF | 28.5 / 21.7 fF | 0.961 | +-0.957 V |
| ff_hot | 5.31 / 5.31 % | -0.17 / -0.17 LSB | 16 | 73.2 fF | 64.1 / 55.6 fF | 28.2 / 21.6 fF | 0.951 | +-0.947 V |

The six codes (inputs -0.90, -0.54, -0.18, +0.18, +0.54, +0.90 V), transistors and model, at 28 MHz
(at 42 MHz the transistors give the same codes at every corner):

<!-- dc codes: begin -->
*Generated by scripts/dc_codes_table.py from the run: the dc bench of the CI run (.ci/run) on a clean clone of f977625, 2026-12-24.*

| Corner | Cycles | Trim | Codes (transistors) | Codes (model) | inl_lsb | Gain error (%) | gap_lsb |
|---|---|---|---|---|---|---|---|
| ff_hot | 45 | 16 | 26 220 415 608 802 997 | 26 220 415 608 802 997 | 0.7238 | 5.3137 | 0 |
| ss_cold | 45 | 16 | 31 223 415 608 800 992 | 31 223 415 608 800 992 | 0.3714 | 4.3062 | 0 |
| tt | 45 | 16 | 29 222 415 608 801 994 | 29 222 415 608 801 994 | 0.0000 | 4.7092 | 0 |
<!-- dc codes: end -->

The model's parameters from the block runs of the sndr bench (the dc bench's are the same figures):

| Corner | w3, w2, w1, w0, w_x (floating steps) | VREF' | C_s a side | tau_s | vt16; trim step (kt0); half (kh) | tdec | noise (estimate) | a1; tau0; tau2 | SNDR |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4782, 0.2392, 0.1196, 0.0598, 0.0598 | 0.9958 V | 1373 fF | 3.93 ns | 0.02 mV; 1.68 mV; -0.82 mV | 1.66 ns | 0.35 mV | -0.00070; 0.93 ns; -0.065 ns/V^2 | 59.48 dB |
| ss_cold | 0.4804, 0.2402, 0.1201, 0.0601, 0.0601 | 0.9962 V | 1499 fF | 4.48 ns | 0.02 mV; 1.02 mV; -0.51 mV | 4.21 ns | 0.20 mV | -0.00068; 1.29 ns; -0.115 ns/V^2 | 60.17 dB |
| ff_hot | 0.4752, 0.2378, 0.1190, 0.0595, 0.0595 | 0.9954 V | 1250 fF | 3.64 ns | -0.02 mV; 1.99 mV; -0.98 mV | 1.18 ns | 0.47 mV | -0.00070; 0.81 ns; -0.054 ns/V^2 | 58.53 dB |

- The model agrees with the transistors on all six inputs at every corner (row `model_agrees`,
  gap_lsb 0 at the three corners; at the ten crossings of `make crossings` 0 at eight and 1 at two,
  `doc/crossings.md`). The model run of the dc bench has its noise off, as the transistor deck has none.
- The SNDR of the -1 dBFS near-Nyquist tone (row `sndr`, at least 56 dB) is 58.5 dB at ff_hot and
  59.5 dB at tt; the stretch row (59 dB) is missed at ff_hot. The comparator's noise estimate
  dominates: 0.35 to 0.47 mV rms against the architecture's 0.25 mV (open: budget_comp_noise).
- The model's sampler (a1 from the DC frames, tau0 and tau2 fitted to 16 samples of the tone) gives
  the sampled tone's SNDR within 0.12 dB of the transistor sampler's at every corner (row
  `model_sampler_sndr`, finding L5); the fit's residual is 6 to 8 uV rms.
- Current at tt: 200.7 uA, of which 99.5 uA analog (VDD 11.9, VREFP 87.6; row `current_analog`) and
  101.3 uA the routed controller: OpenSTA on the routed netlist with its parasitics and the activity
  of its own gate-level replay, all 1450 pins annotated (row `ctrl_activity_annotated`); the RTL's
  VCD, which reaches only the 48 ports, gives 82.6 uA on the same netlist
  (`doc/failures/controller-current-port-activity.md`). The offset trim's registers and dout take
  gated clocks; the controller stays over the architecture's 70 uA (open: budget_ctrl_current).
- The routed controller: 470 cells, 8034 um2 of cells in a 12470 um2 core; no violation; slack at
  least 0.060 ns setup and 0.291 ns hold at the slow corner, 0.061 and 0.103 ns at the fast one
  (42 MHz, 5 % derates). The least setup slack at the slow corner is cmp into the vote counter, whose
  input delay holds cmp to its 0.05 ns lead before rdy; the flow took 88 s.
- Cp is the whole top-plate load in hold, from a charge run on pl_core with the extracted array (bench
  `cp`): the array's wiring (its own share above), the comparator's input in reset and the sampler's
  switches in hold, with Cu and the steps taken from the reference at the pins (VREF', 0.9954 to
  0.9962 V) and the comparator tail's common drift taken out of each side's floating step
  (`doc/failures/cp-bench-source-vref-and-drift.md`). Its gain error (1/g - 1) is 4.1 to 5.1 %; the
  dc bench's fitted gain error (4.3 to 5.3 %) holds the sampler's injection as well. Rows `core_cp`
  (at most 80 fF a side: 64.1 fF at ff_hot) and `core_fullscale` (at least 0.94 V: 0.947 V at
  ff_hot) are met.
- Calibration: 45 cycles at every corner and over the 30 seeds (rows `cal_cycles`,
  `cal_cycles_7votes`, `cal_cycles_7votes_seeds`); the trimmed offset over 30 seeds at tt is within
  +-0.31 LSB (row `cal_offset`), the untrimmed sigma in the same seeds 2.33 mV (`untrimmed_sigma`),
  both as with 15 votes a step (CI of 9c29ace). Each seed's trim code and offsets are in the
  datasheet, section Calibration and reset.
- Mismatch of the drawn array over the 30 seeds (rows `sigma_step*`): 0.277 LSB at the 511/512 step,
  0.145 at 255/256, 0.096 at 63/64; over 300 seeds (`make mismatch`, `doc/mismatch.md`) 0.256,
  0.172 and 0.090. This is the datasheet's mismatch figure for the 511/512 step.
- The block benches and the whole converter's dc bench at the crossings of supply, temperature and
  process (`make crossings`) are in `doc/crossings.md`; the solver settings of the dc, cal and power decks in `doc/solver-tolerance.md`.

## Set-up and use

Two commands, from a fresh clone on a machine with the tools below:

    make demo     # the main job: the whole converter at the typical corner converts the six DC inputs
    make test     # pytest, the controller's RTL bench, the drawn array, and every sign-off configuration

`make demo` builds the controller images that ngspice's d_cosim loads (Icarus) and the drawn array,
and runs `scripts/demo.py`, which says what it runs and about how long it takes, then runs `signoff
sim signoff/paced_ladder.toml dc --corner tt --at fclk=28e6 --samples 0` (its whole output in
build/demo.log): the whole converter on transistors converts the six DC inputs after its calibration,
then the block decks of the typical corner give the real-number model its parameters and the model
converts the same six inputs. Every 20 s it prints where the run is (the transistor deck's simulated
time against its end, then the block decks by name); at the end it prints both sets of codes, the
calibration cycles and trim code, the line's figures and the model's gap, and signoff's verdict on
the one row whose conditions it ran (dc_line_typical). It took 16.7 minutes at e17f28c (2026-12-24)
with the machine's eight cores busy with other runs; the estimate that it prints up front is 12. `.ci/run` installs the Python packages (`requirements.txt`) and calls `make test`.
Other targets, run outside CI: `make layout` (the array's GDS), `make layout-png` (its picture),
`make crossings` (the block benches and the whole converter's dc bench at the corner crossings,
doc/crossings.md), `make mismatch` (the
array's weights over 300 seeds, doc/mismatch.md), `make solver` (the dc and power decks against a
reltol 1e-4 reference, doc/solver-tolerance.md), `make linearity` (DNL and INL over every code on the
model at each corner, doc/linearity.md) and `make plots` (the datasheet's plots from those runs).
The datasheet for users of the macro is `doc/datasheet.md`.

Tools the project needs (not part of it): ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus
Verilog, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts (`$FLOW_HOME`, default
/opt/orfs/flow), OpenSTA (`sta`), KLayout's Python module (`$PYTHON_EXE`), Magic and
Netgen (through signoff), Python 3 with numpy, pytest and matplotlib (`requirements.txt`), the IHP SG13G2 kit under `$PDK_ROOT`, and
**signoff**, the project's sign-off command. Only a `signoff run` whose last line is `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.
