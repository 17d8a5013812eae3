lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

set rows [measure::read_table [file join $env(SIGNOFF_DIR) ac.dat] 4]
set freqs [measure::column $rows 0]
if {$freqs ne [measure::column $rows 2]} {
    error "ac.dat: the two responses are on different sweeps"
}
set figures [measure::ac_figures $freqs [measure::column $rows 1] [measure::column $rows 3]]
foreach name {ripple_db f3db_hz stop_db ideal_dev_db pass_db} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
