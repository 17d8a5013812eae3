# predistortion of the passive ladder, run from the project's root by make predistort;
# --reuse fits again on the last runs' data, --runs DIR takes another runs folder, --units CIN
# COUT sets the terminations' largest sizes in capacitor units for a study, --stop DB the
# solver's least stopband, and --values PATH writes the record elsewhere
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require ladder
package require math::optimize
package require trim

set started [clock milliseconds]
set reuse 0
set build build/predistort
set values_path analysis/predistort_values.txt
# the input termination up to 40 units: within 8 units the best fit left 1.9 dB of ripple, and
# the ripple falls to the row's 1 dB only past 16 (doc/failures.md)
set units_max {40 20}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --reuse {
            set reuse 1
        }
        --units {
            set arguments [lassign $arguments cin_max cout_max]
            if {![string is double -strict $cin_max] || ![string is double -strict $cout_max]} {
                error "predistort: --units needs two numbers"
            }
            set units_max [list $cin_max $cout_max]
        }
        --stop {
            set arguments [lassign $arguments stop_arg]
            if {![string is double -strict $stop_arg]} {
                error "predistort: --stop needs a number"
            }
        }
        --values {
            set arguments [lassign $arguments values_path]
            if {$values_path eq ""} {
                error "predistort: --values needs a path"
            }
        }
        --runs {
            set arguments [lassign $arguments build]
            if {$build eq ""} {
                error "predistort: --runs needs a folder"
            }
        }
        default {
            error "predistort: unknown argument $option (--reuse, --runs DIR, --units CIN COUT, --stop DB, --values PATH)"
        }
    }
}
set corners {tt slow fast}
set top_path cells/yucladderfilter.spice

# fit targets
# the solver's stopband near the nulls differs from the transistors' by up to 5 dB either way,
# since there the arms are not one-ports (vmid and vrf carry signal); 75 dB in the solver held
# 71.4 dB or more on transistors where 72 dB held only 67.7 (doc/failures.md)
set stop_min 75.0
if {[info exists stop_arg]} {
    set stop_min $stop_arg
}
set f3db_window {2900.0 3100.0}
set gain_window {-6.8 -5.2}
set match_max 0.01
# the terminations in whole capacitor units, bounded: an unbounded fit on earlier arms took cin
# to 73 units and ra to 0.73 mohm
set units_bound [dict create cin [list 2 [lindex $units_max 0]] cout [list 1 [lindex $units_max 1]]]

# lone kit devices beside the ladder: two resistor lengths, a switch and a capacitor unit
set long_um 1000.0
set short_um 10.0

proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# one netlist statement a list element, continuations joined, comments dropped
proc statements {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc nets {words} {
    lmap word [lrange $words 1 end] {
        if {[string first = $word] > 0} continue
        set word
    }
}

proc parameter {words name} {
    foreach word $words {
        if {[regexp -nocase "^$name=(\\S+)\$" $word -> value]} {
            return $value
        }
    }
    error "predistort: [lindex $words 0] has no $name"
}

# spice number with its suffix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "predistort: $text is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    expr {double($mantissa) * $scale}
}

proc ports_of {path cell} {
    foreach words [statements [read_text $path]] {
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [nets [lrange $words 1 end]]
        }
    }
    error "predistort: no .subckt $cell in $path"
}

# the solver's rtrim is the one that cells/rtrim.spice draws
proc check_rtrim {} {
    set text [read_text cells/rtrim.spice]
    foreach line {
        {xfix a m1 avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.88*r-rsw-184)/3154+0.0592}}
        {xlo m1 m2 avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.12*r-184)/3154+0.0592}}
        {xhi m2 b avss sky130_fd_pr__res_xhigh_po_0p69 l={(0.24*r-184)/3154+0.0592}}
        {xslo m1 m2 t0b t0 avdd avss tgate}
        {xshi m2 b t1b t1 avdd avss tgate}
    } {
        if {[string first $line $text] < 0} {
            error "predistort: cells/rtrim.spice no longer holds \"$line\", which tcl/ladder.tcl models"
        }
    }
}

# element values and wire loads of the top cell, with a check that nothing but the elements
# that the solver models touches a ladder net
proc read_top {} {
    global top_path
    set lines [lrange [statements [read_text $top_path]] 1 end-1]
    set values [dict create]
    set rsw [dict create]
    set wire [dict create in 0.0 na 0.0 n1 0.0 n3 0.0 n5 0.0 n7 0.0]
    set units [dict create cin 0 cout 0]
    set unit_size ""
    set ends {ra {in na} rl1 {na n1} rl3 {n1 n3} rl5 {n3 n5} rl7 {n5 n7}
        rl2 {n1 r2} rl4 {n3 r4} rl6 {n5 r6} rb {n7 vmid}}
    set mux_ports [ports_of cells/testmux.spice testmux]
    set arm_nets [dict create 2 r2 4 r4 6 r6 8 n7]
    set ladder_nets {in na n1 n3 n5 n7 r2 r4 r6}
    set mux ""
    set buffer ""
    foreach words $lines {
        set name [string tolower [lindex $words 0]]
        set pins [nets $words]
        set cell [lindex $pins end]
        if {[regexp {^x(r[a-z0-9]+)$} $name -> element] && [dict exists $ends $element]} {
            if {$cell ne "rtrim" || [lrange $pins 0 1] ne [dict get $ends $element]} {
                error "predistort: $name is not an rtrim from [dict get $ends $element]"
            }
            dict set values $element [number [parameter $words r]]
            dict set rsw $element [number [parameter $words rsw]]
            continue
        }
        if {[regexp {^xc([io])\d+$} $name -> side]} {
            set expected [expr {$side eq "i" ? {in na} : {n7 vmid}}]
            if {$cell ne "sky130_fd_pr__cap_mim_m3_1" || [lrange $pins 0 1] ne $expected} {
                error "predistort: $name is not a cap_mim_m3_1 unit from $expected"
            }
            set size [list [parameter $words w] [parameter $words l]]
            if {$unit_size ne "" && $size ne $unit_size} {
                error "predistort: $name is [join $size x] um, the other units [join $unit_size x] um"
            }
            set unit_size $size
            dict incr units [expr {$side eq "i" ? "cin" : "cout"}]
            continue
        }
        if {[string index $name 0] eq "c" && [llength $pins] == 3 && [lindex $pins 1] eq "avss"} {
            set net [lindex $pins 0]
            if {[dict exists $wire $net]} {
                dict set wire $net [expr {[dict get $wire $net] + [number [lindex $pins 2]]}]
            }
            continue
        }
        if {$cell eq "testmux"} {
            set mux $name
            foreach k {2 4 6 8} {
                set pin [lsearch -exact $mux_ports r$k]
                if {[lindex $pins $pin] ne [dict get $arm_nets $k]} {
                    error "predistort: $name takes [lindex $pins $pin] at r$k, not [dict get $arm_nets $k]"
                }
            }
            continue
        }
        if {$cell eq "opamp" && [lindex $pins 0] eq "n7"} {
            set buffer $name
            continue
        }
        foreach net [lrange $pins 0 end-1] {
            if {$net in $ladder_nets} {
                error "predistort: $name is on the ladder net $net, which the solver does not model"
            }
        }
    }
    foreach element [dict keys $ends] {
        if {![dict exists $values $element]} {
            error "predistort: no x$element in $top_path"
        }
    }
    if {$mux eq "" || $buffer eq "" || [dict get $units cin] == 0 || [dict get $units cout] == 0} {
        error "predistort: $top_path lacks the test mux, the output buffer or a termination"
    }
    dict create lines $lines values $values rsw $rsw wire $wire units $units \
        unit_size $unit_size mux $mux buffer $buffer mux_ports $mux_ports arm_nets $arm_nets
}

# the top cell with a 0 V probe at each arm's mux entry and at the buffer's input
proc probed_top {top} {
    set ports [ports_of $::top_path yucladderfilter]
    set text ".subckt yucladderfilter $ports\n"
    foreach words [dict get $top lines] {
        set name [string tolower [lindex $words 0]]
        if {$name eq [dict get $top mux]} {
            foreach k {2 4 6 8} {
                set pin [expr {[lsearch -exact [dict get $top mux_ports] r$k] + 1}]
                set net [dict get $top arm_nets $k]
                set words [lreplace $words $pin $pin ${net}_arm]
                append text "vprobe$k $net ${net}_arm 0\n"
            }
        } elseif {$name eq [dict get $top buffer]} {
            set words [lreplace $words 1 1 n7_buf]
            append text "vprobe_buf n7 n7_buf 0\n"
        }
        append text [join $words] \n
    }
    append text ".ends yucladderfilter\n"
}

# a bench file with its includes typed in, the top cell replaced by the probed one
proc typed_in {path probed} {
    set text ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> part]} {
            if {$part eq $::top_path} {
                append text $probed
            } else {
                append text [typed_in $part $probed]
            }
        } else {
            append text $line \n
        }
    }
    return $text
}

# the vectors of arms.dat, in order, with the expression that each is written from
proc vectors {} {
    set list {}
    foreach k {2 4 6 8} net {r2 r4 r6 n7} {
        lappend list arm${k}_v v(xdut.${net}_arm) arm${k}_i i(v.xdut.vprobe$k)
    }
    lappend list buffer_v v(xdut.n7_buf) buffer_i i(v.xdut.vprobe_buf) out v(out)
    foreach node {vmid in} {
        lappend list $node v($node)
    }
    foreach node {na n1 n3 n5} {
        lappend list $node v(xdut.$node)
    }
    foreach lone {long short switch open unit switch_back open_back} {
        lappend list ${lone}_a i(v${lone}_a) ${lone}_b i(v${lone}_b)
    }
    return $list
}

# the ac bench with the probed top cell, lone devices, and one more wrdata
proc write_deck {top} {
    global build long_um short_um
    set probed [probed_top $top]
    write_text [file join $build fixture.inc] [typed_in benches/fixture.inc $probed]

    lassign [dict get $top unit_size] w l
    set lone "* lone kit devices at the ladder's dc level, driven at the a end, the b end held
vlone_dd lone_dd 0 {vdd}
vlone_on lone_on 0 {vdd}
vlone_off lone_off 0 0
"
    foreach {name device} [list long "sky130_fd_pr__res_xhigh_po_0p69 l=$long_um" \
        short "sky130_fd_pr__res_xhigh_po_0p69 l=$short_um" \
        unit "sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"] {
        set body ""
        if {[string match *res_* $device]} {
            set body " 0"
        }
        append lone "v${name}_a ${name}_a 0 dc {vdd/2} ac 1\nv${name}_b ${name}_b 0 dc {vdd/2}\n"
        append lone "x$name ${name}_a ${name}_b$body $device\n"
    }
    # each switch driven from either end, because its capacitances are not reciprocal
    foreach {name on off} {switch lone_on lone_off open lone_off lone_on} {
        append lone "v${name}_a ${name}_a 0 dc {vdd/2} ac 1\nv${name}_b ${name}_b 0 dc {vdd/2}\n"
        append lone "x$name ${name}_a ${name}_b $on $off lone_dd 0 tgate\n"
        append lone "v${name}_back_a ${name}_back_a 0 dc {vdd/2}\nv${name}_back_b ${name}_back_b 0 dc {vdd/2} ac 1\n"
        append lone "x${name}_back ${name}_back_a ${name}_back_b $on $off lone_dd 0 tgate\n"
    }

    set lines [split [read_text benches/ac.sp] \n]
    set deck "arm one-ports of the ladder in place, at the ac bench's trim code (written by analysis/predistort.tcl)\n"
    set found {fixture 0 save 0 wrdata 0}
    set names {}
    set expressions {}
    foreach {name expression} [vectors] {
        lappend names $expression
        lappend expressions "real($expression)" "imag($expression)"
    }
    foreach line [lrange $lines 1 end] {
        if {$line eq ".include benches/fixture.inc"} {
            append deck ".include [file join $build fixture.inc]\n$lone"
            dict incr found fixture
        } elseif {[string match "save *" $line]} {
            append deck "$line [join [lsort -unique $names]]\n"
            dict incr found save
        } elseif {[string match "wrdata ac.dat *" $line]} {
            append deck "$line\nwrdata arms.dat [join $expressions]\n"
            dict incr found wrdata
        } else {
            append deck $line \n
        }
    }
    dict for {key count} $found {
        if {$count != 1} {
            error "predistort: benches/ac.sp has $count places for the $key line, expected one"
        }
    }
    write_text [file join $build arms.sp] $deck
}

# the arms deck and the ac bench at every corner, two runs at a time
proc simulate {} {
    global build corners
    set ::queue {}
    foreach corner $corners {
        lappend ::queue [list analysis/predistort.toml arms $corner] [list signoff/ladder.toml ac $corner]
    }
    set ::running 0
    set ::failed {}
    launch
    launch
    while {$::running > 0} {
        vwait ::running
    }
    if {[llength $::failed]} {
        error "predistort: [join $::failed {, }] failed"
    }
}

proc launch {} {
    if {[llength $::queue] == 0} return
    set ::queue [lassign $::queue job]
    lassign $job config bench corner
    set out [file join $::build $bench.$corner]
    file delete -force $out
    set ::log($job) ""
    set ::begun($job) [clock milliseconds]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
    if {$bench eq "arms"} {
        lappend command -D runs=$::build
    }
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list collect $pipe $job]
    incr ::running
    puts "predistort: $bench at $corner, in $out"
}

# signoff sim exits non-zero on a missed row of the ac bench, so a run is judged by its data
proc collect {pipe job} {
    append ::log($job) [read $pipe]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    lassign $job config bench corner
    set seconds [expr {([clock milliseconds] - $::begun($job)) / 1000.0}]
    set ::run_seconds($bench.$corner) $seconds
    set folder [file join $::build $bench.$corner spec $bench $corner]
    if {![file exists [file join $folder ac.dat]] || ($bench eq "arms" && ![file exists [file join $folder arms.dat]])} {
        puts $::log($job)
        lappend ::failed "$bench at $corner"
    }
    puts [format "predistort: %s at %s done in %.0f s%s" $bench $corner $seconds [expr {$status ? ", exit status non-zero" : ""}]]
    launch
    incr ::running -1
}

proc run_folder {bench corner} {
    file join $::build $bench.$corner spec $bench $corner
}

proc complex_at {vector index} {
    list [lindex [dict get $vector re] $index] [lindex [dict get $vector im] $index]
}

# an fdnr cell's node capacitor from its netlist, 2 fF/um2
proc node_capacitor {k} {
    set path cells/fdnr$k.spice
    foreach words [statements [read_text $path]] {
        if {[lindex $words 0] eq "xcn"} {
            return [expr {2e-15 * [number [parameter $words w]] * [number [parameter $words l]]}]
        }
    }
    error "predistort: no node capacitor xcn in $path"
}

# the corner's solver model from its run
proc corner_model {corner top} {
    global long_um short_um
    set folder [run_folder arms $corner]
    set bench_folder [run_folder ac $corner]
    set rows [measure::read_table [file join $bench_folder ac.dat] 4]
    set freqs [measure::column $rows 0]
    set bench [measure::column $rows 1]
    set rows [measure::read_table [file join $folder ac.dat] 4]
    if {[measure::column $rows 0] ne $freqs} {
        error "predistort: the arms run and the ac bench at $corner are on different sweeps"
    }
    set probed [measure::column $rows 1]
    set names [dict keys [vectors]]
    set data [ladder::read_measurement [file join $folder arms.dat] $names]
    if {[dict get $data freqs] ne $freqs} {
        error "predistort: arms.dat and ac.dat of $corner are on different sweeps"
    }
    set v [dict get $data vectors]
    set code [expr {int([measure::printed [measure::read_prints [file join $folder run.log]] trim_code])}]
    set bench_code [expr {int([measure::printed [measure::read_prints [file join $bench_folder run.log]] trim_code])}]
    if {$code != $bench_code} {
        error "predistort: the arms run at $corner picked trim code $code, the ac bench $bench_code"
    }

    # lone devices at the point nearest 1 kHz
    set index 0
    foreach f $freqs {
        if {$f >= 1000.0} break
        incr index
    }
    set omega [expr {2.0 * acos(-1.0) * [lindex $freqs $index]}]
    foreach lone {long short switch open unit} {
        lassign [complex_at [dict get $v ${lone}_a] $index] ar ai
        lassign [complex_at [dict get $v ${lone}_b] $index] br bi
        set through($lone) [list $br $bi]
        set into($lone) [list [expr {-$ar}] [expr {-$ai}]]
    }
    foreach lone {switch_back open_back} {
        lassign [complex_at [dict get $v ${lone}_a] $index] ar ai
        lassign [complex_at [dict get $v ${lone}_b] $index] br bi
        set through($lone) [list $ar $ai]
        set into($lone) [list [expr {-$br}] [expr {-$bi}]]
    }
    foreach lone {long short switch} {
        lassign $through($lone) br bi
        if {$br <= 0} {
            error "predistort: the lone $lone device at $corner carries [format %.3g $br] A, no resistance"
        }
        set r($lone) [expr {1.0 / $br}]
        set c($lone) [expr {[lindex $into($lone) 1] / $omega}]
    }
    set unit [expr {[lindex $through(unit) 1] / $omega}]
    if {$unit <= 0} {
        error "predistort: the lone capacitor unit at $corner reads [format %.3g $unit] F"
    }
    set rho [expr {($r(long) - $r(short)) / ($long_um - $short_um)}]
    set alpha [expr {($c(long) - $c(short)) / ($long_um - $short_um)}]
    set resistor [dict create rho $rho gamma [expr {$r(long) - $rho * $long_um}] \
        alpha $alpha beta [expr {$c(long) - $alpha * $long_um}] switch $r(switch)]

    # each switch as a pi: its series admittance, and at each end what it loads the node with
    foreach lone {switch open switch_back open_back} state {on off on_b off_b} {
        lassign $into($lone) ir ii
        lassign $through($lone) tr ti
        dict set resistor ${state}_g [expr {$ir - $tr}]
        dict set resistor ${state}_c [expr {($ii - $ti) / $omega}]
    }
    lassign $through(open) tr ti
    dict set resistor off_series_g $tr
    dict set resistor off_series_c [expr {$ti / $omega}]

    # every ladder ground is vmid, and the source's too, so the arms are taken against it
    set vmid [dict get $v vmid]
    set arms [dict create]
    foreach k {2 4 6 8} {
        set across [dict create re [lmap a [dict get $v arm${k}_v re] m [dict get $vmid re] {expr {$a - $m}}] \
            im [lmap a [dict get $v arm${k}_v im] m [dict get $vmid im] {expr {$a - $m}}]]
        dict set arms $k [ladder::quotient $across [dict get $v arm${k}_i]]
    }
    set y [ladder::quotient [dict get $v buffer_i] [dict get $v buffer_v]]
    set h [ladder::quotient [dict get $v out] [dict get $v buffer_v]]
    set buffer [dict create y_re [dict get $y re] y_im [dict get $y im] h_re [dict get $h re] h_im [dict get $h im]]

    # each arm near its nominal D beside its node capacitor at 1 kHz, 1/(-w^2 D + j w cn) (rz is
    # a hundredth of cn's reactance there), and the buffer a follower
    foreach k {2 4 6 8} d $::trim::nominal_d {
        lassign [complex_at [dict get $arms $k] $index] zr zi
        set cn [node_capacitor $k]
        set gr [expr {-$omega * $omega * $d}]
        set gi [expr {$omega * $cn}]
        set ideal [expr {$gr / ($gr * $gr + $gi * $gi)}]
        if {$zr / $ideal < 0.5 || $zr / $ideal > 2.0} {
            error "predistort: arm $k at $corner reads [format %.4g $zr] ohm at 1 kHz against [format %.4g $ideal] for its nominal D beside [format %.3g $cn] F"
        }
    }
    lassign [complex_at $h $index] hr hi
    if {abs(20.0 * log10(hypot($hr, $hi))) > 0.1} {
        error "predistort: the output buffer's gain at $corner is [format %.3f [expr {20.0 * log10(hypot($hr, $hi))}]] dB"
    }

    set model [dict create freqs $freqs source_r 1000.0 code $code resistor $resistor \
        cap_scale 1.0 wire [dict get $top wire] arms $arms buffer $buffer rsw [dict get $top rsw] vmid $vmid]
    dict create model $model bench $bench probed $probed unit $unit code $code folder $folder \
        bench_folder $bench_folder resistor $resistor
}

proc pick {values keep} {
    lmap index $keep {lindex $values $index}
}

# the model on fewer points: every second up to 4 kHz and every third above
proc thinned {model} {
    set keep {}
    set index 0
    set freqs [dict get $model freqs]
    set last [expr {[llength $freqs] - 1}]
    foreach f $freqs {
        if {$index == 0 || $index == $last || ($f <= 4000.0 && $index % 2 == 0) || ($f > 4000.0 && $index % 3 == 0)} {
            lappend keep $index
        }
        incr index
    }
    set thin $model
    dict set thin freqs [pick $freqs $keep]
    foreach k {2 4 6 8} {
        foreach part {re im} {
            dict set thin arms $k $part [pick [dict get $model arms $k $part] $keep]
        }
    }
    foreach key {y_re y_im h_re h_im} {
        dict set thin buffer $key [pick [dict get $model buffer $key] $keep]
    }
    foreach part {re im} {
        dict set thin vmid $part [pick [dict get $model vmid $part] $keep]
    }
    return $thin
}

# element values from the fit's vector: log resistances and capacitances, gain in dB; ra and
# rb follow from the dc gain and ra cin = rb cout
proc fitted_values {x} {
    if {[info exists ::fixed_units]} {
        lassign $x rl1 rl3 rl5 rl7 rl2 rl4 rl6 gain_db
        lassign $::fixed_units cin cout
        set cin [expr {log($cin * $::unit_tt * 1e12)}]
        set cout [expr {log($cout * $::unit_tt * 1e12)}]
    } else {
        lassign $x rl1 rl3 rl5 rl7 rl2 rl4 rl6 cin cout gain_db
    }
    foreach name {rl1 rl3 rl5 rl7 rl2 rl4 rl6} {
        set $name [expr {exp([set $name])}]
    }
    set cin [expr {exp($cin) * 1e-12}]
    set cout [expr {exp($cout) * 1e-12}]
    set ratio [expr {$cin / $cout}]
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    set denominator [expr {$ratio - $gain * (1.0 + $ratio)}]
    if {$denominator <= 0} {
        return ""
    }
    set ra [expr {$gain * ($rl1 + $rl3 + $rl5 + $rl7) / $denominator}]
    dict create ra $ra rl1 $rl1 rl2 $rl2 rl3 $rl3 rl4 $rl4 rl5 $rl5 rl6 $rl6 rl7 $rl7 \
        rb [expr {$ratio * $ra}] cin $cin cout $cout
}

# the corner's figures, or "" where the response has none
proc corner_figures {values model} {
    if {[catch {ladder::figures [dict get $model freqs] [ladder::response $values $model]} figures]} {
        return ""
    }
    return $figures
}

# worst ripple of the three corners, with penalties outside the targets
proc cost {args} {
    global corners stop_min f3db_window gain_window
    incr ::evaluations
    set values [fitted_values $args]
    if {$values eq ""} {
        return 1e3
    }
    set worst 0.0
    set penalty 0.0
    foreach name {cin cout} {
        lassign [dict get $::units_bound $name] low high
        set units [expr {[dict get $values $name] / $::unit_tt}]
        set penalty [expr {$penalty + max(0.0, $low - $units) + max(0.0, $units - $high)}]
    }
    foreach corner $corners {
        set figures [corner_figures $values $::fit_model($corner)]
        if {$figures eq ""} {
            return 1e3
        }
        dict with figures {}
        set worst [expr {max($worst, $ripple_db)}]
        set penalty [expr {$penalty + max(0.0, $stop_min - $stop_db)}]
        lassign $gain_window low high
        set penalty [expr {$penalty + 10.0 * (max(0.0, $low - $pass_db) + max(0.0, $pass_db - $high))}]
        if {$corner eq "tt"} {
            lassign $f3db_window low high
            set penalty [expr {$penalty + (max(0.0, $low - $f3db_hz) + max(0.0, $f3db_hz - $high)) / 20.0}]
        }
    }
    expr {$worst + $penalty}
}

# top cell and deck
check_rtrim
set top [read_top]
file mkdir $build
if {!$reuse} {
    write_deck $top
    simulate
}
set simulated [clock milliseconds]

# each corner's model, and the solver against the bench with today's values
set unit_size [dict get $top unit_size]
foreach corner $corners {
    set run($corner) [corner_model $corner $top]
}
if {[dict get $run(tt) code] != 1} {
    error "predistort: tt picked trim code [dict get $run(tt) code]; its f-3dB window holds at code 1, the nominal r c"
}
set unit_tt [dict get $run(tt) unit]
set today [dict get $top values]
dict set today cin [expr {[dict get $top units cin] * $unit_tt}]
dict set today cout [expr {[dict get $top units cout] * $unit_tt}]
foreach corner $corners {
    set corner_model [dict get $run($corner) model]
    dict set corner_model cap_scale [expr {[dict get $run($corner) unit] / $unit_tt}]
    set model($corner) $corner_model
    set bench [dict get $run($corner) bench]
    set freqs [dict get $corner_model freqs]
    set bench_figures($corner) [ladder::figures $freqs $bench]
    set solved [ladder::response $today $corner_model]
    set today_figures($corner) [ladder::figures $freqs $solved]
    set match($corner) [ladder::deviation $freqs $solved $bench 20.0 [dict get $bench_figures($corner) f3db_hz]]
    puts [format "predistort: %s code %d, solver against the bench %.4f dB, 20 Hz to f-3dB" $corner [dict get $run($corner) code] $match($corner)]
    if {$match($corner) > $match_max} {
        set at 0.0
        foreach f $freqs g $solved r $bench {
            if {$f >= 20.0 && $f <= [dict get $bench_figures($corner) f3db_hz] && abs($g - $r) >= $match($corner)} {
                set at $f
            }
        }
        error "predistort: the solver misses the ac bench at $corner by [format %.4f $match($corner)] dB in the passband, at [format %.0f $at] Hz (at most $match_max)"
    }
    set probe($corner) [ladder::deviation $freqs [dict get $run($corner) probed] $bench 20.0 [lindex $freqs end]]
    puts [format "predistort: %s, the probed deck against the ac bench %.5f dB over the sweep" $corner $probe($corner)]
    if {$probe($corner) > 0.001} {
        error "predistort: the 0 V probes move the response at $corner by [format %.4f $probe($corner)] dB"
    }
    set fit_model($corner) [thinned $corner_model]
}

# nelder-mead from x, restarted from its own result with half the steps until a round gains
# less than 1e-4 on best, six rounds at most; returns the best x
proc refined {x scale best label} {
    for {set round 1} {$round <= 6} {incr round} {
        set result [math::optimize::nelderMead cost $x -scale $scale -ftol 1e-5 -maxiter 1200]
        set y [dict get $result y]
        puts [format "predistort: %s %d, %.4f after %d evaluations (%s)" $label $round $y $::evaluations [dict get $result status]]
        set improved [expr {$y < $best - 1e-4}]
        if {$y < $best} {
            set best $y
            set x [dict get $result x]
        }
        if {!$improved} break
        set scale [lmap s $scale {expr {$s / 2.0}}]
    }
    return $x
}

# the fit, from today's values
set gain_start [dict get $bench_figures(tt) pass_db]
set x [list]
foreach name {rl1 rl3 rl5 rl7 rl2 rl4 rl6} {
    lappend x [expr {log([dict get $today $name])}]
}
lappend x [expr {log([dict get $today cin] * 1e12)}] [expr {log([dict get $today cout] * 1e12)}] $gain_start
set scale [list 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.05 0.2]
set evaluations 0
set best [cost {*}$x]
puts [format "predistort: start, worst ripple with penalties %.4f" $best]
set x [refined $x $scale $best "round"]

# then the terminations rounded to whole units, and the rest fitted again around them
set continuous [fitted_values $x]
set fixed_units [lmap name {cin cout} {
    lassign [dict get $units_bound $name] low high
    expr {min($high, max($low, round([dict get $continuous $name] / $unit_tt)))}
}]
set x [lreplace $x 7 8]
set scale [list 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.1]
set best [cost {*}$x]
puts [format "predistort: terminations at %d and %d units, %.4f" {*}$fixed_units $best]
set x [refined $x $scale $best "whole units, round"]
set fitted [fitted_values $x]
set finished [clock milliseconds]

# figures on the whole sweep
foreach corner $corners {
    set freqs [dict get $model($corner) freqs]
    set predicted($corner) [ladder::figures $freqs [ladder::response $fitted $model($corner)]]
}

# the record
set commit [string trim [exec git rev-parse HEAD]]
set dirty [expr {[string trim [exec git status --porcelain -- cells benches tcl analysis]] ne "" ? " with uncommitted changes in cells, benches, tcl or analysis" : ""}]
set text "generated by analysis/predistort.tcl (make predistort); do not edit\n\n"
append text "source: commit $commit$dirty, $top_path\n"
foreach corner $corners {
    append text "arms run at $corner: [dict get $run($corner) folder] (trim code [dict get $run($corner) code])\n"
}
append text [format "time: %.0f s simulating, %.0f s fitting, %d solver evaluations%s\n" \
    [expr {($simulated - $started) / 1000.0}] [expr {($finished - $simulated) / 1000.0}] $evaluations \
    [expr {$reuse ? " (runs reused from an earlier make predistort)" : ""}]]
append text [format "terminations: cin 2 to %s and cout 1 to %s capacitor units; solver stopband at least %s dB\n" {*}$units_max $stop_min]
append text [format "probed deck against the ac bench over the sweep: %s\n" [join [lmap corner $corners {format "%s %.5f dB" $corner $probe($corner)}] ", "]]
append text [format "solver against the ac bench, 20 Hz to f-3dB: %s\n" [join [lmap corner $corners {format "%s %.4f dB" $corner $match($corner)}] ", "]]
append text "\nvalues (rtrim r in ohm at code 1, terminations in pF at tt)\n"
foreach name {ra rl1 rl2 rl3 rl4 rl5 rl6 rl7 rb} {
    append text [format "%-5s %12.5g   today %12.5g\n" $name [dict get $fitted $name] [dict get $today $name]]
}
foreach name {cin cout} {
    set units [expr {[dict get $fitted $name] / $unit_tt}]
    append text [format "%-5s %12.4f   today %12.4f   (%.3f units of %s x %s um)\n" $name \
        [expr {[dict get $fitted $name] * 1e12}] [expr {[dict get $today $name] * 1e12}] $units {*}$unit_size]
}
append text [format "gain  %12.3f dB (dc gain rb / (ra + rl1 + rl3 + rl5 + rl7 + rb))\n" [lindex $x end]]
append text "\nfigures from the solver (fitted; today's values in brackets, then the bench's own)\n"
append text [format "%-6s %18s %22s %18s %18s\n" corner "ripple dB" "f-3dB Hz" "stopband dB" "1 kHz gain dB"]
foreach corner $corners {
    set row [format "%-6s" $corner]
    foreach key {ripple_db f3db_hz stop_db pass_db} digits {3 1 1 3} {
        append row [format " %6.${digits}f (%.${digits}f, %.${digits}f)" [dict get $predicted($corner) $key] \
            [dict get $today_figures($corner) $key] [dict get $bench_figures($corner) $key]]
    }
    append text "$row\n"
}
append text "\nstopband from the solver differs from the transistors' by up to 5 dB either way near the nulls; judge it on transistors\n"
write_text $values_path $text
puts $text
