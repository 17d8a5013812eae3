package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require measure

proc case {name} { file join $::root tests cases $name }
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
proc ac_of {name} {
    set rows [measure::read_table [case $name] 4]
    measure::ac_figures [measure::column $rows 0] [measure::column $rows 1] [measure::column $rows 3]
}

test ac-f3db {f-3dB of the known response} -body {
    near [dict get [ac_of ac_known.dat] f3db_hz] [expr {2000.0 * pow(2.0, 0.3)}] 0.01
} -result 1

test ac-ripple {ripple over 20 Hz to 0.9 f-3dB, bump against band edge} -body {
    near [dict get [ac_of ac_known.dat] ripple_db] [expr {0.6 + 10.0 * (0.3 + log(0.9) / log(2.0))}] 1e-4
} -result 1

test ac-stop {stopband picks the rebound, not the band edge} -body {
    near [dict get [ac_of ac_known.dat] stop_db] 5.0 1e-6
} -result 1

test ac-deviation-above {reference above the response} -body {
    near [dict get [ac_of ac_known.dat] ideal_dev_db] 0.35 1e-6
} -result 1

test ac-deviation-below {reference below the response, same size} -body {
    near [dict get [ac_of ac_known_low.dat] ideal_dev_db] 0.35 1e-6
} -result 1

test ac-garbled {a field that is no number fails} -body {
    measure::read_table [case ac_garbled.dat] 4
} -returnCodes error -match glob -result {*not a number: abc}

test ac-ragged {a short row fails} -body {
    measure::read_table [case ac_ragged.dat] 4
} -returnCodes error -match glob -result {*3 columns, expected 4}

test ac-nan {nan fails} -body {
    measure::read_table [case ac_nan.dat] 4
} -returnCodes error -match glob -result {*not a number: nan}

test ac-missing {a missing file fails} -body {
    measure::read_table [case no_such.dat] 4
} -returnCodes error -match glob -result {measure: no data file*}

test ac-short-sweep {a sweep that stops short of 1 MHz fails} -body {
    measure::ac_figures {10 100 1000 1e4} {0 0 0 -10} {0 0 0 -10}
} -returnCodes error -match glob -result {*20 Hz to 1 MHz}

test ac-no-corner {a response that never falls 3 dB fails} -body {
    measure::ac_figures {10 1000 1e4 1.2e6} {0 0 -1 -2} {0 0 -1 -2}
} -returnCodes error -match glob -result {*never falls*}

# the thd record, windowed as the bench does
proc thd_window {name} {
    set rows [measure::read_table [case $name] 6]
    set window [lrange $rows 0 end-1]
    list [measure::column $window 0] [measure::column $window 1] [measure::column $window 3] [measure::column $window 5]
}

test thd-known {second and third harmonic give 1.118 %} -body {
    lassign [thd_window thd_known.dat] t out
    near [measure::thd $t $out 1000.0] [expr {100.0 * hypot(0.0005, 0.001) / 0.1}] 1e-3
} -result 1

test thd-gain {fundamental ratio gives -6.02 dB} -body {
    lassign [thd_window thd_known.dat] t out in
    near [expr {20.0 * log10([measure::harmonic $t $out 1000.0 1] / [measure::harmonic $t $in 1000.0 1])}] -6.0206 1e-3
} -result 1

test thd-offset {mean over whole periods gives the 3 mV offset} -body {
    lassign [thd_window thd_known.dat] t out in mid
    near [expr {1e3 * ([measure::mean $out] - [measure::mean $mid])}] 3.0 1e-3
} -result 1

test last-periods-known {the last two periods of a 1 kHz record sampled at 10 us} -body {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} { lappend rows [list [expr {$i * 1e-5}] $i] }
    set window [measure::last_periods $rows 1000.0 2]
    list [llength $window] [lindex $window 0 1] [lindex $window end 1]
} -result {200 300 499}

test last-periods-short {a run shorter than the periods asked for fails} -body {
    measure::last_periods {{0.0 1} {0.001 2} {0.002 3}} 1000.0 4
} -returnCodes error -match glob -result {*shorter than 4 periods*}

test thd-partial {a record with a partial period fails} -body {
    lassign [thd_window thd_known.dat] t out
    measure::thd [lrange $t 0 end-30] [lrange $out 0 end-30] 1000.0
} -returnCodes error -match glob -result {*not a whole number}

test thd-uneven {uneven samples fail} -body {
    lassign [thd_window thd_known.dat] t out
    lset t 10 [expr {[lindex $t 10] + 3e-6}]
    measure::thd $t $out 1000.0
} -returnCodes error -match glob -result {*not uniform*}

# a series-resonant null at 3040.3 Hz on a 1.2 Hz grid
proc null_sweep {f0} {
    set freqs {}
    set mags {}
    for {set i 0} {$i < 4000} {incr i} {
        set f [expr {1200.0 + 1.2 * $i}]
        lappend freqs $f
        lappend mags [expr {hypot(1e6 * (1.0 - pow($f0 / $f, 2)), 2e3)}]
    }
    list $freqs $mags
}

test null-known {null of a series resonance} -body {
    lassign [null_sweep 3040.3] freqs mags
    near [measure::null_frequency $freqs $mags] 3040.3 0.3
} -result 1

test null-edge {a null past the sweep fails} -body {
    lassign [null_sweep 7000.0] freqs mags
    measure::null_frequency $freqs $mags
} -returnCodes error -match glob -result {*edge of the sweep*}

test worst-orders {the largest magnitude wins in either order, sign kept} -body {
    list [measure::worst {-12.0 5.0}] [measure::worst {5.0 -12.0}] [measure::worst {3.0 -1.0 2.0}]
} -result {-12.0 -12.0 3.0}

test worst-empty {no values fail} -body {
    measure::worst {}
} -returnCodes error -result {measure: no values}

test prints-garbled {a printed value that is no number fails} -body {
    set path [makeFile "cs_pf = 2x.5\n" garbled.log]
    measure::printed [measure::read_prints $path] cs_pf
} -returnCodes error -match glob -result {*not a number}

test prints-missing {a figure that was not printed fails} -body {
    set path [makeFile "cs_pf = 24.0\n" short.log]
    measure::printed [measure::read_prints $path] rtest_ohm
} -returnCodes error -result {measure: rtest_ohm was not printed}

# loop gains of tests/cases/make_loop_cases.tcl: 60 dB with poles at 1 kHz
# and 1 MHz, and the same with a third pole that turns the margin negative
proc two_pole_margin {} {
    set a [expr {1.0 / (1e3 * 1e3 * 1e6 * 1e6)}]
    set b [expr {1.0 / (1e3 * 1e3) + 1.0 / (1e6 * 1e6)}]
    set c [expr {1.0 - 1000.0 * 1000.0}]
    set fc [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    list [expr {180.0 - 180.0 / acos(-1) * (atan($fc / 1e3) + atan($fc / 1e6))}] $fc
}
proc three_pole_margin {} {
    set low 1e3
    set high 1e8
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {1000.0 / sqrt((1 + pow($f / 1e3, 2)) * (1 + pow($f / 3e5, 2)) * (1 + pow($f / 5e5, 2)))}]
        if {$gain > 1.0} { set low $f } else { set high $f }
    }
    list [expr {180.0 - 180.0 / acos(-1) * (atan($f / 1e3) + atan($f / 3e5) + atan($f / 5e5))}] $f
}

test margin-two-pole {margin and crossing of the two-pole loop} -body {
    set result [measure::phase_margin [case loop_two_pole.dat]]
    lassign [two_pole_margin] pm fc
    list [near [dict get $result pm_deg] $pm 0.1] [near [dict get $result ugf_hz] $fc [expr {0.005 * $fc}]]
} -result {1 1}

test margin-two-pole-value {the two-pole loop's margin is near 51.8 degrees} -body {
    near [dict get [measure::phase_margin [case loop_two_pole.dat]] pm_deg] 51.8 0.2
} -result 1

test margin-negative {a crossing past -180 degrees, from wrapped phase, reads a negative margin} -body {
    set result [measure::phase_margin [case loop_three_pole.dat]]
    lassign [three_pole_margin] pm fc
    list [expr {$pm < -5.0}] [near [dict get $result pm_deg] $pm 0.1] [near [dict get $result ugf_hz] $fc [expr {0.005 * $fc}]]
} -result {1 1 1}

test margin-swapped {the loop with its sign swapped fails} -body {
    measure::phase_margin [case loop_swapped.dat]
} -returnCodes error -match glob -result {*sign is reversed}

test margin-band-pass {a loop whose sweep starts below its peak, phase leading} -body {
    set low 1e5
    set high 1e8
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set x [expr {$f / 3e4}]
        set gain [expr {150.0 * $x * $x / (1 + $x * $x) / sqrt((1 + pow($f / 3e5, 2)) * (1 + pow($f / 1e6, 2)))}]
        if {$gain > 1.0} { set low $f } else { set high $f }
    }
    set pm [expr {180.0 + 180.0 / acos(-1) * (2.0 * (acos(-1) / 2 - atan($f / 3e4)) - atan($f / 3e5) - atan($f / 1e6))}]
    set result [measure::phase_margin [case loop_band_pass.dat]]
    list [near [dict get $result pm_deg] $pm 0.1] [near [dict get $result ugf_hz] $f [expr {0.005 * $f}]] [expr {$pm > 5.0 && $pm < 30.0}]
} -result {1 1 1}

test margin-resonance {a resonance that lifts the gain back through unity fails} -body {
    measure::phase_margin [case loop_resonance.dat]
} -returnCodes error -match glob -result {*3 unity crossings, expected exactly one}

test margin-feedthrough {a loop that crosses unity twice fails} -body {
    measure::phase_margin [case loop_feedthrough.dat]
} -returnCodes error -match glob -result {*2 unity crossings, expected exactly one}

test margin-dead-buffer {the output buffer with no bias fails on its gain} -body {
    measure::phase_margin [case loop_dead_buffer.dat]
} -returnCodes error -match glob -result {*not above 20 dB}

test margin-no-crossing {a sweep that stops above unity fails} -body {
    set rows [lrange [measure::read_table [case loop_two_pole.dat] 4] 0 120]
    set path [makeFile [join [lmap row $rows {join $row " "}] \n] short_loop.dat]
    measure::phase_margin $path
} -returnCodes error -match glob -result {*0 unity crossings, expected exactly one}

test margin-garbled {a field that is no number fails} -body {
    measure::phase_margin [case loop_garbled.dat]
} -returnCodes error -match glob -result {*not a number: -1.x}

test margin-sweeps {gain and phase on different sweeps fail} -body {
    measure::phase_margin [case loop_sweeps.dat]
} -returnCodes error -match glob -result {*different sweeps}

test margin-missing {a missing file fails} -body {
    measure::phase_margin [case no_such_loop.dat]
} -returnCodes error -match glob -result {measure: no data file*}

test margin-two-columns {a file with gain alone fails} -body {
    set path [makeFile "1e1 60\n1e2 59\n" gain_only.dat]
    measure::phase_margin $path
} -returnCodes error -match glob -result {*expected at least 4}

test margin-worst-orders {the smaller margin wins in either order} -body {
    set stable [case loop_two_pole.dat]
    set unstable [case loop_three_pole.dat]
    set expected [lindex [three_pole_margin] 0]
    list [near [measure::worst_margin [list $stable $unstable]] $expected 0.1] \
        [near [measure::worst_margin [list $unstable $stable]] $expected 0.1]
} -result {1 1}

test margin-worst-failed {one loop that fails fails the worst} -body {
    measure::worst_margin [list [case loop_two_pole.dat] [case loop_dead_buffer.dat]]
} -returnCodes error -match glob -result {*not above 20 dB}

# loop margins above a lowest frequency, for the fdnr loops
source [file join $root tests loop_formulas.tcl]
proc margins_of {name {fmin 0.0}} { measure::loop_margins [case $name] $fmin }

test loops-ideal-ladder {the ideal ladder's loop for d2 passes above 20 kHz} -body {
    set result [margins_of loop_ideal_ladder.dat 20e3]
    set ugf [unity_between ideal_ladder_loop 1e5 1e8]
    set f180 [inverting_between ideal_ladder_loop 1e7 1e9]
    list [dict get $result crossings] [dict get $result points] \
        [near [dict get $result pm_deg] [margin_at ideal_ladder_loop $ugf] 0.2] \
        [near [dict get $result ugf_hz] $ugf [expr {0.005 * $ugf}]] \
        [near [dict get $result gm_db] [expr {-[loop_db ideal_ladder_loop $f180]}] 0.05] \
        [expr {[dict get $result pm_deg] >= 45.0 && [dict get $result gm_db] >= 10.0}]
} -result {1 1 1 1 1 1}

test loops-passband-pole {from 1 kHz the same loop reads the passband pole's margin} -body {
    set result [margins_of loop_ideal_ladder.dat 1e3]
    list [dict get $result crossings] [expr {[dict get $result pm_deg] < 35.0}] \
        [expr {[dict get $result ugf_hz] < 4e3}]
} -result {2 1 1}

test loops-two-pole {the two-pole loop's known margin, and no -180 degree point} -body {
    set result [margins_of loop_two_pole.dat]
    lassign [two_pole_margin] pm fc
    list [near [dict get $result pm_deg] $pm 0.1] [near [dict get $result ugf_hz] $fc [expr {0.005 * $fc}]] \
        [dict get $result points] [dict get $result gm_db]
} -result {1 1 0 {}}

test loops-conditional-excess {a loop above unity at -180 degrees: the excess is the margin} -body {
    set result [margins_of loop_conditional_excess.dat]
    set low [inverting_between conditional_excess 1e2 1e4]
    list [dict get $result points] [near [dict get $result gm_db] [loop_db conditional_excess $low] 0.05] \
        [expr {[dict get $result gain180_db] > 0.0}] [near [dict get $result f180_hz] $low [expr {0.01 * $low}]]
} -result {2 1 1 1}

test loops-conditional-below {the same form with the point below unity the worse} -body {
    set result [margins_of loop_conditional_below.dat]
    set high [inverting_between conditional_below 1e4 1e8]
    set ugf [unity_between conditional_below 1e3 1e5]
    list [dict get $result points] [near [dict get $result gm_db] [expr {-[loop_db conditional_below $high]}] 0.05] \
        [expr {[dict get $result gain180_db] < 0.0}] [near [dict get $result pm_deg] [margin_at conditional_below $ugf] 0.2]
} -result {2 1 1 1}

test loops-worst-first {two crossings, the first the worse} -body {
    set result [margins_of loop_crossings_first.dat]
    set first [unity_between crossings_first 1e2 1e5]
    list [dict get $result crossings] [near [dict get $result pm_deg] [margin_at crossings_first $first] 0.3] \
        [near [dict get $result ugf_hz] $first [expr {0.01 * $first}]]
} -result {2 1 1}

test loops-worst-second {two crossings, the second the worse} -body {
    set result [margins_of loop_crossings_second.dat]
    set second [unity_between crossings_second 1e5 1e8]
    list [dict get $result crossings] [near [dict get $result pm_deg] [margin_at crossings_second $second] 0.3] \
        [near [dict get $result ugf_hz] $second [expr {0.01 * $second}]]
} -result {2 1 1}

test loops-no-crossing {a loop with no unity crossing above the lowest frequency fails} -body {
    margins_of loop_two_pole.dat 2e6
} -returnCodes error -match glob -result {*no unity crossing at or above*}

test loops-too-high {a lowest frequency past the sweep fails} -body {
    margins_of loop_two_pole.dat 1e9
} -returnCodes error -match glob -result {*fewer than two points*}

test loops-garbled {a field that is no number fails} -body {
    margins_of loop_garbled.dat
} -returnCodes error -match glob -result {*not a number: -1.x}

test loops-sweeps {gain and phase on different sweeps fail} -body {
    margins_of loop_sweeps.dat
} -returnCodes error -match glob -result {*different sweeps}

test loops-missing {a missing file fails} -body {
    margins_of no_such_loop.dat
} -returnCodes error -match glob -result {measure: no data file*}

cleanupTests
