# loop gains in closed form, shared by tests/cases/make_loop_cases.tcl, which samples
# them, and tests/measure.test, which finds their exact crossings; complex numbers
# are {re im} and every loop is a proc of frequency in Hz

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cpar {a b} { cdiv [cmul $a $b] [cadd $a $b] }
proc omega {f} { expr {2.0 * acos(-1) * $f} }
proc pole {f fp} { cdiv {1.0 0.0} [list 1.0 [expr {$f / $fp}]] }
proc zero {f fz} { list 1.0 [expr {$f / $fz}] }
proc jf {f f0} { list 0.0 [expr {$f / $f0}] }
proc capacitor {f c} { cdiv {1.0 0.0} [list 0.0 [expr {[omega $f] * $c}]] }
proc resistor {r} { list $r 0.0 }
proc fdnr {f d} { list [expr {-1.0 / ([omega $f] ** 2 * $d)}] 0.0 }

# the element-value ladder with ideal fdnrs, opened at d2: s^2 D2 times the node's
# impedance, with 6 pF behind 10 kohm at the node, three 150 khz poles for the two
# taas and two at 50 mhz
proc ideal_ladder_loop {f} {
    set out [cpar [cpar [fdnr $f 2.307e-15] [resistor 38.06e6]] [capacitor $f 36e-12]]
    set n5 [cpar [cadd [resistor 204.4e3] [fdnr $f 3.212e-15]] [cadd [resistor 2.082e6] $out]]
    set n3 [cpar [cadd [resistor 307.7e3] [fdnr $f 2.871e-15]] [cadd [resistor 2.292e6] $n5]]
    set na [cadd [resistor 1e3] [cpar [resistor 29.47e6] [capacitor $f 36e-12]]]
    set n1 [cpar [cadd [resistor 1.677e6] $na] [cadd [resistor 2.535e6] $n3]]
    set node [cpar [cadd [resistor 107.0e3] $n1] [cadd [resistor 10e3] [capacitor $f 6e-12]]]
    set loop [cmul [list [expr {-([omega $f] ** 2) * 2.735e-15}] 0.0] $node]
    foreach fp {150e3 150e3 150e3 50e6 50e6} {
        set loop [cmul $loop [pole $f $fp]]
    }
    return $loop
}

# conditionally stable: three integrators and a double zero lift the phase through
# -180 degrees above unity, a double pole takes it back below unity
proc conditional {f k fz fp} {
    set loop [cdiv [list $k 0.0] [cmul [jf $f 1e3] [cmul [jf $f 1e3] [jf $f 1e3]]]]
    cmul $loop [cmul [cmul [zero $f $fz] [zero $f $fz]] [cmul [pole $f $fp] [pole $f $fp]]]
}
proc conditional_excess {f} { conditional $f 4.0 1e3 1e6 }
proc conditional_below {f} { conditional $f 100.0 1e3 1e5 }

# two unity crossings, the rising one near 180 degrees and then the falling one
proc crossings_first {f} {
    set rise [cmul [jf $f 1e4] [jf $f 1e4]]
    cmul [list 20.0 0.0] [cmul $rise [cmul [cmul [pole $f 1e4] [pole $f 1e4]] [pole $f 1e6]]]
}
proc crossings_second {f} {
    cmul [list 20.0 0.0] [cmul [jf $f 1e4] [cmul [pole $f 1e4] [cmul [pole $f 1e6] [pole $f 1e6]]]]
}

proc loop_db {loop f} { lassign [$loop $f] re im; expr {20.0 * log10(hypot($re, $im))} }
proc loop_phase {loop f} { lassign [$loop $f] re im; expr {atan2($im, $re) * 180.0 / acos(-1)} }

# frequency in (low, high) where the gain crosses 0 dB, by bisection on log f
proc unity_between {loop low high} {
    set sign [expr {[loop_db $loop $low] > 0.0}]
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {([loop_db $loop $f] > 0.0) == $sign} { set low $f } else { set high $f }
    }
    return $f
}

# frequency in (low, high) where the phase passes 180 degrees, read as a wrapped angle
proc inverting_between {loop low high} {
    set sign [expr {sin([loop_phase $loop $low] * acos(-1) / 180.0) > 0.0}]
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        if {(sin([loop_phase $loop $f] * acos(-1) / 180.0) > 0.0) == $sign} { set low $f } else { set high $f }
    }
    return $f
}
proc margin_at {loop f} { expr {180.0 - abs([loop_phase $loop $f])} }
