# apus_ctrl timing at one library corner

# load the routed block and its parasitics
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)

# Read the SDC against the built tree, then the SPEF once more, because OpenSTA times a load
# set after the SPEF wrongly until the SPEF is read again.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# 5% derate, cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
set sta_recovery_removal_checks_enabled 1

# report the worst paths for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# count signal nets with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

# one line for the flow script
set endpoints [llength [sta::endpoints]]
puts [format "sta_result setup_ns %.4f hold_ns %.4f unrouted %d endpoints %d" \
    [worst_slack -max] [worst_slack -min] $unrouted $endpoints]
