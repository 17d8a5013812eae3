# the corner's production trim code for the command benches, from a run of the lone
# devices alone (benches/trim_lone.inc) and the rule of tcl/trim.tcl
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require trim

proc lone_text {path} {
    set fh [open $path r]
    set text ""
    foreach line [split [read $fh] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> part]} {
            append text [lone_text $part]
        } else {
            append text $line \n
        }
    }
    close $fh
    return $text
}

proc production_code {dir header} {
    set fh [open [file join $dir trim_lone.sp] w]
    puts $fh "lone devices for the trim code
.include $header
[lone_text benches/trim_lone.inc]
.control
set num_threads=1
op
let lone_rt2 = -v(rtm2)/i(vrf2)
let lone_rt4 = -v(rtm4)/i(vrf4)
let lone_rt6 = -v(rtm6)/i(vrf6)
let lone_rt8 = -v(rtm8)/i(vrf8)
let lone_rtest = -0.1/i(vrt)
set lone_rt = \"\$&lone_rt2 \$&lone_rt4 \$&lone_rt6 \$&lone_rt8 \$&lone_rtest\"
ac lin 1 1e3 1e3
let lone_cs = mag(i(vcs))/(2*pi*1e3)
echo \"\$&lone_cs \$lone_rt\" > trim_lone.txt
.endc
.end"
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    set here [pwd]
    cd $dir
    file delete trim_lone.txt
    set failed [catch {exec ngspice -b trim_lone.sp >& trim_lone.log}]
    cd $here
    if {$failed} {
        error "trim: ngspice failed on the lone devices (see [file join $dir trim_lone.log])"
    }
    set f0s [trim::read_lone [file join $dir trim_lone.txt]]
    return [trim::code $f0s]
}

# the fixture's trim levels set to a code
proc at_code {text code} {
    set levels "ft0_level=[expr {$code & 1}] ft1_level=[expr {$code >> 1}]"
    if {![regsub {ft0_level=\d+ ft1_level=\d+} $text $levels text]} {
        error "trim: no trim levels in the fixture"
    }
    return $text
}
