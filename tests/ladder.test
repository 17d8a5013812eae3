package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require ladder

proc case {name} { file join $::root tests cases $name }
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# element values of benches/ladder_ideal.inc
set ideal_values {ra 29.47e6 rl1 1.677e6 rl2 107.0e3 rl3 2.535e6 rl4 307.7e3 rl5 2.292e6
    rl6 204.4e3 rl7 2.082e6 rb 38.06e6 cin 36e-12 cout 36e-12}
set ideal_d {2.735e-15 2.871e-15 3.212e-15 2.307e-15}

# ngspice's response of the same ladder, from tests/cases/ladder_ideal.sp
set rows [measure::read_table [case ladder_ideal.dat] 2]
set freqs [measure::column $rows 0]
set spice [measure::column $rows 1]
set ideal [ladder::response $ideal_values [ladder::ideal_model $freqs $ideal_d]]

test ladder-ideal-spice {the element-value ladder follows ngspice, 10 Hz to 1.2 MHz} -body {
    expr {[ladder::deviation $freqs $ideal $spice 0 1e7] < 1e-4}
} -result 1

test ladder-ideal-f3db {f-3dB of the element-value ladder} -body {
    near [dict get [ladder::figures $freqs $ideal] f3db_hz] 3103.0 5.0
} -result 1

# the bench's ripple band, 20 Hz to 0.9 f-3dB, holds the bleed resistors' bump near
# 300 Hz; the equiripple part alone, 1.1 kHz to just short of the 3.0 kHz ripple edge
# (where the sweep's steps are too coarse), is the 0.18 dB
test ladder-ideal-ripple {ripple of the element-value ladder} -body {
    set equiripple [expr {[measure::band_extreme $freqs $ideal 1100.0 2950.0 max] - [measure::band_extreme $freqs $ideal 1100.0 2950.0 min]}]
    list [near $equiripple 0.18 0.01] [near [dict get [ladder::figures $freqs $ideal] ripple_db] 0.416 0.01]
} -result {1 1}

test ladder-ideal-stop {stopband of the element-value ladder} -body {
    near [dict get [ladder::figures $freqs $ideal] stop_db] 100.2 0.3
} -result 1

test ladder-dc {at 1 Hz the arms are open and the ladder is a divider} -body {
    set low [ladder::response $ideal_values [ladder::ideal_model {1.0} $ideal_d]]
    set series [expr {1e3 + 29.47e6 + 1.677e6 + 2.535e6 + 2.292e6 + 2.082e6}]
    near [lindex $low 0] [expr {20.0 * log10(38.06e6 / ($series + 38.06e6))}] 1e-3
} -result 1

test ladder-halved-d {halving every D moves f-3dB up by the square root of 2} -body {
    set half [lmap d $ideal_d {expr {$d / 2.0}}]
    set values [dict replace $ideal_values cin 18e-12 cout 18e-12]
    set gains [ladder::response $values [ladder::ideal_model $freqs $half]]
    near [dict get [ladder::figures $freqs $gains] f3db_hz] [expr {sqrt(2.0) * [dict get [ladder::figures $freqs $ideal] f3db_hz]}] 10.0
} -result 1

test ladder-vmid {the output adds vmid's own movement to the ladder's} -body {
    set model [ladder::ideal_model {1.0} $ideal_d]
    dict set model vmid {re {-0.25} im {0.0}}
    set low [ladder::response $ideal_values $model]
    set series [expr {1e3 + 29.47e6 + 1.677e6 + 2.535e6 + 2.292e6 + 2.082e6}]
    near [lindex $low 0] [expr {20.0 * log10(38.06e6 / ($series + 38.06e6) - 0.25)}] 1e-3
} -result 1

# rtrim with kit devices that draw exactly their value and no capacitance
set plain_kit {rho 3154.0 gamma [expr {184.0 - 0.0592 * 3154.0}] alpha 0.0 beta 0.0 switch 950.0
    on_g 0.0 on_c 0.0 off_g 0.0 off_c 0.0 off_series_g 0.0 off_series_c 0.0}
proc plain_model {code} {
    dict create code $code resistor [subst $::plain_kit]
}
proc dc_resistance {code r rsw} {
    lassign [lindex [ladder::rtrim $r $rsw 0.0 [plain_model $code]] 1] re
    return $re
}

test ladder-rtrim-code3 {code 3 opens both switches: 1.24 r less rsw} -body {
    near [dc_resistance 3 1e6 950.0] [expr {1.24e6 - 950.0}] 1e-3
} -result 1

test ladder-rtrim-code1 {code 1 shorts the 0.24 r segment through the switch} -body {
    set hi [expr {0.24e6 * 950.0 / (0.24e6 + 950.0)}]
    near [dc_resistance 1 1e6 950.0] [expr {1e6 - 950.0 + $hi}] 1e-3
} -result 1

test ladder-rtrim-code0 {code 0 against code 2, unequal in both orders} -body {
    list [expr {[dc_resistance 0 1e6 950.0] < [dc_resistance 2 1e6 950.0]}] \
        [expr {[dc_resistance 2 1e6 950.0] > [dc_resistance 1 1e6 950.0]}]
} -result {1 1}

# at low frequency y11 + y21 is each node's capacitance weighted by its share of the
# resistance between it and the b end
test ladder-rtrim-caps {body capacitance seen at the a end} -body {
    set model [dict create code 3 resistor [dict create rho 3154.0 gamma 0.0 alpha 1e-16 beta 0.0 switch 950.0 \
        on_g 0.0 on_c 0.0 off_g 0.0 off_c 0.0 off_series_g 0.0 off_series_c 0.0]]
    set omega 10.0
    lassign [ladder::rtrim 1e6 0.0 $omega $model] a b c d
    set y11 [ladder::cdiv $d $b]
    set y21 [ladder::cdiv {-1.0 0.0} $b]
    lassign [lmap x {0.88e6 0.12e6 0.24e6} {expr {($x - 184.0) / 3154.0 + 0.0592}}] l0 l1 l2
    set total [expr {$l0 + $l1 + $l2}]
    set expected [expr {1e-16 * ($l0 + ($l0 + $l1) * ($l1 + $l2) / $total + ($l1 + $l2) * $l2 / $total)}]
    near [expr {[lindex [ladder::cadd $y11 $y21] 1] / $omega}] $expected 1e-19
} -result 1

test ladder-rtrim-open {an open switch's series admittance sits across its segment} -body {
    set kit [subst $::plain_kit]
    dict set kit off_series_g [expr {1.0 / 1e6}]
    set model [dict create code 1 resistor $kit]
    lassign [lindex [ladder::rtrim 1e6 950.0 0.0 $model] 1] re
    set lo [expr {0.12e6 * 1e6 / (0.12e6 + 1e6)}]
    set hi [expr {0.24e6 * 950.0 / (0.24e6 + 950.0)}]
    near $re [expr {1e6 - 950.0 - 0.12e6 + $lo + $hi}] 1e-3
} -result 1

# a closed switch's two ends load their nodes unequally; at code 1 only the 0.24 r segment's
# switch is closed, its first end on m2 and its second on b
test ladder-rtrim-switch-ends {each end of a closed switch carries its own load} -body {
    set kit [subst $::plain_kit]
    dict set kit on_c 20e-15
    dict set kit on_b_c 5e-15
    set nodes [lindex [ladder::segments 1e6 950.0 [dict create code 1 resistor $kit]] 1]
    set swapped [dict replace $kit on_c 5e-15 on_b_c 20e-15]
    set back [lindex [ladder::segments 1e6 950.0 [dict create code 1 resistor $swapped]] 1]
    list [lmap node $nodes {format %.0e [lindex $node 1]}] [lmap node $back {format %.0e [lindex $node 1]}]
} -result {{0e+00 0e+00 2e-14 5e-15} {0e+00 0e+00 5e-15 2e-14}}

test ladder-rtrim-switch-symmetric {a kit without the second end's figures takes the first's} -body {
    set kit [subst $::plain_kit]
    dict set kit on_c 20e-15
    set nodes [lindex [ladder::segments 1e6 950.0 [dict create code 1 resistor $kit]] 1]
    lmap node $nodes {format %.0e [lindex $node 1]}
} -result {0e+00 0e+00 2e-14 2e-14}

test ladder-short-segment {an r too small for its heads fails} -body {
    ladder::rtrim 1000.0 950.0 1.0 [plain_model 1]
} -returnCodes error -match glob -result {*segment of length*}

test ladder-missing-value {a missing element value fails} -body {
    ladder::response [dict remove $ideal_values rb] [ladder::ideal_model {1.0} $ideal_d]
} -returnCodes error -match glob -result {*no value for rb}

test ladder-negative-value {a negative element value fails} -body {
    ladder::response [dict replace $ideal_values cin -36e-12] [ladder::ideal_model {1.0} $ideal_d]
} -returnCodes error -match glob -result {*cin = -36e-12 is not a positive number}

# the arms deck's measurement file
test ladder-read {two complex vectors, in order} -body {
    set data [ladder::read_measurement [case arms_known.dat] {first second}]
    list [dict get $data freqs] [dict get $data vectors first re] [dict get $data vectors first im] \
        [dict get $data vectors second re] [dict get $data vectors second im]
} -result {{10.0 20.0} {1.0 5.0} {-2.0 6.0} {3.0 7.0} {4.0 8.0}}

test ladder-read-missing {a missing measurement fails} -body {
    ladder::read_measurement [case no_such.dat] {first second}
} -returnCodes error -match glob -result {measure: no data file*}

test ladder-read-nan {nan fails} -body {
    ladder::read_measurement [case arms_nan.dat] {first second}
} -returnCodes error -match glob -result {*not a number: nan}

test ladder-read-ragged {a short row fails} -body {
    ladder::read_measurement [case arms_ragged.dat] {first second}
} -returnCodes error -match glob -result {*6 columns, expected 8}

test ladder-read-sweeps {a column on another sweep fails} -body {
    ladder::read_measurement [case arms_sweeps.dat] {first second}
} -returnCodes error -match glob -result {*column 3 is not the same sweep}

test ladder-read-count {a file with other vectors than named fails} -body {
    ladder::read_measurement [case arms_known.dat] {first second third}
} -returnCodes error -match glob -result {*expected at least 12}

test ladder-quotient {impedance from voltage and current} -body {
    set z [ladder::quotient {re {2.0} im {4.0}} {re {0.0} im {2.0}}]
    list [dict get $z re] [dict get $z im]
} -result {2.0 -1.0}

cleanupTests
