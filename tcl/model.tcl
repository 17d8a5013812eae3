# extraction of the taa macromodel from block runs, and the filter figures
# that compare the model with the transistors
package provide model 1.0
package require measure

namespace eval model {
    namespace export *
}

proc model::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "model: $name = $value is not a number"
    }
    return [expr {double($value)}]
}

# conductance and capacitance of an admittance re + j im at f
proc model::admittance {f re im} {
    set f [number frequency $f]
    if {$f <= 0} {
        error "model: admittance at $f Hz"
    }
    dict create g [number real $re] c [expr {[number imaginary $im] / (2.0 * acos(-1.0) * $f)}]
}

# ym / (2 s cs) of the macromodel at f, as {re im}: the zero at a positive omega_c over the
# lag's pole, or a negative omega_c folded into the lag, as va/taa.va takes them
proc model::ym_ratio {f tau omega_c} {
    set w [expr {2.0 * acos(-1.0) * $f}]
    set zero_re 1.0
    set zero_im 0.0
    if {$omega_c > 0} {
        set zero_im [expr {$w / $omega_c}]
    } else {
        set tau [model::folded_tau $tau $omega_c]
    }
    set pole_re 1.0
    set pole_im [expr {$w * $tau}]
    set den [expr {$pole_re * $pole_re + $pole_im * $pole_im}]
    list [expr {($zero_re * $pole_re + $zero_im * $pole_im) / $den}] \
        [expr {($zero_im * $pole_re - $zero_re * $pole_im) / $den}]
}

# tau from the phase of ym / (2 s cs) at f1, omega_c from the phase left at f2.
# The two terms have the same first-order phase, so they are taken in turn: tau
# carries the lag of the lower frequency, and omega_c (negative for a zero in the
# right half-plane) only how the lag grows towards f2.
proc model::fit_ym {f1 re1 im1 f2 re2 im2} {
    foreach name {f1 re1 im1 f2 re2 im2} {
        set $name [number $name [set $name]]
    }
    if {$f1 <= 0 || $f2 <= $f1} {
        error "model: fit frequencies $f1 and $f2 Hz must rise from above 0"
    }
    if {$re1 <= 0 || $re2 <= 0} {
        error "model: ym / (2 s cs) has a negative real part ($re1 at $f1 Hz, $re2 at $f2 Hz)"
    }
    set w1 [expr {2.0 * acos(-1.0) * $f1}]
    set w2 [expr {2.0 * acos(-1.0) * $f2}]
    set tau [expr {-$im1 / $re1 / $w1}]
    if {$tau < 0} {
        error "model: ym leads 2 s cs at $f1 Hz, so there is no lag to fit"
    }
    set rest [expr {atan2($im2, $re2) + atan($w2 * $tau)}]
    if {$rest == 0.0} {
        set omega_c 1e15
    } else {
        set omega_c [expr {$w2 / tan($rest)}]
    }
    dict create tau $tau omega_c $omega_c
}

# f-3dB: the first frequency above 1 kHz where the gain in dB falls 3 dB
# below its value at 1 kHz
proc model::f3db {freqs gains} {
    if {[llength $freqs] != [llength $gains] || [llength $freqs] < 2} {
        error "model: [llength $freqs] frequencies against [llength $gains] gains"
    }
    set previous 0.0
    foreach f $freqs {
        if {$f <= $previous} {
            error "model: frequencies do not rise ($f Hz after $previous Hz)"
        }
        set previous $f
    }
    set pass [measure::at_freq $freqs $gains 1000.0]
    measure::falls_to $freqs $gains [expr {$pass - 3.0}] 1000.0
}

# f-3dB of the gain in column 1 of a wrdata file
proc model::f3db_file {path} {
    set rows [measure::read_table $path 2]
    f3db [measure::column $rows 0] [measure::column $rows 1]
}

proc model::error_pct {value reference} {
    if {$reference <= 0 || $value <= 0} {
        error "model: error of $value against $reference"
    }
    expr {100.0 * ($value / $reference - 1.0)}
}

# a netlist without the named subcircuits; each name must be there
proc model::drop_subckts {text names} {
    set names [string tolower $names]
    set kept {}
    set dropping ""
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$dropping ne ""} {
            if {$first eq ".ends"} {
                set dropping ""
            } elseif {$first eq ".subckt"} {
                error "model: subcircuit [lindex $words 1] starts inside $dropping"
            }
            continue
        }
        if {$first eq ".subckt" && [lindex $words 1] in $names} {
            set dropping [lindex $words 1]
            lappend found $dropping
            continue
        }
        lappend kept $line
    }
    if {$dropping ne ""} {
        error "model: subcircuit $dropping has no .ends"
    }
    foreach name $names {
        if {$name ni $found} {
            error "model: no subcircuit $name in the netlist"
        }
    }
    join $kept \n
}

# nets of an element line: two for r, c and l, otherwise every word up to the cell or
# model name, which is the last word that is no parameter
proc model::terminals {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind in {r c l}} {
        return [lrange $words 1 2]
    }
    set last 0
    for {set i 1} {$i < [llength $words]} {incr i} {
        if {[string first = [lindex $words $i]] < 0} {
            set last $i
        }
    }
    lrange $words 1 [expr {$last - 1}]
}

# the lines of subcircuit name, from .subckt to .ends
proc model::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[lindex $words 0] eq ".ends"} {
                return $lines
            }
        }
    }
    error "model: no subcircuit $name in the netlist"
}

# a flat extracted cell with the devices of each listed instance taken out and the
# instance put back in their place. An instance's devices are found from its nets: those
# named with the instance's prefix (xtaa1_x1), those on the pins listed in internal,
# and every unnamed net that a device reaches from them; a net named in the schematic
# (schematic_nets) or a port of the cell stops the search. Every element on those nets
# goes, parasitic capacitors included. It returns the new lines and the number of
# transistors taken out for each instance.
proc model::replace_flat {lines instances internal schematic_nets} {
    set header [lindex $lines 0]
    set cell [lindex [regexp -all -inline {\S+} [string tolower $header]] 1]
    set ports [lrange [regexp -all -inline {\S+} [string tolower $header]] 2 end]
    set body {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        lappend body [list $line [terminals $words]]
    }
    set stops [concat $ports [string tolower $schematic_nets]]
    set transistors [dict create]
    foreach instance $instances {
        set words [regexp -all -inline {\S+} [string tolower $instance]]
        set prefix "[lindex $words 0]_"
        set pins [terminals $words]
        set inside [dict create]
        foreach index $internal {
            dict set inside [lindex $pins $index] 1
        }
        foreach entry $body {
            foreach net [lindex $entry 1] {
                if {[string match $prefix* $net]} {
                    dict set inside $net 1
                }
            }
        }
        if {[dict size $inside] <= [llength $internal]} {
            error "model: no net of [lindex $words 0] in the extracted $cell"
        }
        set grown 1
        while {$grown} {
            set grown 0
            foreach entry $body {
                lassign $entry line nets
                if {[string tolower [string index $line 0]] ne "x"} continue
                set touches 0
                foreach net $nets {
                    if {[dict exists $inside $net]} { set touches 1 }
                }
                if {!$touches} continue
                foreach net $nets {
                    if {![dict exists $inside $net] && $net ni $stops} {
                        dict set inside $net 1
                        set grown 1
                    }
                }
            }
        }
        set count 0
        set kept {}
        foreach entry $body {
            set hit 0
            foreach net [lindex $entry 1] {
                if {[dict exists $inside $net]} { set hit 1 }
            }
            if {$hit} {
                if {[regexp {fet} [lindex $entry 0]]} {
                    incr count
                }
            } else {
                lappend kept $entry
            }
        }
        set body $kept
        dict set transistors [lindex $words 0] $count
    }
    set out [list $header]
    lappend out {*}$instances
    foreach entry $body {
        lappend out [lindex $entry 0]
    }
    lappend out [lindex $lines end]
    dict create lines $out transistors $transistors
}

# tau with the fitted zero folded into the pole: the same first-order phase in the
# audio band, and no rise of ym above 1/tau
proc model::folded_tau {tau omega_c} {
    set tau [number tau $tau]
    set omega_c [number omega_c $omega_c]
    if {$omega_c == 0.0} {
        error "model: omega_c of 0"
    }
    set folded [expr {$tau - 1.0 / $omega_c}]
    if {$folded <= 0.0} {
        error "model: tau $tau less 1/omega_c $omega_c leaves no lag"
    }
    return $folded
}

# the taa_model card of a netlist with some parameters set anew; each must be on the card
proc model::set_card {text values} {
    set lines [split $text \n]
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.model\s+taa_model\s} $line]} continue
        lappend found $i
        dict for {name value} $values {
            set value [number $name $value]
            if {![regsub -nocase "(\\s$name=)\\S+" $line "\\1$value" line]} {
                error "model: no $name on the taa_model card"
            }
        }
        lset lines $i $line
    }
    if {[llength $found] != 1} {
        error "model: [llength $found] taa_model cards in the netlist"
    }
    join $lines \n
}

# a corner header turned into one mismatch sample: the kit's mismatch switch on, and its seed
proc model::mismatch_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "model: seed $seed is no positive integer"
    }
    foreach {pattern replacement} [list {(?n)^\.param MC_MM_SWITCH=\S+$} ".param MC_MM_SWITCH=1" \
            {(?n)^\.option seed=\S*\s*$} ".option seed=$seed"] {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            error "model: the header has no single line for $replacement"
        }
    }
    return $text
}

# mean, sample sigma, min and max
proc model::spread {values} {
    if {[llength $values] < 2} {
        error "model: [llength $values] values are too few for a spread"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [number value $value]}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    dict create mean $mean sigma [expr {sqrt($squares / ([llength $values] - 1))}] \
        min [tcl::mathfunc::min {*}$values] max [tcl::mathfunc::max {*}$values]
}

# growth of the f0 component from one half of the last four periods to the next, as a
# fraction; a ladder that still rings or grows shows it here
proc model::growth {times values f0} {
    set f0 [number f0 $f0]
    if {[llength $times] != [llength $values] || [llength $times] < 16} {
        error "model: [llength $times] times against [llength $values] values"
    }
    set tend [lindex $times end]
    if {$tend - [lindex $times 0] < 4.0 / $f0 * (1 - 1e-6)} {
        error "model: the record holds less than four periods"
    }
    set middle [expr {$tend - 2.0 / $f0}]
    set start [expr {$tend - 4.0 / $f0}]
    foreach half {early late} {
        set $half.t {}
        set $half.v {}
    }
    foreach t $times v $values {
        if {$t < $start - 1e-9 * $tend || $t >= $tend - 1e-9 * $tend} continue
        set half [expr {$t < $middle - 1e-9 * $tend ? "early" : "late"}]
        lappend $half.t $t
        lappend $half.v [number value $v]
    }
    set early [measure::harmonic ${early.t} ${early.v} $f0 1]
    set late [measure::harmonic ${late.t} ${late.v} $f0 1]
    if {$early <= 0.0} {
        error "model: no f0 component in the record"
    }
    expr {$late / $early - 1.0}
}

# what is left of a whole number of periods after its mean and harmonics 1 to kmax, rms
# against the fundamental's rms; a settling tail or a ring at another frequency shows here
# and leaks into the harmonics that thd reads
proc model::residual {times values f0 {kmax 10}} {
    if {[llength $times] != [llength $values] || [llength $times] < 8 * $kmax} {
        error "model: [llength $times] times against [llength $values] values"
    }
    set values [lmap value $values {number value $value}]
    set mean [measure::mean $values]
    set power 0.0
    foreach value $values {
        set power [expr {$power + ($value - $mean) ** 2}]
    }
    set power [expr {$power / [llength $values]}]
    set fundamental [measure::harmonic $times $values $f0 1]
    if {$fundamental <= 0.0} {
        error "model: no f0 component in the record"
    }
    for {set k 1} {$k <= $kmax} {incr k} {
        set power [expr {$power - 0.5 * [measure::harmonic $times $values $f0 $k] ** 2}]
    }
    expr {sqrt(max($power, 0.0)) / ($fundamental / sqrt(2.0))}
}
