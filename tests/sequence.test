package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require sequence

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# a run on a 50 us grid, every edge halfway between two points: start high from 1.525
# to 3.525 ms, slot k selected from 3.075 + 21 k to 23.075 + 21 k ms, busy over the four slots, the test pin 90 mV above vmid;
# order maps slots to the selects, nodes to the fdnrs that follow each select (each
# entry a list of fdnr indices), overlap moves a select's rise earlier (ms), and the
# node of fdnr hold keeps the test offset after its slot
proc run {args} {
    set options [dict merge {order {0 1 2 3} nodes {{0} {1} {2} {3}} offset 0.09 ring 0.05
        stuck -1 silent 0 overlap {0 0 0 0} sign 1 start 1 hold -1} $args]
    dict with options {}
    set rows {}
    for {set step 0} {$step <= 1800} {incr step} {
        set t [expr {$step * 50e-6}]
        set starting [expr {$start && $t >= 1.525e-3 && $t < 3.525e-3 ? 1.8 : 0.0}]
        set busying [expr {$t >= 3.075e-3 && $t < 86.075e-3 && !$silent ? 1.8 : 0.0}]
        set selects {0.0 0.0 0.0 0.0}
        set levels {0.0 0.0 0.0 0.0}
        foreach slot {0 1 2 3} index $order {
            set rise [expr {(3.075 + 21 * $slot - [lindex $overlap $index]) * 1e-3}]
            set fall [expr {(23.075 + 21 * $slot) * 1e-3}]
            if {$index == $stuck} {
                set fall 1.0
            }
            if {$index == $hold && $t >= $fall} {
                lset levels $index $offset
            }
            if {!$silent && $t >= $rise && $t < $fall} {
                lset selects $index 1.8
                foreach node [lindex $nodes $index] {
                    set since [expr {$t - $rise}]
                    lset levels $node [expr {$sign * $offset + $ring * exp(-$since / 5e-3) * sin(2 * acos(-1) * 1500 * $since)}]
                }
            }
        }
        lappend rows [list $t $starting $busying {*}$selects $offset {*}$levels]
    }
    return $rows
}

test sequence-crossings {a rise and a fall between points} -body {
    sequence::crossings {0 1 2 3} {0 2 2 0} 1
} -result {{0.5 rise} {2.5 fall}}

test sequence-mean-ramp {the mean of a ramp over part of it} -body {
    near [sequence::mean {0 1 2 3} {0 1 2 3} 0.5 2.5] 1.5 1e-12
} -result 1

test sequence-mean-step {the mean across a step between points} -body {
    near [sequence::mean {0 1 2 3} {0 0 4 4} 0 3] 2.0 1e-12
} -result 1

test sequence-mean-outside {a window beyond the run fails} -body {
    sequence::mean {0 1 2 3} {0 1 2 3} 1 4
} -returnCodes error -match glob -result {*outside the run*}

test sequence-known {four visits in order, start to the last fall} -body {
    set result [sequence::visits [run] 0.9]
    list [dict get $result visited] [near [dict get $result test_ms] [expr {86.075 - 1.525}] 1e-9] [near [dict get $result offset_mv] 90 1e-9]
} -result {4 1 1}

test sequence-shift {the selected node's shift is the test offset, the others none} -body {
    set shifts [dict get [sequence::visits [run] 0.9] d6]
    list [near [lindex $shifts 2] 1.0 0.02] [near [lindex $shifts 0] 0 1e-12]
} -result {1 1}

test sequence-swapped {d4 before d2: d4 out of order} -body {
    set result [sequence::visits [run order {1 0 2 3}] 0.9]
    list [dict get $result visited] [dict get $result d4]
} -result {3 {select out of order or not one pulse}}

test sequence-swapped-late {d8 before d6: d8 out of order} -body {
    set result [sequence::visits [run order {0 1 3 2}] 0.9]
    list [dict get $result visited] [dict get $result d8]
} -result {3 {select out of order or not one pulse}}

test sequence-dead-switch {d6's node never moves} -body {
    dict get [sequence::visits [run nodes {{0} {1} {} {3}}] 0.9] visited
} -result 3

test sequence-two-at-once {d4's select also moves d6} -body {
    dict get [sequence::visits [run nodes {{0} {1 2} {2} {3}}] 0.9] visited
} -result 3

test sequence-overlap {d4 selected 0.5 ms before d2 is released} -body {
    dict get [sequence::visits [run overlap {0 1.5 0 0}] 0.9] visited
} -result 3

test sequence-wrong-sign {nodes moving against the offset are not shown} -body {
    dict get [sequence::visits [run sign -1] 0.9] visited
} -result 0

test sequence-half {nodes taking 40 % of the offset are not shown} -body {
    dict get [sequence::visits [run sign 0.4 ring 0] 0.9] visited
} -result 0

test sequence-silent {a sequencer that never runs gives no figure} -body {
    sequence::visits [run silent 1] 0.9
} -returnCodes error -match glob -result {*did not run*}

test sequence-no-start {no start gives no figure} -body {
    sequence::visits [run start 0] 0.9
} -returnCodes error -match glob -result {*start never rises*}

test sequence-stuck {a select that stays high gives no figure} -body {
    sequence::visits [run stuck 3] 0.9
} -returnCodes error -match glob -result {*still high*}

test sequence-not-returned {d4's node stays at the test offset after its slot} -body {
    sequence::visits [run hold 1] 0.9
} -returnCodes error -match glob -result {*d4 stays 1 of the test offset*}

test sequence-short-run {a run that ends at the last fall gives no figure} -body {
    sequence::visits [lrange [run] 0 1722] 0.9
} -returnCodes error -match glob -result {*ends too soon*}

test sequence-no-offset {a test pin at vmid gives no figure} -body {
    sequence::visits [run offset 0] 0.9
} -returnCodes error -match glob -result {*too little*}

test sequence-columns {a missing column fails} -body {
    sequence::visits [lmap row [run] { lrange $row 0 10 }] 0.9
} -returnCodes error -match glob -result {*expected 12 columns*}

cleanupTests
