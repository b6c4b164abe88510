# pl12_synth: pl12_ctrl through the stock ORFS flow's synthesis step alone (no floorplan, no routing)
# The 12-bit controller's netlist for the power bench power12 (benches/pl12/power12_post.py): the flow's
# own Yosys script on ihp-sg13g2 (sg13g2_stdcell, the platform's typical Liberty, its dont_use list, tie
# and buffer cells), flattened. The routed flow of pl12_ctrl is a later configuration of its own.
PL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PL_ROOT := $(abspath $(PL_FLOW)/..)

export DESIGN_NAME     = pl12_ctrl
export DESIGN_NICKNAME = pl12_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang, which is built into Yosys; NPAIRS at its default, the product's 8
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PL_ROOT)/rtl/pl12_strdec.sv $(PL_ROOT)/rtl/pl_offcal.sv $(PL_ROOT)/rtl/pl12_ctrl.sv
export SDC_FILE           = $(PL_FLOW)/pl12_synth.sdc

# abc's target period: the bench clock of 28 MHz in ps, given here so that neither the platform's nor
# the flow's reading of the SDC decides it
export ABC_CLOCK_PERIOD_IN_PS = 35714
