# The controller through the kit's stock OpenROAD flow on ihp-sg13g2
PL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PL_ROOT := $(abspath $(PL_FLOW)/..)

export DESIGN_NAME     = pl_ctrl
export DESIGN_NICKNAME = pl_ctrl
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang, which is built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PL_ROOT)/rtl/pl_strdec.sv $(PL_ROOT)/rtl/pl_offcal.sv $(PL_ROOT)/rtl/pl_ctrl.sv
export SDC_FILE           = $(PL_FLOW)/pl_ctrl.sdc
# the same SDC, read again after the clock tree (SDC_FILE is unset by then)
export PL_SDC             = $(PL_FLOW)/pl_ctrl.sdc

# The stock flow repairs one corner unless given both: slow for setup, fast for hold
# (SLOW_LIB_FILES and FAST_LIB_FILES are the platform's, sg13g2_stdcell_{slow_1p08V_125C,fast_1p32V_m40C}).
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# About 400 cells, 6,600 um2 after synthesis: 50 % leaves a core of about 110 um, above the
# 100 um that the platform's power ring needs (35 %, a 133 um core, gave the same timing with longer
# clock wires)
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1..Metal5
export MAKE_TRACKS   = $(PL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PL_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most, and buffers 50 um
# apart, so that each level of the tree gets its own (at 100 um the root drove 16). Clock buffers from
# the two smallest that drive such a leaf (the builder took buf_4 throughout; with buf_8 and buf_16 the
# tree drew 74 uW instead of 51 at 28 MHz). Without non-default rules on the tree, since repair_timing
# after global routing stops with ODB-0445 on them. No latency balancing (-no_insertion_delay): the
# builder padded rdy's tree with 146 delay buffers, 8 ns, to match clk's registers, and delayed strobe
# by 1.6 ns; rdy and strobe have their own timing in pl_ctrl.sdc.
# (CTS_ARGS replaces the stock arguments, so they are all here.)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
                  -distance_between_buffers 50 -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
                  -apply_ndr none -no_insertion_delay

# Timing repair after the clock tree runs in post_cts.tcl, with the SDC read again over the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PL_FLOW)/post_cts.tcl
# the tree builder reconnects the clock inputs of the gates that pl_ctrl.sdc keeps: release them first
export PRE_CTS_TCL            = $(PL_FLOW)/pre_cts.tcl

# Fill cells only: the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The detailed router's seed, the flow's only one
export OR_SEED = 1
