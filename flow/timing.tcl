# Routed timing at one corner

# Load the routed block with its extracted parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Apply the on-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Write what was applied
set reports $::env(TIMING_REPORTS)
write_sdc -no_timestamp $reports/applied.sdc
check_setup -verbose > $reports/check_setup.rpt

# Count the drivers without parasitics that have a load. The unused outputs of adders and the
# tree's dummy loads drive nets with no wire, which extraction leaves out.
report_parasitic_annotation -report_unannotated > $reports/annotation.rpt
set loaded {}
set handle [open $reports/annotation.rpt]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^ (\S+)$} $line -> name]} {
        set net [get_nets -quiet -of_objects [get_pins -quiet $name]]
        if {$net eq "" || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
            lappend loaded $name
        }
    }
}
close $handle
set handle [open $reports/unannotated_loads.rpt w]
puts $handle "loaded drivers without parasitics: [llength $loaded]"
foreach name $loaded { puts $handle " $name" }
close $handle

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $reports/hold.rpt
report_worst_slack -max -digits 4 > $reports/setup_slack.rpt
report_worst_slack -min -digits 4 > $reports/hold_slack.rpt
