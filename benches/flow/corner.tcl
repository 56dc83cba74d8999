#-------------------------------------------------------------------------------
# corner.tcl               Routed sequencer timing at one corner
#-------------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX FLOW_SPEF FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "corner.tcl: $name is not set"
        exit 1
    }
}

#---- Design -------------------------------------------------------------------
read_db      $::env(FLOW_ODB)
foreach library $::env(FLOW_LIB) {
    read_liberty $library
}
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

#---- Parasitics ---------------------------------------------------------------
# The platform's extraction rules hold one nominal model, so both corners see
# the same RC and only the derate moves the wires.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

#---- Derates ------------------------------------------------------------------
# Set again after the SDC, so that the check never rests on the SDC's own
set_timing_derate -late  1.05
set_timing_derate -early 0.95

#---- Reports ------------------------------------------------------------------
puts "corner $::env(FLOW_CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

set cells 0
foreach cell [get_cells *] {
    if {![string match sg13g2_fill_* [get_property $cell ref_name]]} { incr cells }
}
puts "cells $cells"
puts "electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]
                        + [sta::max_fanout_violation_count]}]"
