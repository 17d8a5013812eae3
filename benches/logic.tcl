# sequencer rtl in icarus, the self-checking testbench and the reset test
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require logic

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic: $tool is not installed"
        exit 1
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# each testbench, its figure and the reader of its log
set benches {
    logic_tb       failures        logic::failures
    logic_reset_tb unknown_outputs logic::unknown_outputs
}

# a testbench that does not compile or run to its end gives no figure, and the bench fails
proc simulate {dir root top} {
    set image [file join $dir $top.vvp]
    set logfile [file join $dir $top.log]
    file delete -force $image $logfile
    set sources [list [file join $root benches $top.sv] [file join $root rtl sequencer.sv]]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} output]} {
        puts $output
        error "$top does not compile"
    }
    set log $output\n
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        error "$top did not run to its end"
    }
    append log $output
    set fh [open $logfile w]
    puts $fh $log
    close $fh
    puts $log
    return $output
}

# A log that its reader refuses (a dead sequence, a short run) leaves its own figure out,
# which fails that row, and keeps the other testbench's figure.
set logs [dict create]
foreach {top figure reader} $benches {
    if {[catch {simulate $dir $root $top} output]} {
        puts stderr "logic: $output"
        exit 1
    }
    dict set logs $top $output
}
foreach {top figure reader} $benches {
    if {[catch {$reader [dict get $logs $top]} value]} {
        puts stderr "$value, so no $figure"
        continue
    }
    puts "$figure = $value"
}
