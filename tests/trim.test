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

cleanupTests
