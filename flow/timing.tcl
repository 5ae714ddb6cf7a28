# Routed rb_cal at one corner, 5% derate
foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

if {![check_setup -verbose]} {
    puts stderr "timing: the constraints leave paths unchecked"
    exit 1
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slacks in ns, the Liberty's time unit
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "timed_endpoints = [llength [sta::endpoints]]"
report_checks -path_delay min_max -digits 4

# Power with OpenSTA's default activity, as in the flow's own report, then with only the clock toggling
puts "Corner: $::env(FLOW_CORNER)"
report_power -digits 4
set_power_activity -input -activity 0 -duty 0.5
puts "Corner: $::env(FLOW_CORNER)_idle"
report_power -digits 4
