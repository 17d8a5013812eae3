# picks the trim code from the test-mode nulls that the ac deck wrote, and hands it
# back to the same ngspice run as a one-point raw file
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require trim

set f0s {}
foreach k {2 4 6 8} {
    set rows [measure::read_table trim_tm$k.dat 2]
    lappend f0s [measure::null_frequency [measure::column $rows 0] [measure::column $rows 1]]
}
set code [trim::code $f0s]
set scale [trim::scale $f0s]

set fh [open trim.raw w]
puts $fh "Title: trim\nDate: -\nPlotname: trim\nFlags: real\nNo. Variables: 4\nNo. Points: 1"
puts $fh "Variables:\n\t0\ttrim_code\tnotype\n\t1\ttrim_scale\tnotype\n\t2\tft0_set\tnotype\n\t3\tft1_set\tnotype"
puts $fh "Values:\n0\t$code\n\t$scale\n\t[expr {$code & 1}]\n\t[expr {$code >> 1}]"
close $fh
foreach k {2 4 6 8} f0 $f0s {
    puts [format "trim null f0_%d = %.6g Hz" $k $f0]
}
