# frequency trim: the code whose resistor scale best matches the r c product
# read from the four fdnrs' test-mode nulls at code 1
package provide trim 1.0

namespace eval trim {
    namespace export *

    # resistor scale of codes 0 to 3
    variable scales {0.88 1.00 1.12 1.24}

    # nominal d of d2, d4, d6, d8 and rtest at code 1
    variable nominal_d {2.735e-15 2.871e-15 3.212e-15 2.307e-15}
    variable nominal_rtest 4.0e6
}

# nominal null frequency of fdnr index i (0 to 3)
proc trim::nominal_f0 {index} {
    variable nominal_d
    variable nominal_rtest
    set d [lindex $nominal_d $index]
    if {$d eq ""} {
        error "trim: no fdnr $index"
    }
    expr {1.0 / (2.0 * acos(-1.0) * sqrt($d * $nominal_rtest))}
}

# f0 scales as 1 / (r c) and so does the ladder, so the mean ratio of
# measured to nominal f0 is the resistor scale that restores the ladder
proc trim::scale {f0s} {
    if {[llength $f0s] != 4} {
        error "trim: expected four null frequencies, got [llength $f0s]"
    }
    set sum 0.0
    set index 0
    foreach f0 $f0s {
        if {![string is double -strict $f0] || $f0 <= 0} {
            error "trim: null frequency $f0 is not a positive number"
        }
        set sum [expr {$sum + $f0 / [nominal_f0 $index]}]
        incr index
    }
    expr {$sum / 4.0}
}

# code whose scale is nearest on a log axis; the ends take what lies beyond
proc trim::code {f0s} {
    variable scales
    set wanted [scale $f0s]
    set best 0
    set distance inf
    foreach step $scales {
        set here [expr {abs(log($wanted / $step))}]
        if {$here < $distance} {
            set distance $here
            set best [lsearch -exact $scales $step]
        }
    }
    return $best
}
