# output noise of the filter, 20 Hz to 3 kHz, with the kit's silent
# resistor bodies and negative on-switch terms corrected
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require noise

# the library holds the leaf cells, so the top cell comes from its own file
set netlist [file join $env(SIGNOFF_DIR) cells_and_top.spice]
set fh [open $netlist w]
foreach part [list $env(SIGNOFF_NETLIST) cells/yucladderfilter.spice] {
    set in [open $part r]
    puts $fh [read $in]
    close $in
}
close $fh

# the fixture's own files, typed in, because ngspice runs in the run folder
set fixture ""
foreach part {supply.inc dut.inc} {
    set fh [open [file join benches $part] r]
    foreach line [split [read $fh] \n] {
        if {![string match .include* $line]} {
            append fixture $line \n
        }
    }
    close $fh
}
append fixture "\nvin src srcb dc 0 ac 1\n"

# the corner's production trim code
source benches/trim_code.tcl
set code [production_code $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER)]
puts "trim_code = $code"
set fixture [at_code $fixture $code]

set result [noise::run [dict create \
    dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $netlist \
    temp $env(SIGNOFF_TEMP) cell yucladderfilter path xdut \
    nodes {in out vmid test sel0 sel1 sel2 sel3 ftrim0 ftrim1 avdd 0 vddl} \
    fixture $fixture input vin output out fstart 20 fstop 3000]]

# largest terms first, for the log
set ranked [lsort -real -decreasing -stride 2 -index 1 [dict get $result terms]]
foreach {device power} [lrange $ranked 0 39] {
    puts [format "term %-60s %.3g uVrms" $device [expr {1e6 * sqrt($power)}]]
}
puts [format "resistors corrected %d, switches replaced %d, their dropped terms %.3g V^2" \
    [dict get $result resistors] [dict get $result switches] [dict get $result dropped]]
puts [format "vn_uvrms = %.6g" [expr {1e6 * sqrt([dict get $result total])}]]
