lappend auto_path [file join [file dirname [info script]] .. tcl]
package require measure
package require noise

set dir $env(SIGNOFF_DIR)
set top yucladderfilter
# the library holds the leaf cells, so the top cell comes from its own file
set combined [file join $dir cells_and_top.spice]
set fh [open $combined w]
foreach part [list $env(SIGNOFF_NETLIST) cells/$top.spice] {
    set in [open $part r]
    puts $fh [read $in]
    close $in
}
close $fh
set cells [noise::read_netlist $combined]
if {![dict exists $cells $top]} {
    error "loop: $top is not in $combined"
}

# pins of an instance line, its cell last, without parameters
proc pins {words} {
    lmap word [lrange $words 1 end] {
        if {[string first = $word] > 0} continue
        set word
    }
}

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
        error "loop: ngspice failed on $deck (see $log)"
    }
    foreach pattern {{(?i)\merror\M} {(?i)simulation interrupted} {(?i)no such vector} {(?i)not available}} {
        if {[regexp $pattern $text match]} {
            error "loop: ngspice reported \"$match\" on $deck (see $log)"
        }
    }
    return $log
}

# the FDNRs of the top cell, each an instance of a cell with a sense and a drive port,
# numbered by the instance name's digits
set fdnrs [dict create]
set open {}
foreach words [dict get $cells $top lines] {
    set name [lindex $words 0]
    set nets [pins $words]
    set cell [lindex $nets end]
    if {[string index $name 0] eq "x" && [dict exists $cells $cell]} {
        set ports [dict get $cells $cell ports]
        set sense [lsearch -exact $ports sense]
        set drive [lsearch -exact $ports drive]
        if {$sense >= 0 && $drive >= 0} {
            set node [lindex $nets $drive]
            if {[lindex $nets $sense] ne $node} {
                error "loop: $name senses [lindex $nets $sense], not its node $node"
            }
            if {![regexp {(\d+)$} $name -> number]} {
                error "loop: no number in the FDNR instance name $name"
            }
            dict set fdnrs $number [dict create name $name cell $cell node $node]
            set words [lreplace $words [expr {$sense + 1}] [expr {$sense + 1}] sense_$node]
        }
    }
    lappend open [join $words]
}
set numbers [lsort -integer [dict keys $fdnrs]]
if {[llength $numbers] != 4} {
    error "loop: [llength $numbers] FDNR instances in $top, expected four"
}

# the open top cell: each sense pin on its own net, the sense and node nets brought out
set nodes [lmap number $numbers {dict get $fdnrs $number node}]
set extra [concat [lmap node $nodes {string cat sense_ $node}] $nodes]
set netlist ".subckt ${top}_open [dict get $cells $top ports] $extra\n[join $open \n]\n.ends ${top}_open\n"

# a copy of the device that the sense port drives inside the FDNR, on its own supply
# (so that avdd's current stays the filter's) and on vmid, with a 100 nA sink on its
# bias pin and every other net held at mid-supply
proc replica {number} {
    dict with ::fdnrs $number {}
    set users {}
    foreach words [dict get $::cells $cell lines] {
        if {"sense" in [lrange [pins $words] 0 end-1]} {
            lappend users $words
        }
    }
    set words [lindex $users 0]
    if {[llength $users] != 1 || ![dict exists $::cells [lindex [pins $words] end]]} {
        # an extracted fdnr is flat, so its sense port drives the input follower's gates
        # directly; the schematic taa stands in for its first taa's input
        if {![dict exists $::cells taa] || [llength $users] == 0} {
            error "loop: the sense port of $cell drives [llength $users] devices and no taa cell is there to copy"
        }
        set words {xtaa1 sense vmid vd ib1 avdd avss a11 a12 taa}
    }
    set text ""
    set out {}
    set count 0
    foreach word [lrange [pins $words] 0 end-1] {
        switch -glob -- $word {
            sense { lappend out replica_$node }
            vmid { lappend out vmid }
            avdd { lappend out replica_supply }
            avss { lappend out 0 }
            ib* {
                lappend out replica_bias_$node
                append text "ireplica_$node replica_bias_$node 0 100n\n"
            }
            a1? {
                # follower wells float with their followers' sources
                lappend out replica_${node}_$word
            }
            default {
                incr count
                lappend out replica_${node}_$count
                append text "vreplica_${node}_$count replica_${node}_$count 0 {vdd/2}\n"
            }
        }
    }
    set params [lmap word [lrange $words 1 end] {
        if {[string first = $word] < 0} continue
        set word
    }]
    return "xreplica_$node [join $out] [lindex [pins $words] end] [join $params]\n$text"
}

# loop breaks at each sense pin: dc through the inductor, ac through the capacitor from a
# source that copies the node (closed) or injects (open); the replica draws the sense
# input's current from the node in both states
set breaks "vreplica_supply replica_supply 0 {vdd}\n"
foreach number $numbers node $nodes {
    append breaks "lbreak_$node $node sense_$node 1e9
ecopy_$node copy_$node 0 $node 0 1
vinject_$node copy_$node inject_$node dc 0 ac 0
cbreak_$node inject_$node sense_$node 1
esample_$node sample_$node 0 $node 0 1
vsample_$node sample_$node replica_$node dc 0
fload_$node $node 0 vsample_$node 1
[replica $number]"
}

# the fixture with its includes typed in, because ngspice runs in the run folder, and a
# copy with the open cell in place of the top cell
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

# the corner's production trim code
source benches/trim_code.tcl
set code [production_code $dir $env(SIGNOFF_HEADER)]
puts "trim_code = $code"
set fixture [at_code $fixture $code]
if {![regsub -line "^(xdut .*) $top\$" $fixture "\\1 $extra ${top}_open" open_fixture]} {
    error "loop: no xdut line of $top in benches/fixture.inc"
}
set open_nodesets ".nodeset"
foreach node $nodes {
    set open_fixture [string map [list "v(xdut.$node)" "v($node)"] $open_fixture]
    append open_nodesets " v(sense_$node)={vdd/2}"
}

# the tester at the test pin is a current source
set tester "rtester test 0 1g\nctester test 0 10p"

# operating point: filter current within a factor of 2 of its 19.8 uA, vmid at mid-supply,
# every FDNR node and vd within 300 mV of vmid. Where gmin stepping lands outside the first
# two, the point is solved once more by source stepping, and then by gmin stepping down to
# 1e-11 S only (each until the next reset), because the kit resistor's voltage coefficient has
# spurious solutions that any one of them can reach.
proc op_checks {prefix} {
    set off "(-i(vavdd) < 9.9u) | (-i(vavdd) > 39.6u) | (abs(v(vmid) - v(avdd)/2) > 0.05)"
    set text "op\nif $off\n  option gminsteps=0\n  op\nend\n"
    append text "if $off\n  echo note: operating point with gmin at 1e-11\n  option gminsteps=10\n  option gmin=1e-11\n  op\nend\n"
    append text "let idd_ua = -i(vavdd)*1e6\nlet vmid_err_mv = (v(vmid) - v(avdd)/2)*1e3\nprint idd_ua vmid_err_mv\n"
    append text "if (idd_ua < 9.9) | (idd_ua > 39.6)\n  echo error: the filter draws \$&idd_ua uA\n  quit 1\nend\n"
    append text "if abs(vmid_err_mv) > 50\n  echo error: vmid sits \$&vmid_err_mv mV from mid-supply\n  quit 1\nend\n"
    foreach number $::numbers node $::nodes {
        foreach net [list $prefix$node xdut.[dict get $::fdnrs $number name].vd] {
            append text "let offset = (v($net) - v(vmid))*1e3\n"
            append text "if abs(offset) > 300\n  echo error: $net sits \$&offset mV from vmid\n  quit 1\nend\n"
        }
    }
    return $text
}

# loop gains above 20 kHz, since the crossings below it belong to the ladder's passband
# resonances, which the ideal ladder has too; each FDNR is opened alone, in the ladder
# and then selected at the test pin (sel0 to sel3 for the FDNRs in order)
set control [op_checks ""]
foreach connection {ladder test} {
    foreach number $numbers node $nodes index {0 1 2 3} {
        if {$connection eq "test"} {
            append control "alterparam sel${index}_level=1\nreset\n[op_checks {}]"
        }
        append control "alter @ecopy_$node\[gain\] = 0\nalter @vinject_$node\[acmag\] = 1\n"
        append control "ac dec 40 20k 1g\n"
        append control "let loop = -v($node)/v(sense_$node)\n"
        append control "wrdata ${connection}_$number.dat db(loop) 180/pi*cph(loop)\n"
        append control "alter @ecopy_$node\[gain\] = 1\nalter @vinject_$node\[acmag\] = 0\n"
        if {$connection eq "test"} {
            append control "alterparam sel${index}_level=0\n"
        }
    }
}
ngspice loop_ac "FDNR loops of the filter, each opened at its sense pin
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$netlist
$open_fixture
$open_nodesets
vin src srcb dc 0
$tester
$breaks
.control
set num_threads=1
$control
.endc
.end"

# the closed filter: a 2 mV input step, and each FDNR node's and vd's movement 50 to 100 us later
set save ""
set measures ""
set rings {}
foreach number $numbers node $nodes {
    set vd xdut.[dict get $fdnrs $number name].vd
    append save " xdut.$node $vd"
    append measures "meas tran node_high max v(xdut.$node) from=51u to=101u\nmeas tran node_low min v(xdut.$node) from=51u to=101u\n"
    append measures "meas tran vd_high max v($vd) from=51u to=101u\nmeas tran vd_low min v($vd) from=51u to=101u\n"
    append measures "let ring${number}_mvpp = (node_high - node_low)*1e3\nlet ring${number}_vd_mvpp = (vd_high - vd_low)*1e3\n"
    append measures "print ring${number}_mvpp ring${number}_vd_mvpp\n"
    lappend rings ring${number}_mvpp ring${number}_vd_mvpp
}
set log [ngspice loop_step "FDNR nodes after a small step at the filter input
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$fixture
vin src srcb dc 0 pwl(0 0 1u 0 1.01u 2m)
$tester
.control
set num_threads=1
[op_checks xdut.]
save vmid avdd$save
tran 2n 101u 0 20n
$measures
.endc
.end"]

# figures: margins at every unity crossing and every -180 degree point from 20 khz up,
# where the loops' own poles and the passband's lie below (the ladder's poles cross unity
# near 3 khz and the test null near 1 khz, and the ripple and ring rows judge those)
set prints [measure::read_prints $log]
foreach connection {ladder test} suffix {"" _test} {
    foreach number $numbers {
        set path [file join $dir ${connection}_$number.dat]
        if {[catch {measure::loop_margins $path 20e3} result]} {
            puts "no margin for FDNR $number in the $connection connection: $result"
            continue
        }
        puts [format "pm%d%s_deg = %.6g" $number $suffix [dict get $result pm_deg]]
        puts [format "ugf%d%s_hz = %.6g" $number $suffix [dict get $result ugf_hz]]
        puts [format "crossings%d%s = %d" $number $suffix [dict get $result crossings]]
        if {[dict get $result gm_db] eq ""} {
            puts "no gain margin for FDNR $number in the $connection connection: its phase passes -180 degrees nowhere from 20 kHz to 1 GHz"
            continue
        }
        puts [format "gm%d%s_db = %.6g" $number $suffix [dict get $result gm_db]]
        puts [format "f180_%d%s_hz = %.6g" $number $suffix [dict get $result f180_hz]]
    }
}
set values {}
foreach ring $rings {
    lappend values [measure::printed $prints $ring]
    puts [format "%s = %.6g" $ring [lindex $values end]]
}
puts [format "ring_worst_mvpp = %.6g" [measure::worst $values]]
