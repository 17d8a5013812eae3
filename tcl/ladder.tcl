# ac response of the 1/s-transformed ladder from its element values, the corner's kit
# devices and the shunt arms' one-ports measured in place
package provide ladder 1.0
package require measure

namespace eval ladder {
    namespace export *

    # rtrim's segments as shares of r (fixed, low, high) and the length that
    # cells/rtrim.spice draws for x ohm: (x - heads) / sheet + extra
    variable shares {0.88 0.12 0.24}
    variable sheet 3154.0
    variable heads 184.0
    variable extra 0.0592

    # resistor scale of trim codes 0 to 3
    variable scales {0.88 1.00 1.12 1.24}

    variable resistors {ra rl1 rl2 rl3 rl4 rl5 rl6 rl7 rb}
    variable names {ra rl1 rl2 rl3 rl4 rl5 rl6 rl7 rb cin cout}
}

# complex arithmetic on {re im} pairs
proc ladder::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc ladder::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ladder::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set m [expr {$br * $br + $bi * $bi}]
    if {$m == 0.0} {
        error "ladder: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $m}] [expr {($ai * $br - $ar * $bi) / $m}]
}

# product of two abcd matrices, each {A B C D} of pairs
proc ladder::chain {m n} {
    lassign $m a b c d
    lassign $n e f g h
    list [cadd [cmul $a $e] [cmul $b $g]] [cadd [cmul $a $f] [cmul $b $h]] \
        [cadd [cmul $c $e] [cmul $d $g]] [cadd [cmul $c $f] [cmul $d $h]]
}

# abcd matrix followed by a shunt admittance y
proc ladder::shunt {m y} {
    lassign $m a b c d
    list [cadd $a [cmul $b $y]] $b [cadd $c [cmul $d $y]] $d
}

# abcd of one rtrim (a to b) at omega. The kit lumps each res_xhigh_po's body capacitance
# at its two ends, so every segment is a pi of its own, and a segment whose switch is
# closed carries the switch in parallel.
proc ladder::rtrim {r rsw omega model} {
    variable shares
    variable sheet
    variable heads
    variable extra
    set kit [dict get $model resistor]
    if {$kit eq "ideal"} {
        return [list {1.0 0.0} [list $r 0.0] {0.0 0.0} {1.0 0.0}]
    }
    dict with kit {}
    set code [dict get $model code]
    set values [list [expr {[lindex $shares 0] * $r - $rsw}] \
        [expr {[lindex $shares 1] * $r}] [expr {[lindex $shares 2] * $r}]]
    set z {}
    set c {}
    foreach x $values shorted [list 0 [expr {!($code & 1)}] [expr {!($code & 2)}]] {
        set length [expr {($x - $heads) / $sheet + $extra}]
        if {$length <= 0} {
            error "ladder: rtrim r=$r rsw=$rsw has a segment of length $length um"
        }
        set body [expr {$rho * $length + $gamma}]
        if {$shorted} {
            set body [expr {$body * $switch / ($body + $switch)}]
        }
        lappend z $body
        lappend c [expr {$omega * ($alpha * $length + $beta)}]
    }

    # identity, then shunt, series, shunt ... with real series and imaginary shunt parts
    lassign {1.0 0.0 0.0 0.0 0.0 0.0 1.0 0.0} ar ai br bi cr ci dr di
    set caps [list [lindex $c 0] [expr {[lindex $c 0] + [lindex $c 1]}] \
        [expr {[lindex $c 1] + [lindex $c 2]}] [lindex $c 2]]
    foreach susceptance $caps series [concat $z [list {}]] {
        set ar2 [expr {$ar - $bi * $susceptance}]
        set ai [expr {$ai + $br * $susceptance}]
        set cr2 [expr {$cr - $di * $susceptance}]
        set ci [expr {$ci + $dr * $susceptance}]
        set ar $ar2
        set cr $cr2
        if {$series eq ""} break
        set br [expr {$ar * $series + $br}]
        set bi [expr {$ai * $series + $bi}]
        set dr [expr {$cr * $series + $dr}]
        set di [expr {$ci * $series + $di}]
    }
    list [list $ar $ai] [list $br $bi] [list $cr $ci] [list $dr $di]
}

# admittance into port 1 of m with port 2 ended in impedance z ("short" for none)
proc ladder::input_admittance {m z} {
    lassign $m a b c d
    if {$z eq "short"} {
        return [cdiv $d $b]
    }
    cdiv [cadd [cmul $c $z] $d] [cadd [cmul $a $z] $b]
}

# m in parallel with a capacitor of susceptance s from port to port, through y parameters
proc ladder::bridge {m s} {
    lassign $m a b c d
    set y11 [cadd [cdiv $d $b] [list 0.0 $s]]
    set y22 [cadd [cdiv $a $b] [list 0.0 $s]]
    set y21 [cadd [cdiv {-1.0 0.0} $b] [list 0.0 [expr {-$s}]]]
    set minus [cdiv {-1.0 0.0} $y21]
    set det [cadd [cmul $y11 $y22] [cmul {-1.0 0.0} [cmul $y21 $y21]]]
    list [cmul $y22 $minus] $minus [cmul $det $minus] [cmul $y11 $minus]
}

# gain in dB of out against the source's emf at each of the model's frequencies
proc ladder::response {values model} {
    variable names
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ladder: no value for $name"
        }
        set $name [dict get $values $name]
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            error "ladder: $name = [set $name] is not a positive number"
        }
    }
    set rsw [dict get $model rsw]
    set wire [dict get $model wire]
    set scale [dict get $model cap_scale]
    set source [dict get $model source_r]
    set arms [dict get $model arms]
    foreach k {2 4 6 8} {
        set arm_re($k) [dict get $arms $k re]
        set arm_im($k) [dict get $arms $k im]
    }
    set buffer [dict exists $model buffer]
    if {$buffer} {
        foreach key {y_re y_im h_re h_im} {
            set $key [dict get $model buffer $key]
        }
    }
    set pi [expr {acos(-1.0)}]

    set gains {}
    set i 0
    foreach f [dict get $model freqs] {
        set omega [expr {2.0 * $pi * $f}]
        foreach name {ra rl1 rl2 rl3 rl4 rl5 rl6 rl7 rb} {
            set m($name) [rtrim [set $name] [dict get $rsw $name] $omega $model]
        }
        foreach node {in na n1 n3 n5 n7} {
            set y($node) [list 0.0 [expr {$omega * [dict get $wire $node]}]]
        }
        foreach k {2 4 6 8} node {n1 n3 n5 n7} {
            set z($k) [list [lindex $arm_re($k) $i] [lindex $arm_im($k) $i]]
        }
        set y(n1) [cadd $y(n1) [input_admittance $m(rl2) $z(2)]]
        set y(n3) [cadd $y(n3) [input_admittance $m(rl4) $z(4)]]
        set y(n5) [cadd $y(n5) [input_admittance $m(rl6) $z(6)]]
        set y(n7) [cadd $y(n7) [cdiv {1.0 0.0} $z(8)]]
        set y(n7) [cadd $y(n7) [input_admittance $m(rb) short]]
        set y(n7) [cadd $y(n7) [list 0.0 [expr {$omega * $cout * $scale}]]]
        set h {1.0 0.0}
        if {$buffer} {
            set y(n7) [cadd $y(n7) [list [lindex $y_re $i] [lindex $y_im $i]]]
            set h [list [lindex $h_re $i] [lindex $h_im $i]]
        }

        set chain [list {1.0 0.0} [list $source 0.0] {0.0 0.0} {1.0 0.0}]
        set chain [shunt $chain $y(in)]
        set chain [chain $chain [bridge $m(ra) [expr {$omega * $cin * $scale}]]]
        set chain [shunt $chain $y(na)]
        foreach series {rl1 rl3 rl5 rl7} node {n1 n3 n5 n7} {
            set chain [chain $chain $m($series)]
            set chain [shunt $chain $y($node)]
        }
        set gain [cdiv $h [lindex $chain 0]]
        lappend gains [expr {20.0 * log10(hypot([lindex $gain 0], [lindex $gain 1]))}]
        incr i
    }
    return $gains
}

# ripple, f-3dB, stopband and 1 kHz gain as the ac bench measures them
proc ladder::figures {freqs gains} {
    set figures [measure::ac_figures $freqs $gains $gains]
    dict unset figures ideal_dev_db
    return $figures
}

# an FDNR arm of D farad seconds, 1/(s^2 D), at each frequency
proc ladder::ideal_arm {freqs d} {
    set re {}
    set im {}
    foreach f $freqs {
        set omega [expr {2.0 * acos(-1.0) * $f}]
        lappend re [expr {-1.0 / ($omega * $omega * $d)}]
        lappend im 0.0
    }
    dict create re $re im $im
}

# the element-value ladder: ideal resistors, capacitors and FDNRs behind a 1 kohm source
proc ladder::ideal_model {freqs ds} {
    set arms [dict create]
    foreach k {2 4 6 8} d $ds {
        dict set arms $k [ideal_arm $freqs $d]
    }
    set rsw [dict create]
    foreach name {ra rl1 rl2 rl3 rl4 rl5 rl6 rl7 rb} {
        dict set rsw $name 0.0
    }
    dict create freqs $freqs source_r 1000.0 code 1 resistor ideal cap_scale 1.0 \
        wire {in 0 na 0 n1 0 n3 0 n5 0 n7 0} arms $arms rsw $rsw
}

# the arms deck's wrdata file: frequency then real and imaginary parts of each vector, as
# pairs of columns (frequency, value); names lists the vectors in their order
proc ladder::read_measurement {path names} {
    set rows [measure::read_table $path [expr {4 * [llength $names]}]]
    set width [llength [lindex $rows 0]]
    if {$width != 4 * [llength $names]} {
        error "ladder: $path has $width columns, expected [expr {4 * [llength $names]}] for [llength $names] vectors"
    }
    set freqs [measure::column $rows 0]
    for {set column 2} {$column < $width} {incr column 2} {
        if {[measure::column $rows $column] ne $freqs} {
            error "ladder: $path: column [expr {$column + 1}] is not the same sweep"
        }
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "ladder: $path: frequencies do not rise ($f Hz after $previous Hz)"
        }
        set previous $f
    }
    set vectors [dict create]
    set column 1
    foreach name $names {
        dict set vectors $name re [measure::column $rows $column]
        dict set vectors $name im [measure::column $rows [expr {$column + 2}]]
        incr column 4
    }
    dict create freqs $freqs vectors $vectors
}

# quotient of two measured vectors, point by point
proc ladder::quotient {numerator denominator} {
    set re {}
    set im {}
    foreach nr [dict get $numerator re] ni [dict get $numerator im] \
        dr [dict get $denominator re] di [dict get $denominator im] {
        lassign [cdiv [list $nr $ni] [list $dr $di]] qr qi
        lappend re $qr
        lappend im $qi
    }
    dict create re $re im $im
}

# largest gain difference over [flo, fhi]
proc ladder::deviation {freqs gains reference flo fhi} {
    set worst 0.0
    foreach f $freqs g $gains r $reference {
        if {$f >= $flo && $f <= $fhi} {
            set worst [expr {max($worst, abs($g - $r))}]
        }
    }
    return $worst
}
