lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

# last four periods, after the ladder has settled
set f0 1000.0
set rows [measure::read_table [file join $env(SIGNOFF_DIR) thd.dat] 6]
set window [measure::last_periods $rows $f0 4]
set times [measure::column $window 0]
set out [measure::column $window 1]
set in [measure::column $window 3]
set mid [measure::column $window 5]

set gain [expr {20.0 * log10([measure::harmonic $times $out $f0 1] / [measure::harmonic $times $in $f0 1])}]
puts [format "thd_pct = %.6g" [measure::thd $times $out $f0]]
puts [format "gain_db = %.6g" $gain]
puts [format "offset_mv = %.6g" [expr {1e3 * ([measure::mean $out] - [measure::mean $mid])}]]
