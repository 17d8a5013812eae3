lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

set pi 3.14159265358979
set prints [measure::read_prints [file join $env(SIGNOFF_DIR) run.log]]
set cs [expr {1e-12 * [measure::printed $prints cs_pf]}]
set rtest [measure::printed $prints rtest_ohm]

set errors {}
foreach k {2 4 6 8} {
    set rt [measure::printed $prints rt${k}_ohm]
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) tm$k.dat] 2]
    set f0 [measure::null_frequency [measure::column $rows 0] [measure::column $rows 1]]
    set measured [expr {1.0 / (pow(2.0 * $pi * $f0, 2) * $rtest)}]
    set expected [expr {4.0 * $cs * $cs * $rt}]
    set error [expr {100.0 * ($measured / $expected - 1.0)}]
    lappend errors $error
    puts [format "f0_%d_hz = %.6g" $k $f0]
    puts [format "d%d_err_pct = %.6g" $k $error]
}
puts [format "d_worst_pct = %.6g" [expr {abs([measure::worst $errors])}]]
