# Routed pa_ctrl timed at one corner
foreach name {PA_CTRL_LIB PA_CTRL_ODB PA_CTRL_SDC PA_CTRL_TIMING_REPORT PLATFORM_DIR} {
    if {![info exists ::env($name)]} {
        puts stderr "timing.tcl: $name is not set"
        exit 1
    }
}

# Load the one corner and the routed design
read_liberty $::env(PA_CTRL_LIB)
read_db $::env(PA_CTRL_ODB)
read_sdc $::env(PA_CTRL_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
source $::env(PLATFORM_DIR)/setRC.tcl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_patterns.rules

# Derate by 5 % both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths of each check
set report $::env(PA_CTRL_TIMING_REPORT)
sta::with_output_to_variable units {report_units}
set channel [open $report w]
puts $channel $units
close $channel
report_checks -path_delay max -group_path_count 5 -format full -digits 4 >> $report
report_checks -path_delay min -group_path_count 5 -format full -digits 4 >> $report
exit 0
