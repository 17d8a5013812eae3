# ripple and f-3dB of the filter of model taas at every trim code and corner, outside ci;
# each corner's model comes from the model bench's own run there, written under
# build/model_records
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require model

set out build/model_records
file mkdir $out
set corners {tt slow fast}
set codes {0 1 2 3}
set sweep "ac dec 200 200 20k\nwrdata ladder_model.dat vdb(out)"

# a missed row still leaves the run's decks, so only a missing model deck stops the records
set table {}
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
    set fh [open $path r]
    set deck [read $fh]
    close $fh

    # each code in turn; reset keeps the model but undoes the previous code
    set sweeps ""
    foreach code $codes {
        append sweeps "alterparam ft0_level=[expr {$code & 1}]\nalterparam ft1_level=[expr {$code >> 1}]\nreset\n"
        append sweeps "op\nlet vmid_err${code}_mv = (v(vmid) - v(avdd)/2)*1e3\nlet out_err${code}_mv = (v(out) - v(vmid))*1e3\n"
        append sweeps "print vmid_err${code}_mv out_err${code}_mv\nac dec 200 20 20k\nwrdata code$code.dat vdb(out)\n"
    }
    if {[string first $sweep $deck] < 0} {
        error "model records: the sweep of $path is not the expected one"
    }
    set fh [open [file join $dir records.sp] w]
    puts $fh [string map [list $sweep $sweeps] $deck]
    close $fh
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b records.sp >& records.log}]
    cd $here
    if {$failed} {
        error "model records: ngspice failed at $corner (see [file join $dir records.log])"
    }

    # a code whose operating point is off mid-supply is recorded as such, not measured
    set prints [measure::read_prints [file join $dir records.log]]
    foreach code $codes {
        if {abs([measure::printed $prints vmid_err${code}_mv]) > 50 || abs([measure::printed $prints out_err${code}_mv]) > 300} {
            lappend table [list $corner $code "" "" ""]
            continue
        }
        set rows [measure::read_table [file join $dir code$code.dat] 2]
        set freqs [measure::column $rows 0]
        set gains [measure::column $rows 1]
        set f3db [model::f3db $freqs $gains]
        set edge [expr {0.9 * $f3db}]
        set ripple [expr {[measure::band_extreme $freqs $gains 20.0 $edge max] - [measure::band_extreme $freqs $gains 20.0 $edge min]}]
        lappend table [list $corner $code $f3db $ripple [measure::at_freq $freqs $gains 1000.0]]
    }
}

set fh [open [file join $out summary.md] w]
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
close $fh
puts "model records, filter of model taas (make model-records):"
set fh [open [file join $out summary.md] r]
puts [read $fh]
close $fh
