# measurements on waveforms written by the benches (wrdata columns)
package provide measure 1.0

namespace eval measure {
    namespace export *
}

# read a wrdata file: rows of numbers, every row the same width
proc measure::read_table {path {mincols 2}} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set rows {}
    set width -1
    set fh [open $path r]
    set lineno 0
    while {[gets $fh line] >= 0} {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                close $fh
                error "measure: $path line $lineno: not a number: $field"
            }
            lappend row [expr {double($field)}]
        }
        if {$width < 0} {
            set width [llength $row]
        } elseif {[llength $row] != $width} {
            close $fh
            error "measure: $path line $lineno: [llength $row] columns, expected $width"
        }
        lappend rows $row
    }
    close $fh
    if {$width < $mincols} {
        error "measure: $path has [expr {max($width,0)}] columns, expected at least $mincols"
    }
    if {[llength $rows] < 2} {
        error "measure: $path has [llength $rows] rows"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# gain in dB at frequency f, linear in log f between points
proc measure::at_freq {freqs gains f} {
    set n [llength $freqs]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "measure: $f Hz outside the sweep"
    }
    for {set i 1} {$i < $n} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $f} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set g0 [lindex $gains [expr {$i - 1}]]
            set g1 [lindex $gains $i]
            if {$f1 == $f0} { return $g1 }
            set t [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {$g0 + $t * ($g1 - $g0)}]
        }
    }
    return [lindex $gains end]
}

# first frequency above fstart where the gain falls to level
proc measure::falls_to {freqs gains level fstart} {
    set n [llength $freqs]
    for {set i 1} {$i < $n} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        if {$f1 <= $fstart} continue
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {$g0 >= $level && $g1 < $level} {
            set t [expr {($g0 - $level) / ($g0 - $g1)}]
            return [expr {$f0 * pow($f1 / $f0, $t)}]
        }
    }
    error "measure: the gain never falls to $level dB above $fstart Hz"
}

# extreme of the gain over [flo, fhi], band edges included
proc measure::band_extreme {freqs gains flo fhi which} {
    set values [list [at_freq $freqs $gains $flo] [at_freq $freqs $gains $fhi]]
    foreach f $freqs g $gains {
        if {$f > $flo && $f < $fhi} {
            lappend values $g
        }
    }
    return [tcl::mathfunc::$which {*}$values]
}

# passband and stopband figures of one response against a reference
# response; gains in dB, the 1 kHz gain is the passband gain
proc measure::ac_figures {freqs gains ref_gains} {
    if {[lindex $freqs 0] > 20 || [lindex $freqs end] < 1e6} {
        error "measure: the sweep must cover 20 Hz to 1 MHz"
    }
    set pass [at_freq $freqs $gains 1000.0]
    set f3db [falls_to $freqs $gains [expr {$pass - 3.0}] 1000.0]
    set edge [expr {0.9 * $f3db}]
    set ripple [expr {[band_extreme $freqs $gains 20.0 $edge max] - [band_extreme $freqs $gains 20.0 $edge min]}]
    set stop [expr {$pass - [band_extreme $freqs $gains [expr {1.8 * $f3db}] 1e6 max]}]

    set ref_pass [at_freq $freqs $ref_gains 1000.0]
    set ref_edge [expr {0.9 * [falls_to $freqs $ref_gains [expr {$ref_pass - 3.0}] 1000.0]}]
    set dev 0.0
    foreach f $freqs g $gains r $ref_gains {
        if {$f >= 20.0 && $f <= $ref_edge} {
            set dev [expr {max($dev, abs($g - $r))}]
        }
    }
    return [dict create ripple_db $ripple f3db_hz $f3db stop_db $stop ideal_dev_db $dev pass_db $pass]
}

# amplitude and phase of harmonic k of a uniformly sampled record
# holding a whole number of periods of f0
proc measure::harmonic {times values f0 k} {
    set pi 3.14159265358979
    set n [llength $values]
    set re 0.0
    set im 0.0
    foreach t $times v $values {
        set arg [expr {2.0 * $pi * $k * $f0 * $t}]
        set re [expr {$re + $v * cos($arg)}]
        set im [expr {$im + $v * sin($arg)}]
    }
    return [expr {2.0 * hypot($re, $im) / $n}]
}

# rows of a table whose time (column 0) lies in the last `periods` periods of f0
proc measure::last_periods {rows f0 periods} {
    set tend [lindex $rows end 0]
    set tstart [expr {$tend - double($periods) / $f0}]
    if {[lindex $rows 0 0] > $tstart + 1e-9} {
        error "measure: the run is shorter than $periods periods"
    }
    set window {}
    foreach row $rows {
        set t [lindex $row 0]
        if {$t >= $tstart - 1e-9 && $t < $tend - 1e-9} {
            lappend window $row
        }
    }
    return $window
}

proc measure::mean {values} {
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
}

# thd in % of harmonics 2 to kmax; the record must be uniform
proc measure::thd {times values f0 {kmax 10}} {
    set n [llength $times]
    if {$n < 8 * $kmax} {
        error "measure: $n samples are too few for harmonic $kmax"
    }
    set dt [expr {([lindex $times end] - [lindex $times 0]) / ($n - 1)}]
    for {set i 1} {$i < $n} {incr i} {
        set step [expr {[lindex $times $i] - [lindex $times [expr {$i - 1}]]}]
        if {abs($step - $dt) > 1e-3 * $dt} {
            error "measure: samples are not uniform at row $i"
        }
    }
    set periods [expr {$n * $dt * $f0}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        error "measure: the record holds $periods periods, not a whole number"
    }
    set fund [harmonic $times $values $f0 1]
    if {$fund <= 0.0} {
        error "measure: no fundamental"
    }
    set sum 0.0
    for {set k 2} {$k <= $kmax} {incr k} {
        set a [harmonic $times $values $f0 $k]
        set sum [expr {$sum + $a * $a}]
    }
    return [expr {100.0 * sqrt($sum) / $fund}]
}

# every "name = value" line of an ngspice log, names in lower case
proc measure::read_prints {path} {
    if {![file readable $path]} {
        error "measure: no log $path"
    }
    set fh [open $path r]
    set values [dict create]
    while {[gets $fh line] >= 0} {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    close $fh
    return $values
}

proc measure::printed {prints name} {
    if {![dict exists $prints $name]} {
        error "measure: $name was not printed"
    }
    set text [dict get $prints $name]
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "measure: $name = $text is not a number"
    }
    return [expr {double($text)}]
}

# frequency of the deepest null, refined by a parabola through the three
# points around it; a null on the sweep's edge is no null
proc measure::null_frequency {freqs mags} {
    set n [llength $mags]
    set best 0
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $mags $i] < [lindex $mags $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $n - 1} {
        error "measure: the null lies on the edge of the sweep"
    }
    set f0 [lindex $freqs [expr {$best - 1}]]
    set f1 [lindex $freqs $best]
    set f2 [lindex $freqs [expr {$best + 1}]]
    set y0 [lindex $mags [expr {$best - 1}]]
    set y1 [lindex $mags $best]
    set y2 [lindex $mags [expr {$best + 1}]]
    set denominator [expr {($f0 - $f1) * ($f0 - $f2) * ($f1 - $f2)}]
    set a [expr {($f2 * ($y1 - $y0) + $f1 * ($y0 - $y2) + $f0 * ($y2 - $y1)) / $denominator}]
    set b [expr {($f2 * $f2 * ($y0 - $y1) + $f1 * $f1 * ($y2 - $y0) + $f0 * $f0 * ($y1 - $y2)) / $denominator}]
    if {$a <= 0} {
        return $f1
    }
    return [expr {-$b / (2.0 * $a)}]
}

# the value of largest magnitude, sign kept
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set worst [lindex $values 0]
    foreach v $values {
        if {abs($v) > abs($worst)} {
            set worst $v
        }
    }
    return $worst
}

# phase in degrees without the jumps of a wrapped record, starting
# within (-180, 180]
proc measure::unwrap {phases} {
    set first [lindex $phases 0]
    set shift [expr {-360.0 * ceil(($first - 180.0) / 360.0)}]
    set previous [expr {$first + $shift}]
    set out [list $previous]
    foreach phase [lrange $phases 1 end] {
        set phase [expr {$phase + $shift}]
        while {$phase - $previous > 180.0} {
            set phase [expr {$phase - 360.0}]
            set shift [expr {$shift - 360.0}]
        }
        while {$previous - $phase > 180.0} {
            set phase [expr {$phase + 360.0}]
            set shift [expr {$shift + 360.0}]
        }
        lappend out $phase
        set previous $phase
    }
    return $out
}

# phase margin and crossing of a loop gain that wrdata wrote as db and phase
# in degrees against frequency. It fails unless the gain at the lowest
# frequency is above 20 dB and the gain crosses unity exactly once. The phase
# is followed from the lowest frequency, so a crossing past -180 degrees reads
# a negative margin.
proc measure::phase_margin {path} {
    set rows [read_table $path 4]
    set freqs [column $rows 0]
    if {$freqs ne [column $rows 2]} {
        error "measure: $path: gain and phase are on different sweeps"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "measure: $path: frequencies do not rise ($f Hz after $previous Hz)"
        }
        set previous $f
    }
    set gains [column $rows 1]
    set phases [unwrap [column $rows 3]]

    set low [lindex $gains 0]
    if {$low <= 20.0} {
        error "measure: $path: loop gain [format %.3g $low] dB at [format %.4g [lindex $freqs 0]] Hz, not above 20 dB"
    }

    set crossings {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        if {($g0 > 0.0) != ($g1 > 0.0)} {
            lappend crossings $i
        }
    }
    if {[llength $crossings] != 1} {
        error "measure: $path: [llength $crossings] unity crossings, expected exactly one"
    }

    # crossing and its phase, linear in log f
    set i [lindex $crossings 0]
    set f0 [lindex $freqs [expr {$i - 1}]]
    set f1 [lindex $freqs $i]
    set g0 [lindex $gains [expr {$i - 1}]]
    set g1 [lindex $gains $i]
    set p0 [lindex $phases [expr {$i - 1}]]
    set p1 [lindex $phases $i]
    set t [expr {$g0 / ($g0 - $g1)}]
    set crossing [expr {$f0 * pow($f1 / $f0, $t)}]
    set margin [expr {180.0 + $p0 + $t * ($p1 - $p0)}]
    if {$margin > 180.0} {
        error "measure: $path: margin [format %.1f $margin] degrees is above 180, so the loop's sign is reversed"
    }
    return [dict create pm_deg $margin ugf_hz $crossing]
}

# the smallest phase margin of several loop-gain files
proc measure::worst_margin {paths} {
    if {[llength $paths] == 0} {
        error "measure: no loops"
    }
    set worst ""
    foreach path $paths {
        set margin [dict get [phase_margin $path] pm_deg]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    return $worst
}

# every unity crossing and every -180 degree point of a loop gain at and above fmin,
# from a wrdata file of db and phase in degrees. The phase margin at a crossing is the
# phase's distance from -180 degrees (modulo 360), either side; the gain margin at a
# -180 degree point is the gain's distance from 0 dB, either side, because a loop that
# passes -180 degrees above unity is conditionally stable and must keep that excess.
# No unity crossing at or above fmin is an error; no -180 degree point leaves gm_db empty.
proc measure::loop_margins {path {fmin 0.0}} {
    set rows [read_table $path 4]
    if {[column $rows 0] ne [column $rows 2]} {
        error "measure: $path: gain and phase are on different sweeps"
    }
    set previous 0.0
    foreach f [column $rows 0] {
        if {$f <= $previous} {
            error "measure: $path: frequencies do not rise ($f Hz after $previous Hz)"
        }
        set previous $f
    }
    set kept {}
    foreach row $rows {
        if {[lindex $row 0] >= $fmin} {
            lappend kept $row
        }
    }
    if {[llength $kept] < 2} {
        error "measure: $path: fewer than two points at or above [format %.4g $fmin] Hz"
    }
    set freqs [column $kept 0]
    set gains [column $kept 1]
    set phases [unwrap [column $kept 3]]

    set crossings {}
    set points {}
    for {set i 1} {$i < [llength $freqs]} {incr i} {
        set f0 [lindex $freqs [expr {$i - 1}]]
        set f1 [lindex $freqs $i]
        set g0 [lindex $gains [expr {$i - 1}]]
        set g1 [lindex $gains $i]
        set p0 [lindex $phases [expr {$i - 1}]]
        set p1 [lindex $phases $i]

        # unity crossing, linear in log f
        if {($g0 > 0.0) != ($g1 > 0.0)} {
            set t [expr {$g0 / ($g0 - $g1)}]
            set phase [expr {$p0 + $t * ($p1 - $p0)}]
            set wrapped [expr {$phase - 360.0 * floor(($phase + 180.0) / 360.0)}]
            lappend crossings [list [expr {180.0 - abs($wrapped)}] [expr {$f0 * pow($f1 / $f0, $t)}]]
        }

        # each -180 degree line (180 + 360 k) that the phase passes
        set n0 [expr {int(floor(($p0 - 180.0) / 360.0))}]
        set n1 [expr {int(floor(($p1 - 180.0) / 360.0))}]
        for {set k [expr {min($n0, $n1) + 1}]} {$k <= max($n0, $n1)} {incr k} {
            set t [expr {(180.0 + 360.0 * $k - $p0) / ($p1 - $p0)}]
            set gain [expr {$g0 + $t * ($g1 - $g0)}]
            lappend points [list [expr {abs($gain)}] [expr {$f0 * pow($f1 / $f0, $t)}] $gain]
        }
    }
    if {[llength $crossings] == 0} {
        error "measure: $path: no unity crossing at or above [format %.4g $fmin] Hz"
    }

    lassign [lindex [lsort -real -index 0 $crossings] 0] pm ugf
    set result [dict create pm_deg $pm ugf_hz $ugf crossings [llength $crossings] \
        points [llength $points] gm_db "" f180_hz "" gain180_db ""]
    if {[llength $points] > 0} {
        lassign [lindex [lsort -real -index 0 $points] 0] gm f180 gain
        dict set result gm_db $gm
        dict set result f180_hz $f180
        dict set result gain180_db $gain
    }
    return $result
}
