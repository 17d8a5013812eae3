lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require sequence

set root [pwd]
set dir $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "sequence: $message"
    exit 1
}

proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# the logic threshold from the corner's own vddl
if {![regexp -line {^\.param vddl=(\S+)} [read_file $env(SIGNOFF_HEADER)] -> vddl] || ![string is double -strict $vddl]} {
    fail "no vddl in $env(SIGNOFF_HEADER)"
}

# the sequencer for the icarus bridge; the rtl has no timescale of its own, and under
# icarus's default unit of 1 s the bridge never advances the logic within the run
write_file [file join $dir timescale.v] "`timescale 1ns/1ps\n"
if {[catch {exec iverilog -g2012 -o [file join $dir sequencer] [file join $dir timescale.v] \
        [file join $root rtl sequencer.sv] 2>@1} message]} {
    fail "iverilog failed on rtl/sequencer.sv: $message"
}

# the fixture with its includes typed in, since ngspice runs in the run folder; the
# sequencer takes over the select drivers of dut.inc and keeps their 1 kohm
set dropped 0
proc typed_in {path} {
    set text ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> part]} {
            append text [typed_in $part]
        } elseif {[regexp {^vsel[0-3]\s} $line]} {
            incr ::dropped
        } else {
            append text $line \n
        }
    }
    return $text
}
set fixture [typed_in benches/fixture.inc]
if {$dropped != 4 || [llength [regexp -all -inline -line {^rsel[0-3] sel[0-3]_s sel[0-3] } $fixture]] != 4} {
    fail "benches/fixture.inc no longer drives sel0 to sel3 as four sources through resistors"
}

# the tick starts at 0.1 ms, reset lifts at 0.3 ms, start is high from 1.5 to 3.5 ms;
# d_cosim takes inputs and outputs in port order, a vector's highest bit first
set period [expr {1.0 / 1024}]
set deck "test-mode sequence of the filter with the sequencer through d_cosim
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$fixture
vin src srcb dc 0

* the tester holds the test pin 0.1 V above mid-supply through 1 mohm
vtester tester 0 {vdd/2 + 0.1}
rtester tester test 1meg

* logic inputs from the bench; the tick's 1 us edges reach only the sequencer, and
* faster ones cost more time steps at each edge than the rest of the run
vtick tick_in 0 pulse(0 {vddl} 100u 1u 1u [expr {$period / 2 - 1e-6}] $period)
vreset reset_in 0 pwl(0 0 300u 0 300.02u {vddl})
vstart start_in 0 pwl(0 0 1.5m 0 1.50002m {vddl} 3.5m {vddl} 3.50002m 0)
ainputs \[tick_in reset_in start_in\] \[tick rst_n start\] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
asequencer \[tick rst_n start\] \[sel3_d sel2_d sel1_d sel0_d busy_d\] sequencer
.model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"sequencer\"\] delay=1n
aoutputs \[sel3_d sel2_d sel1_d sel0_d busy_d\] \[sel3_s sel2_s sel1_s sel0_s busy_s\] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
rbusy busy_s 0 1meg

.control
set num_threads=1
save v(start_in) v(busy_s) v(sel0) v(sel1) v(sel2) v(sel3) v(test) v(vmid) v(avdd) i(vavdd)
save v(xdut.d2) v(xdut.d4) v(xdut.d6) v(xdut.d8)
tran 10u 86m 0 50u
let test_mid = v(test) - v(vmid)
let d2_mid = v(xdut.d2) - v(vmid)
let d4_mid = v(xdut.d4) - v(vmid)
let d6_mid = v(xdut.d6) - v(vmid)
let d8_mid = v(xdut.d8) - v(vmid)
let idd = -i(vavdd)
set wr_singlescale
wrdata sequence.dat v(start_in) v(busy_s) v(sel0) v(sel1) v(sel2) v(sel3) test_mid d2_mid d4_mid d6_mid d8_mid
wrdata supply.dat idd v(avdd) v(vmid)
rusage all
.endc
.end
"
write_file [file join $dir sequence.sp] $deck
write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

cd $dir
set failed [catch {exec ngspice -b sequence.sp >& sequence.log}]
set log [read_file sequence.log]
cd $root
if {$failed} {
    fail "ngspice failed (see [file join $dir sequence.log])"
}
foreach pattern {{(?i)\merror\M} {(?i)simulation interrupted} {(?i)no such vector} {(?i)time reversal} {(?i)timestep too small}} {
    if {[regexp $pattern $log match]} {
        fail "ngspice reported \"$match\" (see [file join $dir sequence.log])"
    }
}

# operating point before start: the filter's current within a factor of 2 of its
# 19.8 uA, vmid at mid-supply, every fdnr node within 50 mV of vmid
set supply [measure::read_table [file join $dir supply.dat] 4]
set times [measure::column $supply 0]
set idd_ua [expr {1e6 * [sequence::mean $times [measure::column $supply 1] 0.5e-3 1.5e-3]}]
set avdd [sequence::mean $times [measure::column $supply 2] 0.5e-3 1.5e-3]
set vmid_mv [expr {1e3 * ([sequence::mean $times [measure::column $supply 3] 0.5e-3 1.5e-3] - $avdd / 2)}]
if {$idd_ua < 9.9 || $idd_ua > 39.6} {
    fail [format "the filter draws %.3g uA" $idd_ua]
}
if {abs($vmid_mv) > 50} {
    fail [format "vmid sits %.3g mV from mid-supply" $vmid_mv]
}
set rows [measure::read_table [file join $dir sequence.dat] 12]
foreach number {2 4 6 8} index {8 9 10 11} {
    set offset_mv [expr {1e3 * [sequence::mean [measure::column $rows 0] [measure::column $rows $index] 0.5e-3 1.5e-3]}]
    if {abs($offset_mv) > 50} {
        fail [format "fdnr node d%d sits %.3g mV from vmid" $number $offset_mv]
    }
}

if {[catch {sequence::visits $rows [expr {$vddl / 2}]} result]} {
    puts stderr $result
    exit 1
}
foreach number {2 4 6 8} {
    set shifts [dict get $result d$number]
    if {[string is list $shifts] && [llength $shifts] == 4} {
        set shifts [join [lmap shift $shifts { format %.4f $shift }]]
    }
    puts "d$number selected, shifts of d2 to d8 over the test offset: $shifts"
}
puts [format "idd_ua = %.4g" $idd_ua]
puts [format "vmid_mv = %.4g" $vmid_mv]
puts [format "offset_mv = %.4g" [dict get $result offset_mv]]
if {[regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds]} {
    puts "analysis_s = $seconds"
}
if {[regexp -line {Accepted timepoints = (\S+)} $log -> points]} {
    puts "timepoints = $points"
}
puts "visited = [dict get $result visited]"
puts [format "test_ms = %.4f" [dict get $result test_ms]]
