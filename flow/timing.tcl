# Foretune lookup routed timing, one corner

foreach name {TIMING_DB TIMING_LIB TIMING_SDC TIMING_RCX} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "timing: $name is unset or unreadable"
        exit 1
    }
}

# Load the routed design with this corner's library alone
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_DB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Extract wiring from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX)

# Apply the 5% derate again, in case the SDC reader dropped it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
exit 0
