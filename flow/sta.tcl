# setup and hold slack of the routed sequencer at one corner, with its extracted parasitics
foreach name {RESULTS LIBERTY CORNER} {
    if {![info exists ::env(SEQUENCER_$name)]} {
        puts "error: SEQUENCER_$name is not set"
        exit 1
    }
}
set results $::env(SEQUENCER_RESULTS)
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        puts "error: no $file in $results"
        exit 1
    }
}

read_liberty $::env(SEQUENCER_LIBERTY)
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
read_spef [file join $results 6_final.spef]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set corner $::env(SEQUENCER_CORNER)
puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max]]
puts [format "slack %s hold %.4f" $corner [sta::worst_slack -min]]
exit 0
