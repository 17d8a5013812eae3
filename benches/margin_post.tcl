lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure

# each loop named on the command line wrote NAME_loop.dat
if {[llength $argv] == 0} {
    error "margin_post: no loop named"
}
set paths {}
foreach name $argv {
    set path [file join $env(SIGNOFF_DIR) ${name}_loop.dat]
    set result [measure::phase_margin $path]
    puts [format "pm_%s_deg = %.6g" $name [dict get $result pm_deg]]
    puts [format "ugf_%s_hz = %.6g" $name [dict get $result ugf_hz]]
    lappend paths $path
}
puts [format "pm_deg = %.6g" [measure::worst_margin $paths]]
