# picks the trim code and hands it back to the same ngspice run as a one-point raw
# file: from the test-mode nulls that the ac deck wrote, or with the argument "lone"
# from the lone devices' values in trim_lone.txt
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require trim

if {[lindex $argv 0] eq "lone"} {
    set f0s [trim::read_lone trim_lone.txt]
} else {
    set f0s {}
    foreach k {2 4 6 8} {
        set rows [measure::read_table trim_tm$k.dat 2]
        lappend f0s [measure::null_frequency [measure::column $rows 0] [measure::column $rows 1]]
    }
}
set code [trim::code $f0s]
trim::write_raw trim.raw $code [trim::scale $f0s]
foreach k {2 4 6 8} f0 $f0s {
    puts [format "trim null f0_%d = %.6g Hz" $k $f0]
}
