# paced-ladder

paced-ladder is a 10-bit, 2 MS/s differential SAR ADC macro for the general-purpose analog input of a
microcontroller, on IHP SG13G2 (sg13_lv devices, VDD 1.08 to 1.32 V, -40 to 85 C). It converts a
+-1.0 V differential input at a 0.5 V common mode against references of 1.0 V and 0 V (1 LSB =
1.953 mV), takes 14 cycles of a 28 MHz clock per sample, and trims its own comparator offset at
power-up. The analog core is hand-written SPICE; the controller is synthesisable SystemVerilog.

The binding specification is kept outside this repository (specification.md of the project's shared
documents, sections 1 to 3); its locked rows are copied in `signoff/paced_ladder.limits.toml`.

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
| `design/pl_sampler.spice` | top-plate sampler: per side a bootstrapped NMOS with a PMOS in parallel (plain TG in c0, boosted from c1), cal switches to vmid |
| `design/pl_cdac.spice` | differential 4-bit cap_cmim array (8, 4, 2, 1 units and Cx a side, Cu = 80 fF), dummy ring, bottom-plate drivers |
| `design/pl_rstring.spice` | two-step rppd string (3-bit main, 3-bit sub), at most three TGs closed per code |
| `design/pl_comp.spice` | PMOS-input StrongARM, 5-bit capacitive trim plus the calibration half step, set-reset latch, ready |
| `design/pl_core.spice` | the analog core that wires the four leaves (benches include it) |
| `rtl/pl_ctrl.sv`, `rtl/pl_strdec.sv` | the controller: frame, start-up calibration, SAR register moved by the comparator's ready, string decoder, output register |
| `benches/` | ngspice decks (dnl, settle, dc, cal, power and the blocks' own), post scripts, the controller's RTL bench (`benches/logic/`) and the bench wrappers that d_cosim loads (`benches/cosim/`) |
| `python/paced_ladder/` | numpy measurements: transition steps and DNL, best-fit line with gain and offset error, coherent-FFT SNDR |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` (every open item) |
| `docs/` | design-review table, failure notes |

Interface conventions: output code 0 to 1023, offset binary, rising with VINP - VINN; the sample taken
in frame k is presented on dout with drdy at the start of frame k+1; drdy stays low until the first
conversion after calibration; calibration ends (cal_done) 85 cycles after the first clock edge that
follows RST_N's rise.

## Results

<!-- results: begin -->
*No sign-off run has been recorded here yet.*
<!-- results: end -->

The table is written by `scripts/results_table.py` from a run's `spec/table.md`, and names that run.
Open items, with their best figures, are in `signoff/pending`.

## Set-up and use

Two commands, from a fresh clone on a machine with the tools below:

    make demo     # the main job: the whole converter at the typical corner converts the six DC inputs
    make test     # pytest, the controller's RTL bench, and signoff run signoff/paced_ladder.toml

`make demo` builds the controller images that ngspice's d_cosim loads (Icarus) and runs
`signoff sim signoff/paced_ladder.toml dc --corner tt`, which prints the six codes, the calibration
cycles and the line's figures. `.ci/run` installs the Python packages (`requirements.txt`) and calls
`make test`.

Tools the project needs (not part of it): ngspice 45 with d_cosim and Icarus Verilog's libvvp, Icarus
Verilog, Yosys with read_slang, OpenSTA (`sta`), Python 3 with numpy and pytest, the IHP SG13G2 kit
under `$PDK_ROOT`, and **signoff**, the project's sign-off command. Only a `signoff run` whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the
pending list.
