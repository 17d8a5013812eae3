# runs the macromodel study and prints its figures for each f_x
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

set here [file dirname [file normalize [info script]]]
set dir [file join $here .. build macro]
file mkdir $dir
set deck [open [file join $here ladder_macro.sp] r]
set text [read $deck]
close $deck
# study values from the command line, as name=value
foreach setting $argv {
    if {![regexp {^(\w+)=(\S+)$} $setting -> name value]} {
        error "macro: expected name=value, got $setting"
    }
    if {![regsub "(\\.param\[^\n\]* $name=)\\S+" $text "\\1$value" text]} {
        error "macro: no study parameter $name"
    }
}
set text [string map [list ../benches/ [file join $here .. benches]/] $text]
set out [open [file join $dir ladder_macro.sp] w]
puts $out $text
close $out

cd $dir
# a diverging transient stops ngspice with an error, which is a result here
catch {exec ngspice -b ladder_macro.sp 2>@1} log
set found 0
foreach line [split $log \n] {
    if {[regexp {^fx (\S+) ring_uvpp (\S+) peak_mv (\S+)} $line -> fx ring peak]} {
        incr found
        set rows [measure::read_table macro_ac_$fx.dat 4]
        set freqs [measure::column $rows 0]
        set figures [measure::ac_figures $freqs [measure::column $rows 1] [measure::column $rows 3]]
        puts [format "fx %-6s ripple_db %.2f ideal_dev_db %.2f stop_db %.1f pass_db %.2f ring_uvpp %.3g" \
            $fx [dict get $figures ripple_db] [dict get $figures ideal_dev_db] \
            [dict get $figures stop_db] [dict get $figures pass_db] $ring]
        if {$peak > 1e3} {
            puts "fx $fx unstable: the step response diverged"
        }
    }
}
if {$found != 4} {
    puts $log
    error "macro: $found of 4 runs reported"
}
