# paced-ladder: build what the benches load, run the main job, run the tests.
#   make demo    convert the six DC inputs at the typical corner and print the codes
#   make test    pytest, the controller's RTL bench, and signoff run signoff/paced_ladder.toml
# signoff is the project's sign-off command (a tool the project needs, not part of it).

IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
BUILD    := build

RTL      := rtl/pl_strdec.sv rtl/pl_ctrl.sv
COSIM    := $(BUILD)/cosim/pl_ctrl.vvp $(BUILD)/cosim/ctrl_vcd.vvp $(BUILD)/cosim/cal_wrap.vvp \
            $(BUILD)/cosim/dnl_seq.vvp

.PHONY: all cosim demo test pytest rtl-test signoff clean

all: cosim

# What ngspice's d_cosim loads (simulation="ivlng"): one Icarus image a bench top.
cosim: $(COSIM)

$(BUILD)/cosim/pl_ctrl.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s pl_ctrl -o $@ $(RTL)

$(BUILD)/cosim/%.vvp: benches/cosim/%.sv $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s $* -o $@ $(RTL) $<

# The controller's own bench (behavioural array and comparator): the same script that the sign-off
# command bench `logic` runs; it prints rtl_checks and rtl_fails.
rtl-test:
	@mkdir -p $(BUILD)
	bash benches/logic/run.sh | tee $(BUILD)/rtl-test.log
	@grep -q '^rtl_fails = 0$$' $(BUILD)/rtl-test.log || { echo 'RTL bench failed'; exit 1; }

pytest:
	$(PYTHON) -m pytest -q tests

# The main job: the whole converter with its controller at the typical corner, six DC inputs.
demo: cosim
	signoff sim signoff/paced_ladder.toml dc --corner tt --at fclk=28e6 --samples 0 --out build/demo

signoff: cosim
	signoff run signoff/paced_ladder.toml

test: pytest rtl-test signoff

clean:
	rm -rf $(BUILD) spec
