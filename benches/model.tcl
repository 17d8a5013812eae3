lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require model

set dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set fdnr_cells {fdnr2 fdnr4 fdnr6 fdnr8}

# the drawn degeneration capacitor, 24 pF as a 109.5 um square; the model takes its cs from
# a lone mim of this size at the corner, never from the cell, so a slip in the cell's cs
# moves the transistors and not the model
set cs_side 109.5

# fit and check frequencies of ym, and the ladder sweep
set fit_low 1000.0
set fit_check 2000.0
set fit_high 3000.0
set sweep "ac dec 200 200 20k"

# ngspice on a deck in the run folder; a failed run or an error in its log fails
proc ngspice {name text} {
    set deck [file join $::dir $name.sp]
    set log [file join $::dir $name.log]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    set fh [open [file join $::dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    set here [pwd]
    cd $::dir
    set failed [catch {exec ngspice -b $name.sp >& $name.log}]
    cd $here
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        if {[string match "error: *" $line]} {
            puts $line
        }
    }
    if {$failed} {
        error "model: ngspice failed on $deck (see $log)"
    }
    foreach pattern {{(?i)\merror\M} {(?i)simulation interrupted} {(?i)no such vector} {(?i)not available}} {
        if {[regexp $pattern $text match]} {
            error "model: ngspice reported \"$match\" on $deck (see $log)"
        }
    }
    return $log
}

proc within {name value low high} {
    if {$value < $low || $value > $high} {
        error "model: $name = [format %.4g $value] is outside $low to $high"
    }
}

# the verilog-a taa, compiled into the run folder
set osdi [file join $dir taa.osdi]
file delete $osdi
if {[catch {exec openvaf va/taa.va -o $osdi 2>@1} message] || ![file exists $osdi]} {
    error "model: openvaf did not compile va/taa.va: $message"
}

# taa block on its own bias cell, inputs and output held at mid-supply
set log [ngspice taa_block "TAA block at the corner, for the model's parameters
.include $header
.include $netlist
vsup avdd 0 {vdd}
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 0
vinn inn cm dc 0 ac 0
vout out cm dc 0 ac 0
xbias ib u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 avdd 0 bias
ru1 avdd u1 1meg
ru2 avdd u2 1meg
ru3 avdd u3 1meg
ru4 avdd u4 1meg
ru5 avdd u5 1meg
ru6 avdd u6 1meg
ru7 avdd u7 1meg
ru8 avdd u8 1meg
ru9 avdd u9 1meg
ru10 avdd u10 1meg
vtaa avdd avddt 0
xdut inp inn out ib avddt 0 a1 a2 taa
xwells a1 a2 avddt wells
xcs cref 0 sky130_fd_pr__cap_mim_m3_1 w=$cs_side l=$cs_side
vcref cref 0 dc 0 ac 1
.control
set num_threads=1
op
let ifollow1_na = @m.xdut.xd1.msky130_fd_pr__nfet_g5v0d10v5\[id\]*1e9
let ifollow2_na = @m.xdut.xd2.msky130_fd_pr__nfet_g5v0d10v5\[id\]*1e9
let itaa_ua = i(vtaa)*1e6
let iout_na = i(vout)*1e9
print ifollow1_na ifollow2_na itaa_ua iout_na

alter vinp acmag=1
ac lin 3 $fit_low $fit_high
let ratio = -i(vout)/(2*i(vcref))
let yin = -i(vinp)
let cs_pf = abs(i(vcref)\[0\])/(2*pi*real(frequency\[0\]))*1e12
let f_low = real(frequency\[0\])
let f_check = real(frequency\[1\])
let f_high = real(frequency\[2\])
let ratio_low_re = real(ratio\[0\])
let ratio_low_im = imag(ratio\[0\])
let ratio_check_re = real(ratio\[1\])
let ratio_check_im = imag(ratio\[1\])
let ratio_high_re = real(ratio\[2\])
let ratio_high_im = imag(ratio\[2\])
let yinp_re = real(yin\[0\])
let yinp_im = imag(yin\[0\])
print cs_pf f_low f_check f_high ratio_low_re ratio_low_im ratio_check_re ratio_check_im ratio_high_re ratio_high_im yinp_re yinp_im

alter vinp acmag=0
alter vinn acmag=1
ac lin 3 $fit_low $fit_high
let ratio_n = -i(vout)/(2*i(vcref))
let yin = -i(vinn)
let ratio_inn_re = real(ratio_n\[0\])
let ratio_inn_im = imag(ratio_n\[0\])
let yinn_re = real(yin\[0\])
let yinn_im = imag(yin\[0\])
print ratio_inn_re ratio_inn_im yinn_re yinn_im

alter vinn acmag=0
alter vout acmag=1
ac lin 3 $fit_low $fit_high
let yout = -i(vout)
let yout_re = real(yout\[0\])
let yout_im = imag(yout\[0\])
print yout_re yout_im
.endc
.end"]
set prints [measure::read_prints $log]
proc value {name} {
    measure::printed $::prints $name
}

# operating point and ym at 1 khz against 2 s cs, so that a dead block fails here
foreach name {ifollow1_na ifollow2_na} {
    within $name [value $name] 50 1000
}
within itaa_ua [value itaa_ua] 0.5 5
within cs_pf [value cs_pf] 15 35
within f_low [value f_low] [expr {0.999 * $fit_low}] [expr {1.001 * $fit_low}]
within f_check [value f_check] [expr {0.999 * $fit_check}] [expr {1.001 * $fit_check}]
within f_high [value f_high] [expr {0.999 * $fit_high}] [expr {1.001 * $fit_high}]
set ym_low [expr {hypot([value ratio_low_re], [value ratio_low_im])}]
within ym_1k_ratio $ym_low 0.8 1.25
set inn_sum [expr {hypot([value ratio_low_re] + [value ratio_inn_re], [value ratio_low_im] + [value ratio_inn_im])}]
within ym_inn_mismatch [expr {$inn_sum / $ym_low}] 0 0.1

# the macromodel's parameters
set inp [model::admittance $fit_low [value yinp_re] [value yinp_im]]
set inn [model::admittance $fit_low [value yinn_re] [value yinn_im]]
set output [model::admittance $fit_low [value yout_re] [value yout_im]]
set cs [expr {[value cs_pf] * 1e-12}]
set ci [expr {([dict get $inp c] + [dict get $inn c]) / 2.0}]
set gi [expr {([dict get $inp g] + [dict get $inn g]) / 2.0}]
set co [dict get $output c]
set go [dict get $output g]
set fit [model::fit_ym $fit_low [value ratio_low_re] [value ratio_low_im] \
    $fit_high [value ratio_high_re] [value ratio_high_im]]
set tau [dict get $fit tau]
set omega_c [dict get $fit omega_c]

# the extraction's sanity: small parasitics, the lag's pole and the zero far above the band,
# and the fitted phase of ym on the block's own at the check frequency; its magnitude is
# the drawn cs by construction, which the ladders judge
within ci_ff [expr {$ci * 1e15}] 0 1000
within gi_ns [expr {$gi * 1e9}] -10 10
within co_ff [expr {$co * 1e15}] 0 1000
within go_ns [expr {$go * 1e9}] 0 100
within tau_us [expr {$tau * 1e6}] 0 20
within omega_c_abs [expr {abs($omega_c)}] [expr {2.0 * acos(-1.0) * 30e3}] inf
lassign [model::ym_ratio $fit_check $tau $omega_c] check_re check_im
set phase_error [expr {atan2($check_im, $check_re) - atan2([value ratio_check_im], [value ratio_check_re])}]
set magnitude_error [expr {hypot($check_re, $check_im) / hypot([value ratio_check_re], [value ratio_check_im]) - 1.0}]
within ym_2k_phase_error_mrad [expr {1e3 * $phase_error}] -3 3

puts [format "ifollow1_na = %.6g" [value ifollow1_na]]
puts [format "ifollow2_na = %.6g" [value ifollow2_na]]
puts [format "itaa_ua = %.6g" [value itaa_ua]]
puts [format "cs_pf = %.6g" [expr {$cs * 1e12}]]
puts [format "ym_1k_ratio = %.6g" $ym_low]
puts [format "ci_ff = %.6g" [expr {$ci * 1e15}]]
puts [format "gi_ps = %.6g" [expr {$gi * 1e12}]]
puts [format "co_ff = %.6g" [expr {$co * 1e15}]]
puts [format "go_ps = %.6g" [expr {$go * 1e12}]]
puts [format "tau_us = %.6g" [expr {$tau * 1e6}]]
puts [format "omega_c_rad_s = %.6g" $omega_c]
puts [format "ym_2k_phase_error_mrad = %.6g" [expr {$phase_error * 1e3}]]
puts [format "ym_2k_magnitude_error_pct = %.6g" [expr {$magnitude_error * 100}]]

# the model netlist: every taa a verilog-a instance, the well junctions already in the
# block's ci and ym. A drawn fdnr keeps its extracted passives, switches and wiring, and
# loses the devices of its two taas, which the model instances replace.
set fh [open $netlist r]
set cells [read $fh]
close $fh
set taa_fets 0
foreach line [model::subckt_lines $cells taa] {
    if {[regexp {^\s*x.*fet} [string tolower $line]]} {
        incr taa_fets
    }
}
set text [model::drop_subckts $cells {taa wells}]
foreach cell $fdnr_cells {
    set lines [model::subckt_lines $text $cell]
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] eq "x" && [lindex $words end] eq "taa"} {
            lappend instances $line
        }
    }
    if {[llength $instances] > 0} {
        continue
    }

    # extracted: the taa instances and the net names come from the schematic
    set fh [open [file join cells $cell.spice] r]
    set schematic [read $fh]
    close $fh
    set schematic_nets {}
    foreach line [lrange [model::subckt_lines $schematic $cell] 1 end-1] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        set pins [model::terminals $words]
        if {[lindex $words end] eq "taa"} {
            lappend instances $line
            set pins [lrange $pins 0 end-2]
        }
        lappend schematic_nets {*}$pins
    }
    if {[llength $instances] != 2} {
        error "model: $cell has [llength $instances] taa instances in its schematic"
    }
    set result [model::replace_flat $lines $instances {6 7} [lsort -unique $schematic_nets]]
    dict for {instance count} [dict get $result transistors] {
        if {$count < $taa_fets} {
            error "model: $count transistors of $cell.$instance found in its extraction, against $taa_fets in the taa"
        }
        puts "replaced $count extracted transistors of $cell.$instance"
    }
    set text [model::drop_subckts $text $cell]
    append text \n [join [dict get $result lines] \n] \n
}
append text "
.subckt taa inp inn out ib avdd avss a1 a2
ntaa inp inn out avdd avss taa_model
.ends taa
.subckt wells a1 a2 avdd
.ends wells
.model taa_model taa_va cs=$cs tau=$tau omega_c=$omega_c ci=$ci gi=$gi co=$co go=$go
"
set model_netlist [file join $dir model_cells.spice]
set fh [open $model_netlist w]
puts $fh $text
close $fh

# the fixture with its includes typed in, because ngspice runs in the run folder
proc typed_in {path} {
    set fh [open $path r]
    set text ""
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> part]} {
            append text [typed_in $part]
        } else {
            append text $line \n
        }
    }
    close $fh
    return $text
}
set fixture [typed_in benches/fixture.inc]

# operating point checks: vmid at mid-supply, out on vmid, every fdnr node and vd near vmid
set nodes {d2 d4 d6 d8}
set save "save v(out) v(vmid) v(avdd) i(vavdd)"
set checks "op\nlet idd_ua = -i(vavdd)*1e6\nlet vmid_err_mv = (v(vmid) - v(avdd)/2)*1e3\nlet out_err_mv = (v(out) - v(vmid))*1e3\nprint idd_ua vmid_err_mv out_err_mv\n"
append checks "if abs(vmid_err_mv) > 50\n  echo error: vmid sits \$&vmid_err_mv mV from mid-supply\n  quit 1\nend\n"
append checks "if abs(out_err_mv) > 300\n  echo error: out sits \$&out_err_mv mV from vmid\n  quit 1\nend\n"
foreach node $nodes {
    set number [string range $node 1 end]
    foreach net [list xdut.$node xdut.xf$number.vd] {
        append save " v($net)"
        append checks "let offset = (v($net) - v(vmid))*1e3\n"
        append checks "if abs(offset) > 300\n  echo error: $net sits \$&offset mV from vmid\n  quit 1\nend\n"
    }
}

# both ladders at trim code 1, from the same fixture
foreach {name cells_file load} [list transistor $netlist "" model $model_netlist "pre_osdi taa.osdi"] {
    set log [ngspice ladder_$name "filter of $name taas, ac at trim code 1
.include $header
.include $cells_file
$fixture
vin src srcb dc 0 ac 1
rtester test 0 1g
ctester test 0 10p
.control
set num_threads=1
$load
$save
$checks
$sweep
wrdata ladder_$name.dat vdb(out)
.endc
.end"]
    set op [measure::read_prints $log]
    puts [format "%s_idd_ua = %.6g" $name [measure::printed $op idd_ua]]
}
if {[measure::printed [measure::read_prints [file join $dir ladder_transistor.log]] idd_ua] < 9.9} {
    error "model: the transistor filter draws too little current"
}

# the filter of model taas must also be stable in transient, or its ac is the linearization
# of a circuit that does not exist: a 10 mV input step, and out must stay within 50 mV of
# vmid for 30 us (the step itself moves out by under 10 mV; an oscillation of the fitted
# card with its zero reached 1.8 V within 5 us)
set log [ngspice ladder_model_step "filter of model taas, a 10 mV input step at trim code 1
.include $header
.include $model_netlist
$fixture
vin src srcb dc 0 pulse(0 10m 1u 100n 100n 1 2)
rtester test 0 1g
ctester test 0 10p
.control
set num_threads=1
pre_osdi taa.osdi
$save
$checks
tran 20n 30u
let out_dev = abs(v(out) - v(vmid))
let step_peak_mv = vecmax(out_dev) * 1e3
print step_peak_mv
.endc
.end"]
set step_peak [measure::printed [measure::read_prints $log] step_peak_mv]
puts [format "model_step_peak_mv = %.6g" $step_peak]
within model_step_peak_mv $step_peak 0 50

# figures
set rows [measure::read_table [file join $dir ladder_transistor.dat] 2]
set transistor_pass [measure::at_freq [measure::column $rows 0] [measure::column $rows 1] 1000.0]
set transistor_f3db [model::f3db_file [file join $dir ladder_transistor.dat]]
set rows [measure::read_table [file join $dir ladder_model.dat] 2]
set model_pass [measure::at_freq [measure::column $rows 0] [measure::column $rows 1] 1000.0]
set model_f3db [model::f3db_file [file join $dir ladder_model.dat]]
puts [format "pass_transistor_db = %.6g" $transistor_pass]
puts [format "pass_model_db = %.6g" $model_pass]
puts [format "f3db_transistor_hz = %.6g" $transistor_f3db]
puts [format "f3db_model_hz = %.6g" $model_f3db]
puts [format "f3db_err_pct = %.6g" [model::error_pct $model_f3db $transistor_f3db]]
