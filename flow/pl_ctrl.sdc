# pl_ctrl: timing constraints
# clk at 42 MHz, the stretch rate: 28 MHz has the same 14 cycles a sample and every window longer
set period 23.81
set half   [expr {$period / 2.0}]

# the bits of a bus port or net, one by one (bus patterns match differently across netlists)
proc pl_bus {kind name width} {
    set objs {}
    for {set k 0} {$k < $width} {incr k} { lappend objs {*}[get_$kind [format {%s[%d]} $name $k]] }
    return $objs
}

create_clock -name clk -period $period [get_ports clk]
# the bench's clock: 50 ohm source, 0.5 ns edges
set_input_transition 0.5 [get_ports clk]

# ---------------------------------------------------------------- strobe (clk & sen, the comparator's clock)
# strobe leaves as a gated copy of clk; sen changes while clk is low (the gate's inferred clock gating
# check holds it there). rdy's waveform below counts from clk at the port, so strobe's own delay from
# clk is bounded, as a constraint of its own (the gate hangs on a leaf of clk's tree):
set strobe_allow 1.5
set_max_delay $strobe_allow -from [get_ports clk] -to [get_ports strobe]

# ---------------------------------------------------------------- rdy (the comparator's ready: the SAR register's and the votes' clock)
# rclk[k] = rdy & clk & win[k] clocks bit k of the SAR register, vclk = rdy & clk & vwin the calibration's
# vote counter (in the offset trim pl_offcal: u_offcal.vclk in the flattened netlist). rdy rises within 5 ns of strobe's rise, so at most 5 + strobe_allow after clk's rise, and
# only in clk's high phase; it falls after strobe falls (the comparator resets), so after clk's fall. The
# waveform holds the latest rise (paths from the SAR register and the vote counter into clk's registers
# and to the array; cmp against it) and falls at clk's fall: the gates' clk term ends every rclk and vclk
# pulse there whatever rdy does, so no register samples rdy's fall.
set rdy_rise [expr {5.0 + $strobe_allow}]
create_clock -name rdy -period $period -waveform [list $rdy_rise $half] [get_ports rdy]

# rdy rises while clk is already high, so each rising edge of rclk and vclk is rdy's: clk is stopped on the
# gates between rdy and those registers (the cells that lie both after the port rdy and before an rclk net
# or vclk).
proc pl_comb_cells {nets dir} {
    # cells reached from nets through combinational cells, registers excluded; dir is "fwd" or "back"
    set regs [all_registers -cells]
    set seen {}
    set todo $nets
    while {[llength $todo]} {
        set net [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {$dir eq "fwd"} {
            set next [get_pins -quiet -of_objects $net -filter "direction==input"]
        } else {
            set next [get_pins -quiet -of_objects $net -filter "direction==output"]
        }
        foreach p $next {
            set cell [get_cells -of_objects $p]
            set name [get_full_name $cell]
            if {[dict exists $seen $name] || [lsearch -exact $regs $cell] >= 0} continue
            dict set seen $name $cell
            set dirn [expr {$dir eq "fwd" ? "output" : "input"}]
            foreach q [get_pins -of_objects $cell -filter "direction==$dirn"] {
                # the clock tree's dummy loads leave outputs unconnected
                if {[$q net] ne "NULL"} { lappend todo [$q net] }
            }
        }
    }
    return $seen
}
set rdy_clk_nets [concat [pl_bus nets rclk 10] [get_nets u_offcal.vclk]]
set rdy_drivers  [get_pins -of_objects $rdy_clk_nets -filter "direction==output"]
set after_rdy    [pl_comb_cells [get_nets rdy] fwd]
set before_clks  [pl_comb_cells $rdy_clk_nets back]
set rdy_gates {}
dict for {name cell} $before_clks { if {[dict exists $after_rdy $name]} { lappend rdy_gates $cell } }
if {[llength $rdy_drivers] != 11 || [llength $rdy_gates] < 11} {
    error "pl_ctrl.sdc: expected the 10 rclk nets and vclk behind rdy, found [llength $rdy_drivers] drivers and [llength $rdy_gates] gates"
}
set_sense -type clock -stop_propagation -clocks [get_clocks clk] \
    [get_pins -of_objects $rdy_gates -filter "direction==input"]
# The gates' inferred clock gating checks then hold win and vwin (from clk) against rdy's latest rise.
# Either order of a window and an early rdy works: a window that opens after rdy has risen still gives
# rclk or vclk a rising edge while cmp is valid, and a bit already taken ignores a late pulse of its
# closing window; vwin opens and closes at the rising edges around calibration's strobe cycles, while rdy
# is low (no strobe in a step's settle cycle, and the comparator reset since the strobe before).
# The flow carries this SDC from step to step with the pins by name: keep these cells (in OpenROAD)
if {[info commands set_dont_touch] ne ""} {
    set_dont_touch $rdy_gates
}

# cmp is valid cmp_lead before rdy rises (the comparator's lead is at least 0.05 ns): the register that
# rdy's edge clocks sees it that long before the edge, so it arrives a period after the edge before, less
# the lead. It is held through the comparator's reset until the next decision, which comes after the
# next rise of clk.
set cmp_lead 0.05
set_input_delay -clock rdy -max [expr {$period - $cmp_lead}] [get_ports cmp]
set_input_delay -clock rdy -min [expr {$period - $rdy_rise}] [get_ports cmp]

# The asynchronous clears of the rdy domain come from clk's registers, each released three cycles or more
# before its register's next clock. The frame clear (fclr) sets the SAR register in c0 and releases it at
# the edge that starts c1; the first rclk comes in c4, three cycles later, and the last one came in c13
# of the frame before. The reset (arst_n, from the synchroniser) clears the vote counter and is released
# at the edge that starts cycle 0 of calibration; the first vclk comes in cycle 3, with the first strobe.
# (The step number that the vote counter compares changes at the edge that ends a step, a settle cycle
# before the next vclk; its paths are timed from clk to rdy's latest rise, as win's are.)
set sar_clear [all_registers -clock rdy -async_pins]
set_multicycle_path -setup 4 -from [get_clocks clk] -to $sar_clear
set_multicycle_path -hold 3 -from [get_clocks clk] -to $sar_clear

# ---------------------------------------------------------------- rst_n (asynchronous assert, released through two flip-flops)
# the release is taken by the synchroniser, so it keeps a bound and no hold check
set_max_delay -ignore_clock_latency $half -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the comparator's output stage and the reset's source, as the kit's 4x buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {cmp rdy rst_n}]

# ---------------------------------------------------------------- outputs
# every output drives the analog core's switch gates or a short wire out: about 10 fF
set_load 0.010 [all_outputs]

# The array and the strings settle between the word's change and the next strobe. After a decision the
# word changes at rdy (at most rdy_rise after clk) plus the ready-to-select logic; in a window without
# a decision the next bit joins at clk's fall. Either way the array keeps at least dac_settle: at 42 MHz
# that leaves 2.9 ns from clk's fall, and 8.3 ns from rdy's latest rise, to the switch inputs.
set dac_settle 9.0
set dac [concat [pl_bus ports b 4] [pl_bus ports sm 9] [pl_bus ports sl 9]]
set_output_delay -clock clk -max $dac_settle $dac
set_output_delay -clock clk -min 0.0 $dac

# sampler and comparator controls, and the outputs to the outside: valid within half a cycle
set slow_out [concat [get_ports {smp bst cal half drdy cal_done}] [pl_bus ports trim 5] [pl_bus ports dout 10]]
set_output_delay -clock clk -max $half $slow_out
set_output_delay -clock clk -min 0.0 $slow_out

# ---------------------------------------------------------------- derates and the tree
set_timing_derate -early 0.95
set_timing_derate -late 1.05
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
