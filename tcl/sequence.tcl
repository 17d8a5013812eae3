# the test-mode sequence read from a transient at the top cell's pins
package provide sequence 1.0

namespace eval sequence {
    namespace export *

    # the selected node must take at least this share of the test pin's offset, every
    # other node must stay below the second share
    variable shown 0.5
    variable quiet 0.2
}

# times where values cross level, each as {time rise} or {time fall}, linear between points
proc sequence::crossings {times values level} {
    set found {}
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne ""} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$v < $level}]
            if {$below_before != $below_now} {
                set at [expr {$previous_time + double($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
                lappend found [list $at [expr {$below_now ? "fall" : "rise"}]]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $found
}

# time average over [from, to], trapezoids with the ends interpolated
proc sequence::mean {times values from to} {
    if {!($to > $from) || $from < [lindex $times 0] || $to > [lindex $times end]} {
        error "sequence: window $from to $to lies outside the run"
    }
    set area 0.0
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set slope [expr {$t > $previous_time ? double($v - $previous_value) / ($t - $previous_time) : 0.0}]
            set left [expr {max($previous_time, $from)}]
            set right [expr {min($t, $to)}]
            set left_value [expr {$previous_value + $slope * ($left - $previous_time)}]
            set right_value [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
        }
        set previous_time $t
        set previous_value $v
    }
    expr {$area / double($to - $from)}
}

# the sequence from columns of one run: time, start, busy, the four selects at the top
# cell, the test pin and the four fdnr nodes, the last five against vmid; level is the
# logic threshold. Returns visited (fdnrs shown in order), test_ms and the shifts read.
proc sequence::visits {rows level {baseline_s 1e-3}} {
    variable shown
    variable quiet
    if {[llength [lindex $rows 0]] != 12} {
        error "sequence: expected 12 columns, got [llength [lindex $rows 0]]"
    }
    set columns {}
    for {set index 0} {$index < 12} {incr index} {
        lappend columns [lmap row $rows { lindex $row $index }]
    }
    lassign $columns times start busy
    set selects [lrange $columns 3 6]
    set test [lindex $columns 7]
    set nodes [lrange $columns 8 11]

    set edges [crossings $times $start $level]
    if {[llength $edges] == 0 || [lindex $edges 0 1] ne "rise"} {
        error "sequence: start never rises"
    }
    set started [lindex $edges 0 0]
    set before [expr {$started - $baseline_s}]
    if {$before < [lindex $times 0]} {
        error "sequence: no normal operation before start to take the baseline from"
    }
    set baselines [lmap node $nodes { mean $times $node $before $started }]
    set offset [mean $times $test $before $started]
    if {abs($offset) < 0.01} {
        error [format "sequence: the test pin sits %.3g mV from vmid, too little to show a selection" [expr {1e3 * $offset}]]
    }

    if {[llength [concat {*}[lmap select $selects { crossings $times $select $level }]]] == 0} {
        error "sequence: no select moved, the sequencer did not run"
    }

    set result [dict create visited 0]
    set previous_fall $started
    set last_fall $started
    foreach select $selects number {2 4 6 8} index {0 1 2 3} {
        set edges [crossings $times $select $level]
        set ok 1
        if {[llength $edges] != 2 || [lindex $edges 0 1] ne "rise"} {
            set ok 0
        } else {
            set rise [lindex $edges 0 0]
            set fall [lindex $edges 1 0]
            if {$rise < $previous_fall} {
                set ok 0
            }
            set previous_fall $fall
        }
        foreach edge $edges {
            set last_fall [expr {max($last_fall, [lindex $edge 0])}]
        }
        if {!$ok} {
            dict set result d$number "select out of order or not one pulse"
            continue
        }

        # the second half of the dwell, after the node's step has rung down
        set from [expr {0.5 * ($rise + $fall)}]
        set shifts {}
        foreach node $nodes baseline $baselines {
            lappend shifts [expr {([mean $times $node $from $fall] - $baseline) / $offset}]
        }
        dict set result d$number $shifts
        set own [lindex $shifts $index]
        set others [lreplace $shifts $index $index]
        if {$own < $shown} {
            continue
        }
        if {[tcl::mathfunc::max {*}[lmap shift $others { expr {abs($shift)} }]] >= $quiet} {
            continue
        }
        dict incr result visited
    }

    # normal operation once busy and every select are low
    foreach edge [crossings $times $busy $level] {
        set last_fall [expr {max($last_fall, [lindex $edge 0])}]
    }
    foreach column [concat [list $busy] $selects] {
        if {[lindex $column end] >= $level} {
            error "sequence: busy or a select is still high at the end of the run"
        }
    }
    dict set result test_ms [expr {1e3 * ($last_fall - $started)}]

    # back in the ladder 1 ms after the last fall, every node near its own level again
    set from [expr {$last_fall + 1e-3}]
    if {$from >= [lindex $times end]} {
        error "sequence: the run ends too soon after the test to see normal operation"
    }
    foreach node $nodes baseline $baselines number {2 4 6 8} {
        set shift [expr {([mean $times $node $from [lindex $times end]] - $baseline) / $offset}]
        if {abs($shift) >= $quiet} {
            error [format "sequence: d%d stays %.3g of the test offset away after the test" $number $shift]
        }
    }
    dict set result offset_mv [expr {1e3 * $offset}]
    return $result
}
