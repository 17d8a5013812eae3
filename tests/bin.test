package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root prod bin.tcl]

proc case {name} { file join $::root tests cases $name }
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# nulls as a dict, each nominal null times its factor
proc nulls {factors} {
    set result [dict create]
    foreach name {d2 d4 d6 d8} index {0 1 2 3} factor $factors {
        dict set result $name [expr {[trim::nominal_f0 $index] * $factor}]
    }
    return $result
}
proc judged {factors key} {
    dict get [bin::judge [nulls $factors]] $key
}
proc run_script {path} {
    exec [info nameofexecutable] [file join $::root prod bin.tcl] $path
}

# d from a null
test bin-d-of {a nominal null gives the nominal d} -body {
    near [bin::d_of [trim::nominal_f0 0]] 2.735e-15 1e-20
} -result 1

test bin-ratio-square {a null 10 % low gives a ratio of 1 / 0.81} -body {
    near [judged {0.9 0.9 0.9 0.9} ratio_d4] [expr {1.0 / 0.81}] 1e-9
} -result 1

test bin-window {window from the kit's corners and the 10 % accuracy} -body {
    lassign [bin::window] low high
    list [near $low [expr {pow(0.89 * 0.85, 2) * 0.9}] 1e-12] [near $high [expr {pow(1.115 * 1.15, 2) * 1.1}] 1e-12]
} -result {1 1}

test bin-window-values {the window is about 0.515 to 1.809} -body {
    lassign [bin::window] low high
    list [near $low 0.5151 1e-4] [near $high 1.8086 1e-4]
} -result {1 1}

# pass and trim
test bin-nominal {nominal nulls pass at code 1} -body {
    set result [bin::judge [nulls {1 1 1 1}]]
    list [dict get $result bin] [dict get $result ftrim] [near [dict get $result spread] 0 1e-12]
} -result {pass 1 1}

test bin-slow-part {nulls 20 % low pass at code 0} -body {
    set result [bin::judge [nulls {0.8 0.8 0.8 0.8}]]
    list [dict get $result bin] [dict get $result ftrim] [near [dict get $result ratio_d2] 1.5625 1e-9]
} -result {pass 0 1}

test bin-fast-part {nulls 30 % high pass at code 3} -body {
    list [judged {1.3 1.3 1.3 1.3} bin] [judged {1.3 1.3 1.3 1.3} ftrim]
} -result {pass 3}

test bin-trim-rule {the code and scale are the ac bench's rule on the same nulls} -body {
    set factors {1.05 1.07 1.06 1.065}
    set f0s [dict values [nulls $factors]]
    list [expr {[judged $factors ftrim] == [trim::code $f0s]}] [near [judged $factors scale] [trim::scale $f0s] 1e-12] [judged $factors ftrim]
} -result {1 1 2}

# process window
test bin-window-high {nulls 30 % low lie above the window} -body {
    judged {0.7 0.7 0.7 0.7} bin
} -result window_high

test bin-window-low {nulls 45 % high lie below the window} -body {
    judged {1.45 1.45 1.45 1.45} bin
} -result window_low

test bin-window-edges {either side of the high edge} -body {
    set edge [expr {1.0 / sqrt([lindex [bin::window] 1])}]
    list [judged [lrepeat 4 [expr {$edge * 1.001}]] bin] [judged [lrepeat 4 [expr {$edge * 0.999}]] bin]
} -result {pass window_high}

test bin-window-worst-first {the fdnr farthest outside is named, d2 farthest} -body {
    set result [bin::judge [nulls {0.70 0.72 0.72 0.72}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {window_high d2}

test bin-window-worst-last {the fdnr farthest outside is named, d8 farthest} -body {
    set result [bin::judge [nulls {0.72 0.72 0.72 0.70}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {window_high d8}

test bin-window-both-sides {one below and one farther above: the one above} -body {
    set result [bin::judge [nulls {1.40 1.0 1.0 0.60}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {window_high d8}

test bin-window-both-sides-swapped {one above and one farther below: the one below} -body {
    set result [bin::judge [nulls {0.72 1.0 1.0 1.60}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {window_low d8}

# against each other
test bin-spread-edges {a spread either side of the limit} -body {
    set limit $bin::spread_limit
    set under [expr {1.0 / sqrt(1.0 + $limit - 0.002)}]
    set over [expr {1.0 / sqrt(1.0 + $limit + 0.002)}]
    list [judged [list 1 $under 1 1] bin] [judged [list 1 $over 1 1] bin]
} -result {pass mismatch}

test bin-spread-value {the spread is max over min less one} -body {
    near [judged {1 0.9 1 1} spread] [expr {1.0 / 0.81 - 1.0}] 1e-9
} -result 1

test bin-mismatch-d4 {d4 low among four: d4 named} -body {
    set result [bin::judge [nulls {1.0 0.9 1.01 0.99}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {mismatch d4}

test bin-mismatch-d6 {d6 low among four: d6 named} -body {
    set result [bin::judge [nulls {1.0 0.99 0.9 1.01}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {mismatch d6}

test bin-mismatch-high {d2 high among four: d2 named} -body {
    set result [bin::judge [nulls {1.12 1.0 1.01 0.99}]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {mismatch d2}

test bin-spread-corners {commit 197fe8b's corner records, an earlier revision: slow the widest, leaving 3.1 % of the limit to mismatch} -body {
    set spreads [lmap corner {tt slow fast} {
        dict get [bin::judge [bin::read_nulls [case nulls_$corner.txt]]] spread
    }]
    set widest [tcl::mathfunc::max {*}$spreads]
    list [expr {$widest == [lindex $spreads 1]}] [near $widest 0.0477 0.0005] [expr {$widest + 0.031 <= $bin::spread_limit}]
} -result {1 1 1}

test bin-mismatch-no-trim {a failed part gets no trim code} -body {
    dict exists [bin::judge [nulls {1.0 0.9 1.0 1.0}]] ftrim
} -result 0

# no null
test bin-no-null {an fdnr with no null} -body {
    set result [bin::judge [dict replace [nulls {1 1 1 1}] d6 none]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {no_null d6}

test bin-no-null-two {two fdnrs with no null, ahead of a window fail} -body {
    set result [bin::judge [dict replace [nulls {0.5 0.5 0.5 0.5}] d4 none d8 none]]
    list [dict get $result bin] [dict get $result fdnr]
} -result {no_null d4,d8}

# records of the tester
test bin-read {the record at tt reads in order} -body {
    dict get [bin::read_nulls [case nulls_tt.txt]] d6
} -result 1426.18

test bin-read-none {none is read} -body {
    dict get [bin::read_nulls [case nulls_dead_d4.txt]] d4
} -result none

test bin-read-missing-file {no record} -body {
    bin::read_nulls [case nulls_nowhere.txt]
} -returnCodes error -match glob -result {*no null record*}

test bin-read-missing-line {three nulls} -body {
    bin::read_nulls [case nulls_missing.txt]
} -returnCodes error -match glob -result {*no null for d8*}

test bin-read-garbled {a null with trailing text} -body {
    bin::read_nulls [case nulls_garbled.txt]
} -returnCodes error -match glob -result {*line 3*not a positive number*}

test bin-read-negative {a negative null} -body {
    bin::read_nulls [case nulls_negative.txt]
} -returnCodes error -match glob -result {*not a positive number*}

test bin-read-twice {a null given twice} -body {
    bin::read_nulls [case nulls_twice.txt]
} -returnCodes error -match glob -result {*d4 given twice*}

test bin-read-unknown {an fdnr that does not exist} -body {
    bin::read_nulls [case nulls_unknown.txt]
} -returnCodes error -match glob -result {*no fdnr named d10*}

test bin-read-words {a line of three words} -body {
    bin::read_nulls [case nulls_words.txt]
} -returnCodes error -match glob -result {*expected a name and a null*}

# the script
test bin-script-tt {the nulls at tt pass at code 1} -body {
    set text [run_script [case nulls_tt.txt]]
    list [regexp -line {^bin = pass$} $text] [regexp -line {^ftrim = 1$} $text]
} -result {1 1}

test bin-script-slow {the nulls at slow pass at code 0} -body {
    set text [run_script [case nulls_slow.txt]]
    list [regexp -line {^bin = pass$} $text] [regexp -line {^ftrim = 0$} $text]
} -result {1 1}

test bin-script-fast {the nulls at fast pass at code 3} -body {
    set text [run_script [case nulls_fast.txt]]
    list [regexp -line {^bin = pass$} $text] [regexp -line {^ftrim = 3$} $text]
} -result {1 1}

test bin-script-dead {a dead d4 bins as no_null} -body {
    set text [run_script [case nulls_dead_d4.txt]]
    list [regexp -line {^bin = no_null$} $text] [regexp -line {^fdnr = d4$} $text] [regexp -line {^ftrim} $text]
} -result {1 1 0}

test bin-script-garbled {a garbled record exits non-zero} -body {
    run_script [case nulls_garbled.txt]
} -returnCodes error -match glob -result {*not a positive number*}

cleanupTests
