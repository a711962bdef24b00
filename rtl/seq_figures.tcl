# ==========================================================================
# seq_figures.tcl - routed sequencer: slack at one corner, or power
# ==========================================================================
# openroad -no_init -exit; environment SEQ_MODE (slow, fast or power),
# SEQ_LIB (that corner's Liberty alone), SEQ_ODB, SEQ_SPEF, SEQ_SDC, SEQ_VCD.
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "seq_figures.tcl: $name is not set"
        exit 1
    }
    return $::env($name)
}
set mode [need SEQ_MODE]
read_liberty [need SEQ_LIB]
read_db [need SEQ_ODB]

if {$mode eq "slow" || $mode eq "fast"} {
    # constraints as the flow read them after the tree, then the flow's
    # extraction (one RC set, nominal)
    set ::clock_tree_built 1
    read_sdc [need SEQ_SDC]
    read_spef [need SEQ_SPEF]
    check_setup -verbose
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
    report_check_types -violators -max_slew -max_capacitance -max_fanout
    # worst of setup, recovery, output and bounded paths; hold and removal
    puts "seq_setup_${mode}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
    puts "seq_hold_${mode}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
} elseif {$mode eq "power"} {
    # CLK at 10 MHz, state ON: activity from a gate-level run of this
    # netlist, so that the clock gates count as they switch
    create_clock -name clk -period 100 [get_ports CLK]
    set_propagated_clock [all_clocks]
    set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
    set_load 0.010 [all_outputs]
    read_spef [need SEQ_SPEF]
    read_vcd -scope seq_activity/dut [need SEQ_VCD]
    report_power -digits 6
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    # cells and their area, fillers aside
    set n 0
    set area 0
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        if {[$m isFiller] || [$m getType] eq "CORE_SPACER"} continue
        incr n
        set area [expr {$area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    }
    set die [$block getDieArea]
    puts [format "crivreg_seq: %d cells, %.1f um2 of cells, die %.2f x %.2f um" $n $area \
        [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
    puts "seq_power_w = [format %.6e $total]"
} else {
    puts stderr "seq_figures.tcl: SEQ_MODE $mode is none of slow, fast, power"
    exit 1
}
