# readers of the sequencer's simulation logs and of its flow's reports
package provide logic 1.0

namespace eval logic {
    namespace export *
}

# the one line of the log that starts with tag, split into words
proc logic::summary {text tag} {
    set found {}
    foreach line [split $text \n] {
        if {[lindex [split [string trim $line]] 0] eq $tag} {
            lappend found [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $found] != 1} {
        error "logic: [llength $found] summary lines '$tag' in the log, expected 1"
    }
    lindex $found 0
}

# value of the word after key in a summary, which must be a whole number
proc logic::field {words key} {
    set index [lsearch -exact $words $key]
    if {$index < 0} {
        error "logic: no '$key' in the summary '$words'"
    }
    set value [lindex $words [expr {$index + 1}]]
    if {![string is digit -strict $value]} {
        error "logic: '$key' is '$value', not a count"
    }
    scan $value %d
}

proc logic::count_lines {text prefix} {
    set count 0
    foreach line [split $text \n] {
        if {[string match "$prefix *" $line]} {
            incr count
        }
    }
    return $count
}

# failed checks of the self-checking bench, whose summary must agree with its FAIL lines
# (a bench that made too few checks has not run its sequence)
proc logic::failures {text {min_checks 1000}} {
    set words [summary $text logic_tb]
    set checks [field $words checks]
    set failures [field $words failures]
    set listed [count_lines $text FAIL]
    if {$listed != $failures} {
        error "logic: summary gives $failures failures, the log lists $listed"
    }
    if {$checks < $min_checks} {
        error "logic: $checks checks, fewer than $min_checks"
    }
    return $failures
}

# unknown output bits of the reset test, which counts only when the sequence was seen
proc logic::unknown_outputs {text {min_samples 100}} {
    set words [summary $text logic_reset_tb]
    set samples [field $words samples]
    set unknown [field $words unknown]
    set listed [count_lines $text UNKNOWN]
    if {($listed > 0) != ($unknown > 0) || $listed > $unknown} {
        error "logic: summary gives $unknown unknown bits, the log lists $listed samples"
    }
    if {$samples < $min_samples} {
        error "logic: $samples samples, fewer than $min_samples"
    }
    set index [lsearch -exact $words selects]
    if {$index < 0 || [lindex $words $index+1] ne "1111" || [lindex $words end] ne "1"} {
        error "logic: the sequence did not run in the reset test ('$words')"
    }
    return $unknown
}

# violations left by the detailed router, the last count in its log, checked against
# the entries of its drc report
proc logic::route_violations {log report} {
    set counts [regexp -all -inline {Number of violations = (\d+)} $log]
    if {[llength $counts] == 0} {
        error "logic: no violation count in the detailed-route log"
    }
    set last [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $last} {
        error "logic: the detailed-route log ends at $last violations, its report lists $listed"
    }
    return $last
}

# nets that break the antenna rule, from the last check_antennas of a log
proc logic::antenna_violations {log} {
    set counts [regexp -all -inline {Found (\d+) net violations} $log]
    if {[llength $counts] == 0} {
        error "logic: no antenna check in the log"
    }
    lindex $counts end
}

# worst slack of one kind (setup or hold) over the corners of a slack report, whose lines
# read "slack CORNER KIND VALUE", with each corner named there once
proc logic::worst_slack {text kind corners} {
    set values [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "slack"} {
            continue
        }
        lassign $words - corner what value
        if {[llength $words] != 4 || ![string is double -strict $value]
                || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
            error "logic: unreadable slack line '$line'"
        }

        # sta gives 1e30 where no path is timed
        if {abs($value) >= 1e6} {
            error "logic: $corner $what slack $value ns, no timed path"
        }
        if {$what ne $kind} {
            continue
        }
        if {[dict exists $values $corner]} {
            error "logic: two $kind slacks for corner $corner"
        }
        dict set values $corner $value
    }
    set worst {}
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            error "logic: no $kind slack for corner $corner"
        }
        set value [dict get $values $corner]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}
