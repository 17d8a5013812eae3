# writes the loop-gain cases of tests/cases (run from the project root):
# synthetic loops in closed form, and the output buffer's loop with its
# bias at zero, which needs ngspice and the kit under $PDK_ROOT
proc write_file {name text} {
    set fh [open [file join tests cases $name] w]
    puts -nonewline $fh $text
    close $fh
}

set pi 3.14159265358979

source [file join tests loop_formulas.tcl]

# the loops, each a proc of frequency
proc two_pole {f} {
    cmul {1000.0 0.0} [cmul [pole $f 1e3] [pole $f 1e6]]
}
proc swapped {f} {
    cmul {-1.0 0.0} [two_pole $f]
}
proc three_pole {f} {
    cmul {1000.0 0.0} [cmul [pole $f 1e3] [cmul [pole $f 3e5] [pole $f 5e5]]]
}
# a Q of 10 at 3 MHz lifts the gain back through unity twice
proc resonance {f} {
    set x [expr {$f / 3e6}]
    set peak [cdiv {1.0 0.0} [list [expr {1.0 - $x * $x}] [expr {$x / 10.0}]]]
    cmul {1000.0 0.0} [cmul [pole $f 1e3] $peak]
}
# an FDNR-like loop seen from 20 kHz, below its peak: it rises as f^2 to 150
# above a double pole at 30 kHz, then falls through poles at 300 kHz and 1 MHz
proc band_pass {f} {
    set x [expr {$f / 3e4}]
    set rise [cdiv [list [expr {-$x * $x}] 0.0] [list [expr {1.0 - $x * $x}] [expr {2.0 * $x}]]]
    cmul {150.0 0.0} [cmul $rise [cmul [pole $f 3e5] [pole $f 1e6]]]
}
# a feedthrough of gain 3 above 20 MHz brings the gain back above unity
proc feedthrough {f} {
    set x [expr {$f / 2e7}]
    cadd [two_pole $f] [cmul {3.0 0.0} [cdiv [list 0.0 $x] [list 1.0 $x]]]
}

# 40 points a decade from fstart to 100 MHz as ngspice's ac dec writes them,
# db and phase; wrapped phase as ph() gives it, else continuous as cph()
proc loop_case {name loop wrapped {fstart 10.0} {fstop 1e8}} {
    set text ""
    set previous 0.0
    set points [expr {int(round(40.0 * log10($fstop / $fstart)))}]
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$fstart * pow(10.0, $i / 40.0)}]
        lassign [$loop $f] re im
        set db [expr {20.0 * log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180.0 / $::pi}]
        if {!$wrapped} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$previous - $phase > 180.0} { set phase [expr {$phase + 360.0}] }
            set previous $phase
        }
        append text [format " %.8e %.8e  %.8e %.8e \n" $f $db $f $phase]
    }
    write_file $name $text
}
loop_case loop_two_pole.dat two_pole 0
loop_case loop_swapped.dat swapped 0
loop_case loop_three_pole.dat three_pole 1
loop_case loop_resonance.dat resonance 0
loop_case loop_feedthrough.dat feedthrough 0
loop_case loop_band_pass.dat band_pass 0 2e4
loop_case loop_ideal_ladder.dat ideal_ladder_loop 0 1e3 1e9
loop_case loop_conditional_excess.dat conditional_excess 0 1e2 1e8
loop_case loop_conditional_below.dat conditional_below 0 1e2 1e8
loop_case loop_crossings_first.dat crossings_first 0 1e2 1e8
loop_case loop_crossings_second.dat crossings_second 0 1e2 1e8

# garbled and mismatched files
write_file loop_garbled.dat " 1.0e1 6.0e1  1.0e1 -0.5e0 \n 2.0e1 5.9e1  2.0e1 -1.x \n"
write_file loop_sweeps.dat " 1.0e1 6.0e1  1.0e1 -0.5e0 \n 2.0e1 5.9e1  3.0e1 -1.0e0 \n"

# the output buffer's loop as its bench breaks it, with the bias sink at
# zero, so the tail and the output stage carry no current
set dir [file join [pwd] build dead_buffer]
file mkdir $dir
set fh [open [file join $dir .spiceinit] w]
puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $fh
set fh [open [file join $dir dead.sp] w]
puts $fh "output buffer with no bias
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join [pwd] cells opamp.spice]
vsup avdd 0 3.3
vmidsrc vm 0 1.65
rsrc vm inp 2Meg noisy=0
csrc inp vm 36p
lbreak out inn 1e9
cbreak inn tin 1
vtest tin 0 dc 0 ac 1
ibias ib 0 0
xdut inp inn out ib avdd 0 opamp
cload out 0 5p
.control
set num_threads=1
op
ac dec 40 1 100Meg
let loop = -v(out)/v(inn)
wrdata dead.dat db(loop) 180/pi*cph(loop)
.endc
.end"
close $fh
set here [pwd]
cd $dir
exec ngspice -b dead.sp >& dead.log
cd $here
file copy -force [file join $dir dead.dat] [file join tests cases loop_dead_buffer.dat]
