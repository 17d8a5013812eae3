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

# null frequencies that lone devices predict: d = 4 cs^2 rt for each fdnr, then
# f0 = 1 / (2 pi sqrt(d rtest))
proc trim::lone_f0s {cs rts rtest} {
    if {[llength $rts] != 4} {
        error "trim: expected four transresistances, got [llength $rts]"
    }
    foreach value [list $cs $rtest {*}$rts] {
        if {![string is double -strict $value] || $value <= 0} {
            error "trim: lone device value $value is not a positive number"
        }
    }
    lmap rt $rts {
        expr {1.0 / (2.0 * acos(-1.0) * sqrt(4.0 * $cs * $cs * $rt * $rtest))}
    }
}

# the code handed back to an ngspice run as a one-point raw file, with its two bits
proc trim::write_raw {path code scale} {
    set fh [open $path w]
    puts $fh "Title: trim\nDate: -\nPlotname: trim\nFlags: real\nNo. Variables: 4\nNo. Points: 1"
    puts $fh "Variables:\n\t0\ttrim_code\tnotype\n\t1\ttrim_scale\tnotype\n\t2\tft0_set\tnotype\n\t3\tft1_set\tnotype"
    puts $fh "Values:\n0\t$code\n\t$scale\n\t[expr {$code & 1}]\n\t[expr {$code >> 1}]"
    close $fh
}

# the lone devices' values as an ngspice run echoes them: cs, rt of d2 to d8, rtest
proc trim::read_lone {path} {
    if {![file readable $path]} {
        error "trim: no lone device file $path"
    }
    set fh [open $path r]
    set values [regexp -all -inline {\S+} [read $fh]]
    close $fh
    if {[llength $values] != 6} {
        error "trim: $path holds [llength $values] values, expected cs, four rt and rtest"
    }
    lassign $values cs rt2 rt4 rt6 rt8 rtest
    lone_f0s $cs [list $rt2 $rt4 $rt6 $rt8] $rtest
}
