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

# series impedances and node admittances of one rtrim (a, m1, m2, b). The kit lumps each
# res_xhigh_po's body capacitance at its two ends, so every segment is a pi of its own.
# Each segment's switch, closed or open, sits across it with its own series admittance and
# a load at each end. The switch's capacitances are not reciprocal, so its two ends load
# their nodes differently (on_g and on_c at its first terminal, on_b_g and on_b_c at its
# second, likewise off_); a model without the second end's figures takes the first's.
# Series parts are {re im} impedances at omega = 1 rad/s plus an admittance part that
# scales with omega, so that cascade can take any frequency.
proc ladder::segments {r rsw model} {
    variable shares
    variable sheet
    variable heads
    variable extra
    set kit [dict get $model resistor]
    if {$kit eq "ideal"} {
        return [list [list [list $r 0.0 0.0] {0.0 0.0 0.0} {0.0 0.0 0.0}] {{0.0 0.0} {0.0 0.0} {0.0 0.0} {0.0 0.0}}]
    }
    foreach state {on off} {
        foreach part {g c} {
            if {![dict exists $kit ${state}_b_$part]} {
                dict set kit ${state}_b_$part [dict get $kit ${state}_$part]
            }
        }
    }
    dict with kit {}
    set code [dict get $model code]
    set values [list [expr {[lindex $shares 0] * $r - $rsw}] \
        [expr {[lindex $shares 1] * $r}] [expr {[lindex $shares 2] * $r}]]
    set series {}
    set ends {}
    foreach x $values closed [list "" [expr {!($code & 1)}] [expr {!($code & 2)}]] {
        set length [expr {($x - $heads) / $sheet + $extra}]
        if {$length <= 0} {
            error "ladder: rtrim r=$r rsw=$rsw has a segment of length $length um"
        }
        set body [expr {$rho * $length + $gamma}]
        set cap [expr {$alpha * $length + $beta}]
        if {$closed eq ""} {
            lappend series [list $body 0.0 0.0]
            lappend ends [list [list 0.0 $cap] [list 0.0 $cap]]
        } elseif {$closed} {
            lappend series [list $body [expr {1.0 / $switch}] 0.0]
            lappend ends [list [list $on_g [expr {$cap + $on_c}]] [list $on_b_g [expr {$cap + $on_b_c}]]]
        } else {
            lappend series [list $body $off_series_g $off_series_c]
            lappend ends [list [list $off_g [expr {$cap + $off_c}]] [list $off_b_g [expr {$cap + $off_b_c}]]]
        }
    }
    set nodes [list [lindex $ends 0 0]]
    foreach before [lrange $ends 0 end-1] after [lrange $ends 1 end] {
        lassign [lindex $before 1] g1 c1
        lassign [lindex $after 0] g2 c2
        lappend nodes [list [expr {$g1 + $g2}] [expr {$c1 + $c2}]]
    }
    lappend nodes [lindex $ends end 1]
    list $series $nodes
}

# abcd of a segments list at omega, as {ar ai br bi cr ci dr di}: shunt, series, shunt ...
# Each series part {r g c} is r in parallel with g + j omega c, each shunt g + j omega c.
proc ladder::cascade {parts omega} {
    lassign $parts series nodes
    set ar 1.0; set ai 0.0; set br 0.0; set bi 0.0
    set cr 0.0; set ci 0.0; set dr 1.0; set di 0.0
    foreach node $nodes part [concat $series [list {}]] {
        lassign $node g c
        set yi [expr {$omega * $c}]
        set ar2 [expr {$ar + $br * $g - $bi * $yi}]
        set ai [expr {$ai + $br * $yi + $bi * $g}]
        set cr2 [expr {$cr + $dr * $g - $di * $yi}]
        set ci [expr {$ci + $dr * $yi + $di * $g}]
        set ar $ar2
        set cr $cr2
        if {$part eq ""} break
        lassign $part r pg pc
        if {$pg == 0.0 && $pc == 0.0} {
            set zr $r
            set zi 0.0
        } else {
            set yr [expr {1.0 / $r + $pg}]
            set yy [expr {$omega * $pc}]
            set m [expr {$yr * $yr + $yy * $yy}]
            set zr [expr {$yr / $m}]
            set zi [expr {-$yy / $m}]
        }
        set br2 [expr {$ar * $zr - $ai * $zi + $br}]
        set bi [expr {$ar * $zi + $ai * $zr + $bi}]
        set dr2 [expr {$cr * $zr - $ci * $zi + $dr}]
        set di [expr {$cr * $zi + $ci * $zr + $di}]
        set br $br2
        set dr $dr2
    }
    list $ar $ai $br $bi $cr $ci $dr $di
}

# abcd of one rtrim (a to b) at omega, as four {re im} pairs
proc ladder::rtrim {r rsw omega model} {
    lassign [cascade [segments $r $rsw $model] $omega] ar ai br bi cr ci dr di
    list [list $ar $ai] [list $br $bi] [list $cr $ci] [list $dr $di]
}

# flat abcd product m n
proc ladder::product {m n} {
    lassign $m ar ai br bi cr ci dr di
    lassign $n er ei fr fi gr gi hr hi
    list [expr {$ar * $er - $ai * $ei + $br * $gr - $bi * $gi}] \
        [expr {$ar * $ei + $ai * $er + $br * $gi + $bi * $gr}] \
        [expr {$ar * $fr - $ai * $fi + $br * $hr - $bi * $hi}] \
        [expr {$ar * $fi + $ai * $fr + $br * $hi + $bi * $hr}] \
        [expr {$cr * $er - $ci * $ei + $dr * $gr - $di * $gi}] \
        [expr {$cr * $ei + $ci * $er + $dr * $gi + $di * $gr}] \
        [expr {$cr * $fr - $ci * $fi + $dr * $hr - $di * $hi}] \
        [expr {$cr * $fi + $ci * $fr + $dr * $hi + $di * $hr}]
}

# flat abcd m followed by a shunt admittance yr + j yi
proc ladder::flat_shunt {m yr yi} {
    lassign $m ar ai br bi cr ci dr di
    list [expr {$ar + $br * $yr - $bi * $yi}] [expr {$ai + $br * $yi + $bi * $yr}] $br $bi \
        [expr {$cr + $dr * $yr - $di * $yi}] [expr {$ci + $dr * $yi + $di * $yr}] $dr $di
}

# admittance into flat abcd m with port 2 ended in zr + j zi: (c z + d) / (a z + b)
proc ladder::loaded {m zr zi} {
    lassign $m ar ai br bi cr ci dr di
    set nr [expr {$cr * $zr - $ci * $zi + $dr}]
    set ni [expr {$cr * $zi + $ci * $zr + $di}]
    set mr [expr {$ar * $zr - $ai * $zi + $br}]
    set mi [expr {$ar * $zi + $ai * $zr + $bi}]
    set m2 [expr {$mr * $mr + $mi * $mi}]
    list [expr {($nr * $mr + $ni * $mi) / $m2}] [expr {($ni * $mr - $nr * $mi) / $m2}]
}

# flat abcd m in parallel with a capacitor of susceptance s from port to port, through
# y parameters: y11 = d/b + js, y22 = a/b + js, y21 = -(1/b + js), and back
proc ladder::bridge {m s} {
    lassign $m ar ai br bi cr ci dr di
    set b2 [expr {$br * $br + $bi * $bi}]
    set ur [expr {$br / $b2}]
    set ui [expr {-$bi / $b2 + $s}]
    set u2 [expr {$ur * $ur + $ui * $ui}]
    set wr [expr {$ur / $u2}]
    set wi [expr {-$ui / $u2}]
    set y11r [expr {($dr * $br + $di * $bi) / $b2}]
    set y11i [expr {($di * $br - $dr * $bi) / $b2 + $s}]
    set y22r [expr {($ar * $br + $ai * $bi) / $b2}]
    set y22i [expr {($ai * $br - $ar * $bi) / $b2 + $s}]
    set detr [expr {$y11r * $y22r - $y11i * $y22i - ($ur * $ur - $ui * $ui)}]
    set deti [expr {$y11r * $y22i + $y11i * $y22r - 2.0 * $ur * $ui}]
    list [expr {$y22r * $wr - $y22i * $wi}] [expr {$y22r * $wi + $y22i * $wr}] $wr $wi \
        [expr {$detr * $wr - $deti * $wi}] [expr {$detr * $wi + $deti * $wr}] \
        [expr {$y11r * $wr - $y11i * $wi}] [expr {$y11r * $wi + $y11i * $wr}]
}

# gain in dB of out against the source's emf at each of the model's frequencies
proc ladder::response {values model} {
    variable names
    variable resistors
    foreach name $names {
        if {![dict exists $values $name]} {
            error "ladder: no value for $name"
        }
        set $name [dict get $values $name]
        if {![string is double -strict [set $name]] || [set $name] <= 0} {
            error "ladder: $name = [set $name] is not a positive number"
        }
    }
    foreach name $resistors {
        set parts($name) [segments [set $name] [dict get $model rsw $name] $model]
    }
    set wire [dict get $model wire]
    foreach node {in na n1 n3 n5 n7} {
        set c($node) [dict get $wire $node]
    }
    set c(n7) [expr {$c(n7) + $cout * [dict get $model cap_scale]}]
    set bridge [expr {$cin * [dict get $model cap_scale]}]
    set source [dict get $model source_r]
    foreach k {2 4 6 8} {
        set arm_re($k) [dict get $model arms $k re]
        set arm_im($k) [dict get $model arms $k im]
    }
    set buffer [dict exists $model buffer]
    if {$buffer} {
        foreach key {y_re y_im h_re h_im} {
            set $key [dict get $model buffer $key]
        }
    }
    set reference [dict exists $model vmid]
    if {$reference} {
        set vmid_re [dict get $model vmid re]
        set vmid_im [dict get $model vmid im]
    }
    set pi [expr {acos(-1.0)}]

    set gains {}
    set i 0
    foreach f [dict get $model freqs] {
        set omega [expr {2.0 * $pi * $f}]
        foreach name $resistors {
            set m($name) [cascade $parts($name) $omega]
        }

        # node admittances, each shunt arm through its rtrim
        foreach node {in na n1 n3 n5 n7} {
            set yr($node) 0.0
            set yi($node) [expr {$omega * $c($node)}]
        }
        foreach k {2 4 6} node {n1 n3 n5} {
            lassign [loaded $m(rl$k) [lindex $arm_re($k) $i] [lindex $arm_im($k) $i]] gr gi
            set yr($node) [expr {$yr($node) + $gr}]
            set yi($node) [expr {$yi($node) + $gi}]
        }
        set zr [lindex $arm_re(8) $i]
        set zi [lindex $arm_im(8) $i]
        set z2 [expr {$zr * $zr + $zi * $zi}]
        lassign $m(rb) ar ai br bi cr ci dr di
        set b2 [expr {$br * $br + $bi * $bi}]
        set yr(n7) [expr {$yr(n7) + $zr / $z2 + ($dr * $br + $di * $bi) / $b2}]
        set yi(n7) [expr {$yi(n7) - $zi / $z2 + ($di * $br - $dr * $bi) / $b2}]
        set hr 1.0
        set hi 0.0
        if {$buffer} {
            set yr(n7) [expr {$yr(n7) + [lindex $y_re $i]}]
            set yi(n7) [expr {$yi(n7) + [lindex $y_im $i]}]
            set hr [lindex $h_re $i]
            set hi [lindex $h_im $i]
        }

        # ra with the source termination across it

        set chain [list 1.0 0.0 $source 0.0 0.0 0.0 1.0 0.0]
        set chain [flat_shunt $chain $yr(in) $yi(in)]
        set chain [product $chain [bridge $m(ra) [expr {$omega * $bridge}]]]
        set chain [flat_shunt $chain $yr(na) $yi(na)]
        foreach series {rl1 rl3 rl5 rl7} node {n1 n3 n5 n7} {
            set chain [product $chain $m($series)]
            set chain [flat_shunt $chain $yr($node) $yi($node)]
        }
        # the ladder's nodes move against vmid, the source's own reference
        lassign $chain ar ai
        set a2 [expr {$ar * $ar + $ai * $ai}]
        set vr [expr {$ar / $a2}]
        set vi [expr {-$ai / $a2}]
        if {$reference} {
            set vr [expr {$vr + [lindex $vmid_re $i]}]
            set vi [expr {$vi + [lindex $vmid_im $i]}]
        }
        lappend gains [expr {20.0 * log10(hypot($hr, $hi) * hypot($vr, $vi))}]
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
