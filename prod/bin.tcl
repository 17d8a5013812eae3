# production bin and trim code from the four test-mode nulls at trim code 1
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require trim

namespace eval bin {
    variable names {d2 d4 d6 d8}

    # kit corners of res_xhigh_po and cap_mim_m3_1
    variable resistor {0.85 1.15}
    variable capacitor {0.89 1.115}

    # each d against 4 cs^2 rf, the specification's accuracy
    variable accuracy 0.10

    # largest spread of the four ratios on one die, max over min less one, the project's
    # own limit. the fdnrs' own null errors spread the ratios 6.2 % at slow (6.0 at tt,
    # 5.9 at fast; testmode bench on commit 27bb802, 10 pf on the test pin), so 8 % leaves
    # 1.8 % for mismatch, less than its 3.1 % term (the range of four at its 0.1 % point,
    # 5.31 sigma, with 0.58 % sigma a ratio once the die's common shift is removed): some
    # good parts bin mismatch (prod/README.md, Limits)
    variable spread_limit 0.08
}

# d from a null, with rtest at its nominal value since the tester cannot reach it alone
proc bin::d_of {f0} {
    expr {1.0 / (pow(2.0 * acos(-1.0) * $f0, 2) * $trim::nominal_rtest)}
}

# window of d over its nominal: d carries cs^2 rf, and the nominal rtest in d_of adds
# the resistor's scale once more
proc bin::window {} {
    variable resistor
    variable capacitor
    variable accuracy
    lassign $resistor r_low r_high
    lassign $capacitor c_low c_high
    list [expr {pow($c_low * $r_low, 2) * (1.0 - $accuracy)}] \
         [expr {pow($c_high * $r_high, 2) * (1.0 + $accuracy)}]
}

# the tester's record, a line per fdnr such as "d2 1495.0" in Hz, or "d2 none" where
# no null was found
proc bin::read_nulls {path} {
    variable names
    if {![file readable $path]} {
        error "bin: no null record $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set nulls [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "bin: $path line $lineno: expected a name and a null, got \"$line\""
        }
        lassign $words name value
        set name [string tolower $name]
        if {$name ni $names} {
            error "bin: $path line $lineno: no fdnr named $name"
        }
        if {[dict exists $nulls $name]} {
            error "bin: $path line $lineno: $name given twice"
        }
        set number {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
        if {$value ne "none" && (![regexp $number $value] || !($value > 0) || $value == inf)} {
            error "bin: $path line $lineno: null $value is not a positive number"
        }
        dict set nulls $name $value
    }
    foreach name $names {
        if {![dict exists $nulls $name]} {
            error "bin: $path has no null for $name"
        }
    }
    return $nulls
}

# the bin of one part; a fail bin names the fdnr that decided it
proc bin::judge {nulls} {
    variable names
    variable spread_limit
    set result [dict create bin pass fdnr ""]

    set missing [lmap name $names {
        if {[dict get $nulls $name] ne "none"} continue
        set name
    }]
    if {[llength $missing] > 0} {
        return [dict replace $result bin no_null fdnr [join $missing ,]]
    }

    set f0s [lmap name $names { dict get $nulls $name }]
    set ratios {}
    foreach name $names f0 $f0s index {0 1 2 3} {
        set nominal [lindex $trim::nominal_d $index]
        set ratio [expr {[d_of $f0] / $nominal}]
        lappend ratios $ratio
        dict set result ratio_$name $ratio
    }
    set low [tcl::mathfunc::min {*}$ratios]
    set high [tcl::mathfunc::max {*}$ratios]
    dict set result spread [expr {$high / $low - 1.0}]

    # outside the window, the ratio farthest beyond its edge
    lassign [window] window_low window_high
    set worst 0.0
    foreach name $names ratio $ratios {
        set beyond [expr {max(log($window_low / $ratio), log($ratio / $window_high))}]
        if {$beyond > $worst} {
            set worst $beyond
            set side [expr {$ratio < $window_low ? "window_low" : "window_high"}]
            dict set result bin $side
            dict set result fdnr $name
        }
    }
    if {[dict get $result bin] ne "pass"} {
        return $result
    }

    # against each other, the ratio farthest from the median of the four
    if {[dict get $result spread] > $spread_limit} {
        set sorted [lsort -real $ratios]
        set median [expr {sqrt([lindex $sorted 1] * [lindex $sorted 2])}]
        set worst -1.0
        foreach name $names ratio $ratios {
            set distance [expr {abs(log($ratio / $median))}]
            if {$distance > $worst} {
                set worst $distance
                dict set result fdnr $name
            }
        }
        return [dict replace $result bin mismatch]
    }

    dict set result ftrim [trim::code $f0s]
    dict set result scale [trim::scale $f0s]
    return $result
}

proc bin::report {result} {
    variable names
    set lines [list "bin = [dict get $result bin]"]
    if {[dict get $result fdnr] ne ""} {
        lappend lines "fdnr = [dict get $result fdnr]"
    }
    foreach name $names {
        if {[dict exists $result ratio_$name]} {
            lappend lines [format "%s_ratio = %.5f" $name [dict get $result ratio_$name]]
        }
    }
    if {[dict exists $result spread]} {
        lappend lines [format "spread_pct = %.3f" [expr {100.0 * [dict get $result spread]}]]
    }
    if {[dict exists $result ftrim]} {
        lappend lines "ftrim = [dict get $result ftrim]"
        lappend lines [format "scale = %.5f" [dict get $result scale]]
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh prod/bin.tcl NULLS"
        exit 2
    }
    if {[catch {bin::judge [bin::read_nulls [lindex $argv 0]]} result]} {
        puts stderr $result
        exit 1
    }
    puts [bin::report $result]
}
