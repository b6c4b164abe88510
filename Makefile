# paced-ladder: build what the benches load, run the main job, run the tests.
#   make demo       convert the six DC inputs at the typical corner and print the codes
#   make test       pytest, the controller's RTL bench, and every sign-off configuration in signoff/
#   make layout     the drawn capacitor array (build/layout/pl_cdac.gds) and its picture
#   make crossings  the block benches and the whole converter's dc bench at the corner crossings,
#                   once, outside CI (doc/crossings.md)
#   make mismatch   the array's weights over 300 fixed seeds, outside CI (doc/mismatch.md)
#   make solver     the dc and power decks against reltol = 1e-4 at 0.1 ns, outside CI (doc/solver-tolerance.md)
#   make linearity  DNL and INL over every code on the model at the three corners, outside CI (doc/linearity.md)
#   make plots      the datasheet's plots (doc/*.png) from the runs of make linearity
# signoff is the project's sign-off command (a tool the project needs, not part of it).

IVERILOG  ?= iverilog
VVP       ?= vvp
PYTHON    ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
BUILD     := build

RTL      := rtl/pl_strdec.sv rtl/pl_offcal.sv rtl/pl_ctrl.sv
RTL12    := rtl/pl_offcal.sv rtl/pl12_strdec.sv rtl/pl12_ctrl.sv
COSIM    := $(BUILD)/cosim/pl_ctrl.vvp $(BUILD)/cosim/ctrl_vcd.vvp $(BUILD)/cosim/cal_wrap.vvp \
            $(BUILD)/cosim/dnl_seq.vvp $(BUILD)/cosim/pl12_dc_wrap.vvp $(BUILD)/cosim/pl12_load_wrap.vvp
GDS      := $(BUILD)/layout/pl_cdac.gds $(BUILD)/layout/pl12_cdac.gds
CONFIGS  := $(filter-out %.limits.toml %_corners.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout layout-png demo test pytest rtl-test signoff crossings mismatch solver linearity plots clean

all: cosim layout

# What ngspice's d_cosim loads (simulation="ivlng"): one Icarus image a bench top.
cosim: $(COSIM)

$(BUILD)/cosim/pl_ctrl.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s pl_ctrl -o $@ $(RTL)

# the 12-bit controller's wrappers (benches/cosim/pl12_*.sv); the power bench's takes the factors it
# writes back from benches/pl12/factors_tt.svh
$(BUILD)/cosim/pl12_load_wrap.vvp: benches/pl12/factors_tt.svh
$(BUILD)/cosim/pl12_%.vvp: benches/cosim/pl12_%.sv $(RTL12)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -I benches/pl12 -s pl12_$* -o $@ $(RTL12) $< 2> $@.log || { cat $@.log; exit 1; }

$(BUILD)/cosim/%.vvp: benches/cosim/%.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s $* -o $@ $(RTL) $<

# The drawn array, from source (GDS never committed).
layout: $(GDS)

$(GDS) &: layout/pl_cdac.py
	$(PYTHON_EXE) layout/pl_cdac.py

# The committed picture of the layout (doc/pl_cdac_layout.png), from the same script.
layout-png: $(GDS)
	$(PYTHON_EXE) layout/pl_cdac.py --png doc/pl_cdac_layout.png --png12 doc/pl12_cdac_layout.png

# The controller's own bench (behavioural array and comparator): the same script that the sign-off
# command bench `logic` runs; it prints rtl_checks and rtl_fails.
rtl-test:
	@mkdir -p $(BUILD)
	bash benches/logic/run.sh | tee $(BUILD)/rtl-test.log
	@grep -q '^rtl_fails = 0$$' $(BUILD)/rtl-test.log || { echo 'RTL bench failed'; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# The main job: the whole converter with its controller at the typical corner, six DC inputs.
demo: cosim layout
	$(PYTHON) scripts/demo.py

# Every sign-off configuration; each must end SIGNOFF PASS or OPEN.
signoff: cosim layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

test: pytest rtl-test signoff

# Once, outside CI: the block benches and the whole converter's dc bench at the crossings of the
# specification's ranges.
crossings: cosim layout
	signoff sim sweeps/crossings.toml cdac cdac_weights rstring sampler_dc sampler comp settle dc --out build/crossings
	$(PYTHON) scripts/results_table.py build/crossings/spec/table.md --readme doc/crossings.md --config sweeps/crossings.toml \
	    --run "signoff sim sweeps/crossings.toml (make crossings), $$(date -u +%F), $$(git describe --always --dirty)"
	$(PYTHON) scripts/dc_codes_table.py build/crossings/spec/dc --doc doc/crossings.md \
	    --run "signoff sim sweeps/crossings.toml (make crossings), $$(date -u +%F), $$(git describe --always --dirty)"

# Once, outside CI: the drawn array's weights over 300 fixed mismatch seeds at tt.
mismatch: cosim layout
	signoff sim signoff/paced_ladder.toml cdac_weights --corner tt --samples 300 --out build/mismatch
	$(PYTHON) scripts/results_table.py build/mismatch/spec/table.md --readme doc/mismatch.md --config signoff/paced_ladder.toml \
	    --run "signoff sim signoff/paced_ladder.toml cdac_weights --samples 300 (make mismatch), $$(date -u +%F), $$(git describe --always --dirty)"

# Once, outside CI: the dc and power decks against a reference with reltol = 1e-4 and the 0.1 ns step.
solver: cosim layout
	@mkdir -p $(BUILD)/solver
	for b in dc power; do sed -e 's/^\.options method=[a-z]* .*/.options method=gear reltol=1e-4/' \
	    -e 's/^\(\.tran 0\.1n {[^}]*}\) 0 0\.3n$$/\1/' benches/$$b.sp > $(BUILD)/solver/$$b.sp; done
	signoff sim sweeps/solver.toml dc power --samples 0 -j 4 --out $(BUILD)/solver/run

# Once, outside CI: DNL and INL over every code on the model, at each corner (failures recorded too).
linearity: cosim layout
	signoff sim sweeps/linearity.toml linearity -j 3 --out $(BUILD)/linearity; \
	$(PYTHON) scripts/results_table.py $(BUILD)/linearity/spec/table.md --readme doc/linearity.md --config sweeps/linearity.toml \
	    --run "signoff sim sweeps/linearity.toml linearity (make linearity), $$(date -u +%F), $$(git describe --always --dirty)"

# The datasheet's plots, from the runs of make linearity: DNL and INL at each corner, the transfer curve
# and the spectrum of the near-Nyquist tone at tt.
LIN := $(BUILD)/linearity/spec/linearity
plots:
	$(PYTHON) scripts/datasheet_plots.py --dnl tt=$(LIN)/tt/dnl.csv --dnl ss_cold=$(LIN)/ss_cold/dnl.csv \
	    --dnl ff_hot=$(LIN)/ff_hot/dnl.csv --transfer $(LIN)/tt/transfer.csv --fft $(LIN)/tt/fft_codes.txt \
	    --out doc --run "make linearity, $$(date -u +%F), $$(git describe --always --dirty)"

clean:
	rm -rf $(BUILD) spec
