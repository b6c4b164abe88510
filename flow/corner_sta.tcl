# Timing of the routed controller at one Liberty corner
proc pl_fail {msg} {
    puts stderr "corner_sta: $msg"
    exit 1
}
if {[catch {
    set res $::env(PL_RESULTS)
    read_liberty $::env(PL_LIB)
    read_db $res/6_final.odb
    set ::clock_tree_built 1
    read_sdc $::env(PL_SDC)
    read_spef $res/6_final.spef
} msg]} { pl_fail "loading the routed design: $msg" }

set corner $::env(PL_CORNER)
set figs {}
proc fig {name value} {
    upvar figs figs
    lappend figs "${name} = $value"
}

# every net with a driver and a load carries the SPEF's parasitics (the tree's dummy loads drive nothing)
report_parasitic_annotation -report_unannotated > $::env(PL_OUT).annotation
set fh [open $::env(PL_OUT).annotation]
set ann [split [read $fh] "\n"]
close $fh
if {![regexp {^Found (\d+) unannotated drivers} [lindex $ann 0] -> listed]} {
    pl_fail "report_parasitic_annotation gave no count (see $::env(PL_OUT).annotation)"
}
set not_annotated 0
foreach line [lrange $ann 1 $listed] {
    set iterm [[ord::get_db_block] findITerm [string trim $line]]
    if {$iterm eq "NULL" || $iterm eq ""} { pl_fail "no pin [string trim $line] in the routed design" }
    set net [$iterm getNet]
    if {$net ne "NULL" && $net ne "" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
        incr not_annotated
        puts "not annotated: [string trim $line]"
    }
}
if {![regexp {^Found (\d+) partially unannotated drivers} [lindex $ann [expr {$listed + 1}]] -> partial]} {
    pl_fail "report_parasitic_annotation gave no count of partial ones"
}
incr not_annotated $partial
fig unannotated_nets_$corner $not_annotated

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
foreach {name v} [list setup $setup hold $hold] {
    if {![string is double -strict $v] || abs($v) > 1e6} { pl_fail "no $name slack at $corner ($v)" }
}
fig setup_slack_${corner}_ns [format %.4f $setup]
fig hold_slack_${corner}_ns  [format %.4f $hold]
fig setup_tns_${corner}_ns   [format %.4f [sta::total_negative_slack -max]]
fig hold_tns_${corner}_ns    [format %.4f [sta::total_negative_slack -min]]

# the ready-to-select delay: rdy at the port to the last array or string switch input (the array's
# window is the rest of the cycle); the SDC's $rdy_rise is rdy's latest rise after clk
set worst_dac 0.0
foreach pe [find_timing_paths -from [get_clocks rdy] -to $::dac -path_delay max -group_path_count 100] {
    set worst_dac [expr {max($worst_dac, [$pe data_arrival_time] * 1e9 - $::rdy_rise)}]
}
if {$worst_dac <= 0.0} { pl_fail "no path from rdy to the array's switches at $corner" }
fig rdy_to_dac_${corner}_ns [format %.4f $worst_dac]

# the electrical checks (Liberty's limits: slew, capacitance, fanout 8); the report first, since the
# counts crashed without it
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(PL_OUT).electrical.rpt
fig max_slew_violations_${corner}     [sta::max_slew_violation_count]
fig max_cap_violations_${corner}      [sta::max_capacitance_violation_count]
fig max_fanout_violations_${corner}   [sta::max_fanout_violation_count]

# the worst paths, for the record
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 > $::env(PL_OUT).setup.rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 > $::env(PL_OUT).hold.rpt

if {[info exists ::env(PL_CHECKS)] && $::env(PL_CHECKS)} {
    set drc_file $::env(PL_OUT).drc.rpt
    drt::check_drc -output_file $drc_file
    if {![file exists $drc_file]} { pl_fail "check_drc wrote no report" }
    set fh [open $drc_file]
    set drc 0
    foreach line [split [read $fh] "\n"] { if {[string match "violation type:*" [string trim $line]]} { incr drc } }
    close $fh
    fig drc_violations $drc

    set ant_log $::env(PL_OUT).antenna.rpt
    set nets [check_antennas -report_file $ant_log]
    if {![string is integer -strict $nets]} { pl_fail "check_antennas gave no count ($nets)" }
    fig antenna_violations $nets

    # cells (fill and tap cells aside), cell area and core area
    set block [ord::get_db_block]
    set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
    set cells 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m isFiller] || [$m getType] eq "CORE_WELLTAP"} continue
        incr cells
        set cell_area [expr {$cell_area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    }
    set core [$block getCoreArea]
    fig cells $cells
    fig cell_area_um2 [format %.1f $cell_area]
    fig area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
}

set fh [open $::env(PL_OUT) w]
puts $fh [join $figs "\n"]
close $fh
exit 0
