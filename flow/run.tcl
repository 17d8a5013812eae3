# the sequencer through the kit's stock OpenROAD flow, then its routed result judged at the
# slow and fast corners
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require logic

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# tools and kit
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

set env(TMPDIR) /tmp
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    SEQUENCER_ROOT=$root WORK_HOME=$work NUM_CORES=2]

# liberty of each corner, as the flow reads it
set corners {slow fast}
set libraries [dict create]
if {[catch {exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} output]} {
    fail "the flow's configuration does not read: $output"
}
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    if {![regexp -line "^$key: (\\S+)\\s*$" $output - library] || ![file readable $library]} {
        fail "no readable $key in '$output'"
    }
    dict set libraries $corner $library
}

# synthesis to the final database
set logfile [file join $work make.log]
if {[catch {exec {*}$make finish >& $logfile}]} {
    fail "the flow stopped, see $logfile"
}

set results [file join $work results sky130hd sequencer base]
set logs [file join $work logs sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
proc slurp {path} {
    if {![file readable $path]} {
        fail "no $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# one corner loaded at a time, on the extracted parasitics
set slacks ""
foreach corner $corners {
    set env(SEQUENCER_RESULTS) $results
    set env(SEQUENCER_CORNER) $corner
    set env(SEQUENCER_LIBERTY) [dict get $libraries $corner]
    set stalog [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit [file join $root flow sta.tcl] >& $stalog}]} {
        fail "timing at $corner stopped, see $stalog"
    }
    append slacks [slurp $stalog]
}

if {[catch {
    set route_log [slurp [file join $logs 5_2_route.log]]
    set drc [logic::route_violations $route_log [slurp [file join $reports 5_route_drc.rpt]]]
    set antenna [logic::antenna_violations $route_log]
    set setup [logic::worst_slack $slacks setup $corners]
    set hold [logic::worst_slack $slacks hold $corners]
} message]} {
    fail $message
}
puts "detailed-route violations $drc, antenna nets $antenna"
foreach line [regexp -all -inline -line {^slack .*$} $slacks] {
    puts $line
}
puts "violations = [expr {$drc + $antenna}]"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
