package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require noise

proc case {name} { file join $::root tests cases $name }
set switch m.x1.xn.msky130_fd_pr__nfet_g5v0d10v5

test noise-number {spice suffixes} -body {
    list [noise::number 1.5k] [noise::number 2meg] [noise::number 3u] [noise::number 10]
} -result {1500.0 2000000.0 3e-6 10.0}

test noise-evaluate {expression with parameters} -body {
    noise::evaluate {{(0.88*r-rsw-184)/3154+0.0592}} {r 1e6 rsw 1000}
} -result [expr {(0.88e6 - 1000 - 184) / 3154 + 0.0592}]

test noise-evaluate-unknown {an unknown parameter fails} -body {
    noise::evaluate {{2*q}} {r 1}
} -returnCodes error -match glob -result {*unknown parameter q*}

test noise-flatten {paths, nets and lengths through two levels} -body {
    set cells [noise::read_netlist [case flat.spice]]
    set leaves [noise::flatten $cells outer x1 {in out 0} {}]
    lmap leaf $leaves {list [lindex $leaf 0] [lindex $leaf 2] [dict get [lindex $leaf 3] l]}
} -result {{x1.xi1.xr {in x1.xi1.mid 0} 11.0} {x1.xi1.xn {x1.xi1.mid 0 x1.n1 0} 0.5} {x1.xi2.xr {x1.n1 x1.xi2.mid 0} 3001.0} {x1.xi2.xn {x1.xi2.mid 0 out 0} 0.5}}

test noise-devices {resistor widths and nfet drain and source} -body {
    set cells [noise::read_netlist [case flat.spice]]
    noise::devices [noise::flatten $cells outer x1 {in out 0} {}]
} -result {{{x1.xi1.xr 0.35 11.0} {x1.xi2.xr 0.35 3001.0}} {{x1.xi1.xn x1.xi1.mid x1.n1} {x1.xi2.xn x1.xi2.mid out}}}

test noise-flatten-ports {a wrong node count fails} -body {
    noise::flatten [noise::read_netlist [case flat.spice]] outer x1 {in out} {}
} -returnCodes error -match glob -result {*2 nodes for the 3 ports*}

test noise-combine {the replaced switch's negative term comes out of the total} -body {
    set result [noise::combine [measure::read_prints [case noise_switch.log]] [list $switch]]
    list [dict get $result total] [lsort [dict keys [dict get $result terms]]]
} -result {5e-10 {r.x1.xr.x0.rend1 rnz1}}

test noise-negative {a negative term that nothing replaces fails} -body {
    noise::combine [measure::read_prints [case noise_switch.log]] {}
} -returnCodes error -match glob -result {*negative term*}

test noise-nan {a nan term fails} -body {
    noise::combine [measure::read_prints [case noise_nan.log]] [list $switch]
} -returnCodes error -match glob -result {*rnz1 has no numeric term*}

test noise-no-total {a log without the total fails} -body {
    noise::combine [measure::read_prints [case noise_no_total.log]] [list $switch]
} -returnCodes error -match glob -result {*onoise_total was not printed*}

test noise-missing-log {a missing log fails} -body {
    measure::read_prints [case no_such.log]
} -returnCodes error -match glob -result {measure: no log*}

test noise-missing-switch {a replaced device without a term fails} -body {
    noise::combine [measure::read_prints [case noise_switch.log]] [list $switch m.x9.msky]
} -returnCodes error -match glob -result {*no term for the replaced device m.x9.msky*}

# one resistor behind one switch through the kit, at each corner
foreach corner {tt slow fast} {
    test noise-known-$corner "4kT R into 100 pF at $corner" -body {
        cd $root
        set text [exec signoff sim tests/signoff_tests.toml noise_case --corner $corner 2>@1]
        if {![regexp {vn_uvrms=([0-9.e+-]+), expected_uvrms=([0-9.e+-]+), switches=1} $text -> vn expected]} {
            error "no figures in: $text"
        }
        expr {abs($vn / $expected - 1.0) < 0.03}
    } -result 1
}
cleanupTests
