# records of the filter of model taas outside ci, written under build/model_records: ripple
# and f-3dB at every trim code and corner, thd against input level, and a mismatch spread;
# each corner's model comes from the model bench's own run there
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require model

set out build/model_records
file mkdir $out
set corners {tt slow fast}
set codes {0 1 2 3}
set levels {50 100 200 300 400}
set samples 200
if {[llength $argv] > 0} {
    set samples [lindex $argv 0]
}
set sweep "ac dec 200 200 20k\nwrdata ladder_model.dat vdb(out)"
set source "vin src srcb dc 0 ac 1"

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc spit {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

# ngspice in a run folder; returns 1 when it exits non-zero, as a deck's failed check does,
# or when its operating point fell back to a transient one, which can settle the level
# shifters in a state that opens the ladder
proc spice {dir name} {
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    if {!$failed && [string first "Transient op started" [slurp [file join $dir $name.log]]] >= 0} {
        set failed 1
    }
    return $failed
}

# the first of the decks that runs clean, written as name.sp in dir; returns the
# index of that deck, or -1 when none does
proc solve {dir name decks} {
    set index 0
    foreach deck $decks {
        spit [file join $dir $name.sp] $deck
        if {![spice $dir $name]} {
            return $index
        }
        incr index
    }
    return -1
}

# the model deck with its sweep and source replaced; both must be there once
proc variant {deck control line} {
    foreach part [list $::sweep $::source] {
        set first [string first $part $deck]
        if {$first < 0 || [string first $part $deck [expr {$first + 1}]] >= 0} {
            error "model records: the model deck does not hold \"[lindex [split $part \n] 0]\" once"
        }
    }
    string map [list $::sweep $control $::source $line] $deck
}

# gmin stepping at slow, code 3 lands on a spurious solution of the kit's res_xhigh_po, in
# which one rbleed segment carries kilovolts and its voltage coefficient turns it into a
# negative resistance; source stepping reaches the normal point and changes no element
set stepping ".option gminsteps=0\n.control"

proc with_stepping {deck} {
    if {[llength [regexp -all -inline {(?n)^\.control$} $deck]] != 1} {
        error "model records: the model deck has no single .control line"
    }
    regsub {(?n)^\.control$} $deck $::stepping
}

# ripple, f-3dB and the 1 kHz gain of a wrdata file of vdb(out)
proc response {path} {
    set rows [measure::read_table $path 2]
    set freqs [measure::column $rows 0]
    set gains [measure::column $rows 1]
    set f3db [model::f3db $freqs $gains]
    set edge [expr {0.9 * $f3db}]
    set ripple [expr {[measure::band_extreme $freqs $gains 20.0 $edge max] - [measure::band_extreme $freqs $gains 20.0 $edge min]}]
    list $f3db $ripple [measure::at_freq $freqs $gains 1000.0]
}

# thd, gain, growth and residual over the last four periods of a linearized 1 kHz run,
# which must stay within 1 V of vmid throughout
proc sine {path} {
    set f0 1000.0
    set rows [measure::read_table $path 6]
    foreach row $rows {
        if {abs([lindex $row 1] - [lindex $row 5]) > 1.0} {
            error "model records: out leaves vmid by more than 1 V at [lindex $row 0] s in $path"
        }
    }
    set window [measure::last_periods $rows $f0 4]
    set times [measure::column $window 0]
    set output [measure::column $window 1]
    set input [measure::column $window 3]
    set gain [expr {20.0 * log10([measure::harmonic $times $output $f0 1] / [measure::harmonic $times $input $f0 1])}]
    if {$gain < -12.0 || $gain > -6.0} {
        error "model records: 1 kHz gain of [format %.2f $gain] dB in $path, outside -12 to -6 dB"
    }
    set all [measure::column $rows 0]
    list [measure::thd $times $output $f0] $gain [model::growth $all [measure::column $rows 1] $f0] \
        [model::residual $times $output $f0]
}

set table {}
set thd {}
set notes {}
foreach corner $corners {
    set run [file join $out $corner]
    file delete -force $run
    if {[catch {exec signoff sim signoff/ladder.toml model --corner $corner --samples 0 --out $run >@ stdout 2>@ stderr}]} {
        puts "the model bench at $corner missed its row or failed"
    }
    set dir [file join $run spec model $corner]
    set path [file join $dir ladder_model.sp]
    if {![file readable $path]} {
        error "model records: no model deck at $corner ($path)"
    }
    set plain [slurp $path]
    set deck [with_stepping $plain]
    set cells_path [file normalize [file join $dir model_cells.spice]]
    if {[string first $cells_path $deck] < 0} {
        error "model records: $path does not include $cells_path"
    }

    # each code in turn; reset keeps the model but undoes the previous code
    set sweeps ""
    foreach code $codes {
        append sweeps "alterparam ft0_level=[expr {$code & 1}]\nalterparam ft1_level=[expr {$code >> 1}]\nreset\n"
        append sweeps "op\nlet vmid_err${code}_mv = (v(vmid) - v(avdd)/2)*1e3\nlet out_err${code}_mv = (v(out) - v(vmid))*1e3\n"
        append sweeps "print vmid_err${code}_mv out_err${code}_mv\nac dec 200 20 20k\nwrdata code$code.dat vdb(out)\n"
    }
    if {[solve $dir records [list [variant $deck $sweeps $source] [variant $plain $sweeps $source]]] < 0} {
        error "model records: ngspice failed at $corner (see [file join $dir records.log])"
    }

    # a code whose operating point is off mid-supply is recorded as such, not measured
    set prints [measure::read_prints [file join $dir records.log]]
    foreach code $codes {
        if {abs([measure::printed $prints vmid_err${code}_mv]) > 50 || abs([measure::printed $prints out_err${code}_mv]) > 300} {
            lappend table [list $corner $code "" "" ""]
            continue
        }
        lappend table [list $corner $code {*}[response [file join $dir code$code.dat]]]
    }

    # the fitted zero makes ym rise above 1/tau, so the transient runs take the card with
    # the zero folded into the pole
    set card [lsearch -inline -regexp [split [slurp $cells_path] \n] {^\.model taa_model }]
    if {![regexp {\stau=(\S+)} $card -> tau] || ![regexp {\somega_c=(\S+)} $card -> omega_c]} {
        error "model records: no tau or omega_c on the model card at $corner"
    }
    set folded [model::folded_tau $tau $omega_c]
    spit [file join $dir folded_cells.spice] [model::set_card [slurp $cells_path] [list tau $folded omega_c 1e15]]
    set folded_decks {}
    foreach text [list $plain $deck] {
        lappend folded_decks [string map [list $cells_path [file normalize [file join $dir folded_cells.spice]]] $text]
    }
    dict set notes $corner fold [list $tau $omega_c $folded]

    # the fitted card without a signal, for 5 us; its growth is recorded, not judged
    if {$corner eq "tt"} {
        set control "save v(xdut.xf2.vd)\ntran 0.05u 5u 0 0.05u\nlet outmax = vecmax(abs(v(out) - v(vmid)))\n"
        append control "let vdmax = vecmax(abs(v(xdut.xf2.vd) - v(vmid)))\nprint outmax vdmax\n"
        if {[solve $dir fitted_quiet [lmap text [list $plain $deck] {variant $text $control "vin src srcb dc 0"}]] < 0} {
            error "model records: ngspice failed on the quiet run at $corner"
        }
        set prints [measure::read_prints [file join $dir fitted_quiet.log]]
        dict set notes $corner quiet [list [measure::printed $prints outmax] [measure::printed $prints vdmax]]

        set control "ac dec 200 20 20k\nwrdata folded_ac.dat vdb(out)"
        if {[solve $dir folded_ac [lmap text $folded_decks {variant $text $control $source}]] < 0} {
            error "model records: ngspice failed on the folded ac run at $corner"
        }
        dict set notes $corner fitted_ac [response [file join $dir code1.dat]]
        dict set notes $corner folded_ac [response [file join $dir folded_ac.dat]]
    }

    # thd at code 1 against level at tt, at full scale elsewhere. The sine's onset leaves a
    # tail of the bleeds' low poles, about 1.9 ms at slow, which leaks into every harmonic,
    # so slow runs 30 ms where the others run 12 ms
    set corner_levels [expr {$corner eq "tt" ? $levels : [lindex $levels end]}]
    set stop [expr {$corner eq "slow" ? "30m" : "12m"}]
    foreach level $corner_levels {
        set name thd_$level
        set control "save v(in)\ntran 2u $stop 0 2u\nlinearize v(out) v(in) v(vmid)\nwrdata $name.dat v(out) v(in) v(vmid)"
        set line "vin src srcb dc 0 sin(0 [expr {$level / 2000.0}] 1k)"
        if {[solve $dir $name [lmap text $folded_decks {variant $text $control $line}]] < 0} {
            error "model records: ngspice failed on $name at $corner (see [file join $dir $name.log])"
        }
        lappend thd [list $corner $level {*}[sine [file join $dir $name.dat]]]
    }
}

set fh [open [file join $out thd_level.dat] w]
foreach row $thd {
    if {[lindex $row 0] eq "tt"} {
        puts $fh [format "%d %.6g" [lindex $row 1] [lindex $row 2]]
    }
}
close $fh

# mismatch at tt, code 1, the fitted card from the tt run. Each sample tries gmin stepping
# first, which costs half the time of source stepping, then source stepping; a sample that
# fails both, or whose 1 kHz gain is off, is counted and not measured.
set dir [file join $out tt spec model tt]
set mismatch [file join $out mismatch]
file delete -force $mismatch
file mkdir $mismatch
file copy [file join $dir taa.osdi] [file join $dir .spiceinit] $mismatch
set header_path [file normalize [file join $dir header.spice]]
set plain [slurp [file join $dir ladder_model.sp]]
if {[string first $header_path $plain] < 0} {
    error "model records: the tt model deck does not include $header_path"
}
set header [slurp $header_path]
set f3dbs {}
set ripples {}
set failed {}
set stepped {}
for {set seed 1} {$seed <= $samples} {incr seed} {
    spit [file join $mismatch header_$seed.spice] [model::mismatch_header $header $seed]
    set control "ac dec 200 20 20k\nwrdata sample_$seed.dat vdb(out)"
    set result ""
    foreach deck [list $plain [with_stepping $plain]] {
        set text [string map [list $header_path [file normalize [file join $mismatch header_$seed.spice]]] $deck]
        spit [file join $mismatch sample_$seed.sp] [variant $text $control $source]
        if {[spice $mismatch sample_$seed]} continue
        if {[catch {response [file join $mismatch sample_$seed.dat]} figures]} continue
        if {[lindex $figures 2] < -12.0 || [lindex $figures 2] > -6.0} continue
        set result $figures
        if {$deck ne $plain} {
            lappend stepped $seed
        }
        break
    }
    if {$result eq ""} {
        lappend failed $seed
        continue
    }
    lappend f3dbs [lindex $result 0]
    lappend ripples [lindex $result 1]
    file delete [file join $mismatch sample_$seed.dat] [file join $mismatch header_$seed.spice]
}
set f3db_spread [model::spread $f3dbs]
set ripple_spread [model::spread $ripples]
if {[dict get $f3db_spread sigma] == 0.0} {
    error "model records: every mismatch sample gave the same f-3dB, so the kit's mismatch was not drawn"
}

# summary
set fh [open [file join $out summary.md] w]
puts $fh "## Trim codes and corners\n"
puts $fh "| Corner | Trim code | f-3dB (Hz) | Ripple, 20 Hz to 0.9 f-3dB (dB) | Gain at 1 kHz (dB) |"
puts $fh "|---|---|---|---|---|"
foreach row $table {
    lassign $row corner code f3db ripple pass
    if {$f3db eq ""} {
        puts $fh "| $corner | $code | no operating point: out or vmid off mid-supply | | |"
    } else {
        puts $fh [format "| %s | %d | %.0f | %.2f | %.2f |" $corner $code $f3db $ripple $pass]
    }
}
puts $fh "\nThe operating points of these runs are taken by source stepping. The other runs try gmin stepping first and source stepping after it, and a run whose operating point falls back to a transient one is not used."

puts $fh "\n## Transient form of the model\n"
lassign [dict get $notes tt quiet] outmax vdmax
puts $fh [format "With the fitted card and no signal, out left vmid by up to %.3g V and vd of D2 by up to %.3g V within 5 us at tt." $outmax $vdmax]
puts $fh "The transient runs use the card with the zero folded into the pole (tau less 1/omega_c, no zero).\n"
puts $fh "| Corner | tau (us) | omega_c (rad/s) | Folded tau (us) |"
puts $fh "|---|---|---|---|"
foreach corner $corners {
    lassign [dict get $notes $corner fold] tau omega_c folded
    puts $fh [format "| %s | %.4f | %.4g | %.4f |" $corner [expr {$tau * 1e6}] $omega_c [expr {$folded * 1e6}]]
}
lassign [dict get $notes tt fitted_ac] f3db_fitted ripple_fitted
lassign [dict get $notes tt folded_ac] f3db_folded ripple_folded
puts $fh [format "\nAt tt, code 1, the folded card gives f-3dB %.0f Hz and ripple %.2f dB, against %.0f Hz and %.2f dB with the fitted card." \
    $f3db_folded $ripple_folded $f3db_fitted $ripple_fitted]

puts $fh "\n## THD against input level, code 1\n"
puts $fh "| Corner | Input (mVpp) | THD (%) | Gain at 1 kHz (dB) | Growth (%) | Residual (%) |"
puts $fh "|---|---|---|---|---|---|"
foreach row $thd {
    lassign $row corner level value gain growth residual
    set bound [expr {$residual * 100.0 > $value ? " (bound)" : ""}]
    puts $fh [format "| %s | %d | %.4f%s | %.2f | %.4f | %.4f |" $corner $level $value $bound $gain [expr {100.0 * $growth}] [expr {100.0 * $residual}]]
}
puts $fh "\nGrowth is the change of the 1 kHz output from the first two of the last four periods to the last two."
puts $fh "Residual is what is left of those four periods after the mean and ten harmonics, against the fundamental."
puts $fh "A THD below its residual is marked as a bound, because the settling tail can leak into the harmonics."

puts $fh "\n## Mismatch at tt, code 1\n"
puts $fh "| Figure | Mean | Sigma | Min | Max |"
puts $fh "|---|---|---|---|---|"
puts $fh [format "| f-3dB (Hz) | %.1f | %.1f | %.1f | %.1f |" {*}[dict values $f3db_spread]]
puts $fh [format "| Ripple (dB) | %.3f | %.3f | %.3f | %.3f |" {*}[dict values $ripple_spread]]
puts $fh "\n[llength $f3dbs] of $samples samples measured (seeds 1 to $samples)."
if {[llength $stepped] > 0} {
    puts $fh "Samples whose operating point needed source stepping: [join $stepped {, }]."
}
if {[llength $failed] > 0} {
    puts $fh "Samples with no valid operating point by either method, or a 1 kHz gain outside -12 to -6 dB: [join $failed {, }]."
}
close $fh

puts "model records, filter of model taas (make model-records):"
puts [slurp [file join $out summary.md]]
