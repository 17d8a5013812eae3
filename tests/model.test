package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require model

proc case {name} { file join $::root tests cases $name }
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
set pi [expr {acos(-1.0)}]

# a lag of tau as ym / (2 s cs), with extra phase in radians
proc lag {f tau {extra 0.0}} {
    set phase [expr {-atan(2.0 * $::pi * $f * $tau) + $extra}]
    set magnitude [expr {1.0 / hypot(1.0, 2.0 * $::pi * $f * $tau)}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

# an eighth-order butterworth response at fc, shifted by offset dB, 400 points a decade
proc butterworth {fc offset} {
    set freqs {}
    set gains {}
    for {set i 0} {$i <= 1000} {incr i} {
        set f [expr {100.0 * pow(10.0, $i / 400.0)}]
        lappend freqs $f
        lappend gains [expr {$offset - 10.0 * log10(1.0 + pow($f / $fc, 16))}]
    }
    list $freqs $gains
}

test admittance-known {conductance and capacitance at 1 kHz} -body {
    set y [model::admittance 1000 2e-9 [expr {2.0 * $pi * 1000 * 5e-15}]]
    list [near [dict get $y g] 2e-9 1e-21] [near [dict get $y c] 5e-15 1e-24]
} -result {1 1}

test admittance-sign {an inductive admittance reads a negative capacitance} -body {
    expr {[dict get [model::admittance 1000 0 -1e-11] c] < 0}
} -result 1

test admittance-garbled {a field that is no number fails} -body {
    model::admittance 1000 abc 0
} -returnCodes error -match glob -result {*not a number}

test ratio-pole {ym / (2 s cs) at the lag's pole is 0.5 - 0.5j} -body {
    lassign [model::ym_ratio [expr {1.0 / (2.0 * $pi * 1e-6)}] 1e-6 1e15] re im
    list [near $re 0.5 1e-9] [near $im -0.5 1e-9]
} -result {1 1}

test ratio-negative {a negative omega_c lags as a pole at -omega_c when there is no other lag} -body {
    lassign [model::ym_ratio 1e4 0 -1e6] re im
    set x [expr {2.0 * $pi * 1e4 / 1e6}]
    list [near $re [expr {1.0 / (1.0 + $x * $x)}] 1e-12] [near $im [expr {-$x / (1.0 + $x * $x)}] 1e-12]
} -result {1 1}

test ratio-positive {a positive omega_c is a zero that leads} -body {
    lassign [model::ym_ratio 1e4 0 1e6] re im
    list [near $re 1.0 1e-12] [near $im [expr {2.0 * $pi * 1e4 / 1e6}] 1e-12]
} -result {1 1}

test ratio-negative-folded {a negative omega_c adds 1/|omega_c| to the lag's time constant} -body {
    lassign [model::ym_ratio 1e4 1e-6 -1e6] re im
    set x [expr {2.0 * $pi * 1e4 * 2e-6}]
    list [near $re [expr {1.0 / (1.0 + $x * $x)}] 1e-12] [near $im [expr {-$x / (1.0 + $x * $x)}] 1e-12]
} -result {1 1}

test fit-pure-lag {a pure lag gives its tau and no zero} -body {
    set fit [model::fit_ym 1000 {*}[lag 1000 1.5e-6] 3000 {*}[lag 3000 1.5e-6]]
    list [near [dict get $fit tau] 1.5e-6 1e-15] [expr {abs([dict get $fit omega_c]) > 1e10}]
} -result {1 1}

test fit-extra-lag {10 mrad more lag at 3 kHz is a zero in the right half-plane} -body {
    set fit [model::fit_ym 1000 {*}[lag 1000 1.5e-6] 3000 {*}[lag 3000 1.5e-6 -0.01]]
    set expected [expr {2.0 * $pi * 3000 / tan(-0.01)}]
    list [near [dict get $fit tau] 1.5e-6 1e-15] [near [dict get $fit omega_c] $expected [expr {1e-6 * abs($expected)}]] \
        [expr {round([dict get $fit omega_c] / 1e3)}]
} -result {1 1 -1885}

test fit-extra-lead {10 mrad of lead at 3 kHz is a zero in the left half-plane} -body {
    set fit [model::fit_ym 1000 {*}[lag 1000 1.5e-6] 3000 {*}[lag 3000 1.5e-6 0.01]]
    expr {round([dict get $fit omega_c] / 1e3)}
} -result 1885

test fit-roundtrip {the fitted model with a zero meets the data at the upper frequency} -body {
    set low [lag 1000 2e-6]
    set high [lag 3000 2e-6 0.004]
    set fit [model::fit_ym 1000 {*}$low 3000 {*}$high]
    lassign [model::ym_ratio 3000 [dict get $fit tau] [dict get $fit omega_c]] re im
    near [expr {atan2($im, $re)}] [expr {atan2([lindex $high 1], [lindex $high 0])}] 1e-12
} -result 1

test fit-roundtrip-folded {the folded excess lag meets the upper frequency's phase to first order} -body {
    set low [lag 1000 2e-6]
    set high [lag 3000 2e-6 -0.004]
    set fit [model::fit_ym 1000 {*}$low 3000 {*}$high]
    lassign [model::ym_ratio 3000 [dict get $fit tau] [dict get $fit omega_c]] re im
    set error [expr {atan2($im, $re) - atan2([lindex $high 1], [lindex $high 0])}]
    list [expr {abs($error) < 5e-5}] [expr {[dict get $fit omega_c] < 0}]
} -result {1 1}

test fit-lead {ym that leads at the low frequency has no lag to fit} -body {
    model::fit_ym 1000 1.0 0.01 3000 1.0 -0.01
} -returnCodes error -match glob -result {*no lag to fit}

test fit-negative {a negative real part fails} -body {
    model::fit_ym 1000 -1.0 -0.01 3000 1.0 -0.03
} -returnCodes error -match glob -result {*negative real part*}

test fit-order {fit frequencies that do not rise fail} -body {
    model::fit_ym 3000 1.0 -0.01 1000 1.0 -0.03
} -returnCodes error -match glob -result {*must rise*}

test fit-garbled {a garbled value fails} -body {
    model::fit_ym 1000 1.0 nan 3000 1.0 -0.03
} -returnCodes error -match glob -result {*not a number}

test f3db-known {f-3dB of an eighth-order butterworth below its passband gain} -body {
    lassign [butterworth 3000.0 -8.0] freqs gains
    set level [expr {3.0 + 10.0 * log10(1.0 + pow(1000.0 / 3000.0, 16))}]
    set expected [expr {3000.0 * pow(pow(10.0, $level / 10.0) - 1.0, 1.0 / 16)}]
    near [model::f3db $freqs $gains] $expected 0.5
} -result 1

test f3db-double {twice the corner frequency reads twice the f-3dB} -body {
    lassign [butterworth 3000.0 0.0] freqs gains
    lassign [butterworth 6000.0 0.0] freqs double
    expr {round([model::f3db $freqs $double] / [model::f3db $freqs $gains] * 100)}
} -result 200

test f3db-flat {a response that never falls 3 dB fails} -body {
    model::f3db {100 1000 1e4} {0 0 -1}
} -returnCodes error -match glob -result {*never falls*}

test f3db-order {frequencies that do not rise fail} -body {
    model::f3db {100 1000 900 1e4} {0 0 -1 -10}
} -returnCodes error -match glob -result {*do not rise*}

test f3db-short {a sweep that misses 1 kHz fails} -body {
    model::f3db {2000 3000 4000} {0 -5 -10}
} -returnCodes error -match glob -result {*outside the sweep}

test f3db-missing {a missing file fails} -body {
    model::f3db_file [case no_such.dat]
} -returnCodes error -match glob -result {measure: no data file*}

test f3db-garbled {a garbled file fails} -body {
    model::f3db_file [case ac_garbled.dat]
} -returnCodes error -match glob -result {*not a number: abc}

test error-above {a model 3 % high reads +3 %} -body {
    near [model::error_pct 3090.0 3000.0] 3.0 1e-9
} -result 1

test error-below {the same pair swapped reads below zero} -body {
    near [model::error_pct 3000.0 3090.0] [expr {100.0 * (3000.0 / 3090.0 - 1.0)}] 1e-9
} -result 1

test error-zero {a zero reference fails} -body {
    model::error_pct 3000.0 0.0
} -returnCodes error -match glob -result {*error of*}

set netlist ".subckt a x y\nr1 x y 1k\n.ends a\n.subckt b x\nc1 x 0 1p\n.ends b\n.subckt c x\nr2 x 0 1k\n.ends c"

test drop-one {one subcircuit goes, the others stay} -body {
    regexp -all -inline {\.subckt \w} [model::drop_subckts $netlist b]
} -result {{.subckt a} {.subckt c}}

test drop-missing {a name that is not there fails} -body {
    model::drop_subckts $netlist {b d}
} -returnCodes error -match glob -result {*no subcircuit d*}

test drop-open {a subcircuit without .ends fails} -body {
    model::drop_subckts ".subckt b x\nc1 x 0 1p\n.subckt c x\n.ends c" b
} -returnCodes error -match glob -result {*starts inside b}

test terminals-kinds {nets of a resistor, a transistor and an instance} -body {
    list [model::terminals {c0 a b 1f}] \
        [model::terminals {x0 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1}] \
        [model::terminals {xtaa1 sense vmid vd ib1 avdd avss a11 a12 taa}]
} -result {{a b} {d g s b} {sense vmid vd ib1 avdd avss a11 a12}}

proc flat_case {} {
    set fh [open [case model_flat.spice] r]
    set text [read $fh]
    close $fh
    model::subckt_lines $text fdnrx
}

test flat-replace {the taa's devices and their parasitics go, the rest stays} -body {
    set result [model::replace_flat [flat_case] {{xtaa1 sense vmid vd ib1 avdd avss a11 a12 taa}} {6 7} {vd vrf r1 r2 vi nz}]
    list [lmap line [dict get $result lines] {lindex $line 0}] [dict get $result transistors]
} -result {{.subckt xtaa1 X5 X6 X7 C1 C2 .ends} {xtaa1 2}}

test flat-absent {an instance with no nets in the extraction fails} -body {
    model::replace_flat [flat_case] {{xtaa2 vrf vi drive ib2 avdd avss a21 a22 taa}} {6 7} {vd vrf vi}
} -returnCodes error -match glob -result {*no net of xtaa2*}

test subckt-missing {a missing subcircuit fails} -body {
    model::subckt_lines ".subckt a x\n.ends a" b
} -returnCodes error -match glob -result {*no subcircuit b*}

test folded-lag {a right half-plane zero adds its lag to tau} -body {
    near [model::folded_tau 1.4e-6 -2e7] 1.45e-6 1e-15
} -result 1

test folded-lead {a left half-plane zero takes its lead off tau} -body {
    near [model::folded_tau 1.4e-6 2e7] 1.35e-6 1e-15
} -result 1

test folded-none {a lead larger than tau fails} -body {
    model::folded_tau 1e-6 5e5
} -returnCodes error -match glob -result {*leaves no lag*}

test folded-garbled {a word for omega_c fails} -body {
    model::folded_tau 1e-6 fast
} -returnCodes error -match glob -result {*not a number*}

set card ".model taa_model taa_va cs=24e-12 tau=1.4e-6 omega_c=-1.5e7 ci=5e-15\nntaa a b c d e taa_model"

test card-set {tau and omega_c are set, the other parameters stay} -body {
    lindex [split [model::set_card $card {tau 1.5e-6 omega_c 1e15}] \n] 0
} -result {.model taa_model taa_va cs=24e-12 tau=1.5e-6 omega_c=1000000000000000.0 ci=5e-15}

test card-missing-parameter {a parameter not on the card fails} -body {
    model::set_card $card {gm 1e-6}
} -returnCodes error -match glob -result {*no gm on the taa_model card*}

test card-none {a netlist without the card fails} -body {
    model::set_card "ntaa a b c d e taa_model" {tau 1e-6}
} -returnCodes error -match glob -result {*0 taa_model cards*}

set header "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27"

test header-sample {the mismatch switch goes on and the seed is the sample's} -body {
    model::mismatch_header $header 17
} -result "* tt\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=17\n.temp 27"

test header-no-switch {a header without the mismatch switch fails} -body {
    model::mismatch_header "* tt\n.option seed=1" 3
} -returnCodes error -match glob -result {*MC_MM_SWITCH=1*}

test header-bad-seed {a seed of 0 fails} -body {
    model::mismatch_header $header 0
} -returnCodes error -match glob -result {*no positive integer*}

test spread-known {mean, sigma, min and max of four values} -body {
    set spread [model::spread {3 1 4 2}]
    list [dict get $spread mean] [near [dict get $spread sigma] 1.2909944 1e-6] [dict get $spread min] [dict get $spread max]
} -result {2.5 1 1 4}

test spread-order {min and max do not depend on the order} -body {
    list [dict get [model::spread {5 -2}] min] [dict get [model::spread {-2 5}] min] \
        [dict get [model::spread {5 -2}] max] [dict get [model::spread {-2 5}] max]
} -result {-2 -2 5 5}

test spread-short {one value is no spread} -body {
    model::spread {3}
} -returnCodes error -match glob -result {*too few*}

test spread-garbled {a nan among the values fails} -body {
    model::spread {3 nan 4}
} -returnCodes error -match glob -result {*not a number*}

# a 1 kHz sine of amplitude a0 (1 + rate t), sampled every us for 4 ms
proc ramped {rate} {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {0.1 * (1.0 + $rate * $t) * sin(2.0 * $::pi * 1000.0 * $t)}]
    }
    list $times $values
}

test growth-steady {a settled sine has no growth} -body {
    lassign [ramped 0.0] times values
    near [model::growth $times $values 1000.0] 0.0 1e-9
} -result 1

test growth-rising {a sine rising by 100/s grows from 1.1 to 1.3 times its start} -body {
    lassign [ramped 100.0] times values
    near [model::growth $times $values 1000.0] [expr {1.3 / 1.1 - 1.0}] 2e-3
} -result 1

test growth-falling {a decaying sine reads a negative growth} -body {
    lassign [ramped -100.0] times values
    near [model::growth $times $values 1000.0] [expr {0.7 / 0.9 - 1.0}] 2e-3
} -result 1

test growth-short {three periods are too few} -body {
    lassign [ramped 0.0] times values
    model::growth [lrange $times 0 3000] [lrange $values 0 3000] 1000.0
} -returnCodes error -match glob -result {*less than four periods*}

# a 1 kHz sine with a second harmonic and a 1250 Hz tone, sampled every us for 4 ms
proc tones {second other} {
    set times {}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        set t [expr {$i * 1e-6}]
        lappend times $t
        lappend values [expr {1.5 + sin(2.0 * $::pi * 1000.0 * $t) + $second * sin(4.0 * $::pi * 1000.0 * $t) \
            + $other * sin(2.0 * $::pi * 1250.0 * $t)}]
    }
    list $times $values
}

test residual-clean {harmonics and the mean leave nothing} -body {
    lassign [tones 0.01 0.0] times values
    expr {[model::residual $times $values 1000.0] < 1e-6}
} -result 1

test residual-tone {a tone at 1250 Hz reads its own amplitude against the fundamental} -body {
    lassign [tones 0.01 0.002] times values
    near [model::residual $times $values 1000.0] 0.002 1e-5
} -result 1

test residual-garbled {a word among the values fails} -body {
    lassign [tones 0.0 0.0] times values
    model::residual $times [lreplace $values 7 7 out] 1000.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
