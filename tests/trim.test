package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require trim

proc nominal {} {
    lmap index {0 1 2 3} { trim::nominal_f0 $index }
}
proc scaled {factor} {
    lmap f0 [nominal] { expr {$f0 * $factor} }
}
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test trim-nominal-f0 {d2's nominal null with 4 mohm} -body {
    near [trim::nominal_f0 0] [expr {1.0 / (2.0 * acos(-1.0) * sqrt(2.735e-15 * 4.0e6))}] 1e-9
} -result 1

test trim-nominal-f0-value {d2's nominal null is near 1.52 khz} -body {
    near [trim::nominal_f0 0] 1521.6 0.5
} -result 1

test trim-nominal-code {nominal nulls pick code 1} -body {
    trim::code [nominal]
} -result 1

test trim-slow-code {nulls 20 % low, r c high, pick the shortest resistors} -body {
    trim::code [scaled 0.8]
} -result 0

test trim-fast-code {nulls 30 % high pick the longest resistors} -body {
    trim::code [scaled 1.3]
} -result 3

test trim-code-2 {nulls 12 % high pick code 2} -body {
    trim::code [scaled 1.12]
} -result 2

test trim-threshold-sides {either side of the geometric mean of 1.00 and 1.12} -body {
    list [trim::code [scaled 1.055]] [trim::code [scaled 1.061]]
} -result {1 2}

test trim-scale-mean {scale is the mean ratio, whichever fdnr is high} -body {
    set up [trim::scale [lmap f0 [nominal] factor {1.2 1.0 1.0 1.0} { expr {$f0 * $factor} }]]
    set down [trim::scale [lmap f0 [nominal] factor {1.0 1.0 1.0 1.2} { expr {$f0 * $factor} }]]
    list [near $up 1.05 1e-9] [near $down 1.05 1e-9]
} -result {1 1}

test trim-missing {three nulls fail} -body {
    trim::code [lrange [nominal] 0 2]
} -returnCodes error -match glob -result {*four null frequencies*}

test trim-garbled {a null that is no number fails} -body {
    trim::code [list 1500 abc 1400 1600]
} -returnCodes error -match glob -result {*not a positive number*}

test trim-negative {a negative null fails} -body {
    trim::code [list 1500 -1485 1400 1600]
} -returnCodes error -match glob -result {*not a positive number*}

# lone devices
proc nominal_rts {cs} {
    lmap d $trim::nominal_d { expr {$d / (4.0 * $cs * $cs)} }
}

test trim-lone-nominal {lone devices at their nominal values give the nominal nulls} -body {
    set f0s [trim::lone_f0s 24e-12 [nominal_rts 24e-12] 4.0e6]
    list [near [lindex $f0s 0] [trim::nominal_f0 0] 1e-6] [near [lindex $f0s 3] [trim::nominal_f0 3] 1e-6] \
        [trim::code $f0s]
} -result {1 1 1}

test trim-lone-cs-half {half the cs doubles every null} -body {
    set f0s [trim::lone_f0s 12e-12 [nominal_rts 24e-12] 4.0e6]
    list [near [lindex $f0s 1] [expr {2.0 * [trim::nominal_f0 1]}] 1e-6] [trim::code $f0s]
} -result {1 3}

test trim-lone-rtest {an rtest 1.5 times high lowers the nulls by its root} -body {
    set f0s [trim::lone_f0s 24e-12 [nominal_rts 24e-12] 6.0e6]
    list [near [lindex $f0s 2] [expr {[trim::nominal_f0 2] / sqrt(1.5)}] 1e-6] [trim::code $f0s]
} -result {1 0}

test trim-lone-file {values as an ngspice run echoes them} -body {
    set rts [lmap rt [nominal_rts 24e-12] { format %.5E $rt }]
    set path [makeFile "2.40000E-11 [join $rts] 4.00000E+06" lone_ok.txt]
    trim::code [trim::read_lone $path]
} -result 1

test trim-lone-short {a file with a value missing fails} -body {
    set path [makeFile "2.4E-11 1.2E+06 1.2E+06 1.4E+06 4.0E+06" lone_short.txt]
    trim::read_lone $path
} -returnCodes error -match glob -result {*holds 5 values*}

test trim-lone-garbled {an empty echo field fails} -body {
    set path [makeFile "2.4E-11 1.2E+06 1.2E+06 abc 1.0E+06 4.0E+06" lone_garbled.txt]
    trim::read_lone $path
} -returnCodes error -match glob -result {*not a positive number*}

test trim-lone-missing {a missing file fails} -body {
    trim::read_lone [file join [temporaryDirectory] no_such_lone.txt]
} -returnCodes error -match glob -result {trim: no lone device file*}

test trim-raw {the raw file carries the code's two bits} -body {
    set path [makeFile {} trim_test.raw]
    trim::write_raw $path 2 1.11
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regexp {Values:\n0\t2\n\t1.11\n\t0\n\t1} $text
} -result 1

cleanupTests
