# Timing and power of the routed logic at one corner, with that corner's library alone
foreach name {FLOW_RESULTS STA_LIB STA_SDC} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}

read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# the flow extracts once, with the platform's nominal rules, so every corner reads the same
# parasitics and the SDC's 5% derate stands for their spread
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "library [file tail $::env(STA_LIB)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup violation count [sta::endpoint_violation_count max]"
puts "hold violation count [sta::endpoint_violation_count min]"

# every data input toggles once in ten cycles; the clock runs at 50 MHz
set_power_activity -input -activity 0.1
puts "power section: propagated"
report_power -digits 6

# after ready every register holds, and only the user port and the clock toggle
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0
puts "power section: ready"
report_power -digits 6

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
