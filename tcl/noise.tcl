# output noise of a circuit from ngspice .noise with the kit's gaps filled:
# res_xhigh_po bodies are silent, so each gets a noisy twin of its own value
# beside a noiseless -1/R, and a fully-on nfet_g5v0d10v5 reports negative
# thermal noise, so its term is replaced by 4kT gds from the operating point
package provide noise 1.0
package require measure

namespace eval noise {
    variable resmodel {^sky130_fd_pr__res_xhigh_po_(\d)p(\d+)$}
    variable nfetmodel sky130_fd_pr__nfet_g5v0d10v5
}

# spice number with its scale suffix
proc noise::number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> mantissa suffix]} {
        error "noise: not a number: $text"
    }
    set scale [dict create t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18]
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return $value
}

# value of a parameter text in an environment of known parameters
proc noise::evaluate {text env} {
    set text [string trim [string tolower $text] "{}' "]
    if {![catch {number $text} value]} {
        return $value
    }
    set names [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $env]]
    set out ""
    set rest $text
    while {$rest ne ""} {
        if {[regexp {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?)(.*)$} $rest -> token rest]} {
            append out "([number $token])"
        } elseif {[regexp {^([a-z_][a-z0-9_]*)(.*)$} $rest -> token rest]} {
            if {[dict exists $env $token]} {
                append out "([dict get $env $token])"
            } elseif {$token in {max min abs sqrt log exp pow}} {
                append out $token
            } else {
                error "noise: unknown parameter $token in $text"
            }
        } else {
            append out [string index $rest 0]
            set rest [string range $rest 1 end]
        }
    }
    return [expr "double($out)"]
}

# subcircuits of a netlist: name -> {ports defaults lines}
proc noise::read_netlist {path} {
    if {![file readable $path]} {
        error "noise: no netlist $path"
    }
    set fh [open $path r]
    set text [string tolower [read $fh]]
    close $fh
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        regsub {\s;.*$} $line "" line
        regsub -all {\s*=\s*} $line "=" line
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set ports {}
            set defaults [dict create]
            foreach word [lrange $words 2 end] {
                if {$word eq "params:"} continue
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set defaults $key $value
                } else {
                    lappend ports $word
                }
            }
            set current [lindex $words 1]
            dict set cells $current [dict create ports $ports defaults $defaults lines {}]
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne ""} {
            dict with cells $current {}
            dict update cells $current cell {
                dict lappend cell lines $words
            }
        }
    }
    return $cells
}

# leaf kit devices below one instance: list of {path model nodes params}
proc noise::flatten {cells cell path nodes env} {
    if {![dict exists $cells $cell]} {
        error "noise: subcircuit $cell is not in the netlist"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nodes]} {
        error "noise: $path has [llength $nodes] nodes for the [llength $ports] ports of $cell"
    }
    set map [dict create 0 0]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set scope $env
    dict for {key value} [dict get $cells $cell defaults] {
        if {![dict exists $scope $key]} {
            dict set scope $key [evaluate $value $env]
        }
    }
    set leaves {}
    foreach words [dict get $cells $cell lines] {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} continue
        set pins {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string first = $word] > 0} {
                lassign [split $word =] key value
                dict set params $key [evaluate $value $scope]
            } else {
                lappend pins $word
            }
        }
        set model [lindex $pins end]
        set flat {}
        foreach pin [lrange $pins 0 end-1] {
            if {[dict exists $map $pin]} {
                lappend flat [dict get $map $pin]
            } else {
                lappend flat "$path.$pin"
            }
        }
        if {[dict exists $cells $model]} {
            lappend leaves {*}[flatten $cells $model "$path.$name" $flat $params]
        } else {
            lappend leaves [list "$path.$name" $model $flat $params]
        }
    }
    return $leaves
}

# resistor bodies and nfets of the leaves
proc noise::devices {leaves} {
    variable resmodel
    variable nfetmodel
    set resistors {}
    set nfets {}
    foreach leaf $leaves {
        lassign $leaf path model nodes params
        if {[regexp $resmodel $model -> whole fraction]} {
            if {![dict exists $params l]} {
                error "noise: $path has no length"
            }
            lappend resistors [list $path "$whole.$fraction" [dict get $params l]]
        } elseif {$model eq $nfetmodel} {
            lappend nfets [list $path [lindex $nodes 0] [lindex $nodes 2]]
        }
    }
    return [list $resistors $nfets]
}

# integrated output noise from the noise run's prints (sqrnoise, V^2):
# replaced lists the devices whose own terms are dropped; every other
# term must be a number at or above zero
proc noise::combine {prints replaced} {
    set total [measure::printed $prints onoise_total]
    set keys {}
    set printed [dict create]
    dict for {name text} $prints {
        if {[regexp {^onoise_total[._](.+)$} $name -> device]} {
            lappend keys $device
            dict set printed $device $text
        }
    }
    # a key that extends another key by _component is a part of that device
    set terms [dict create]
    foreach key $keys {
        set part 0
        foreach other $keys {
            if {$other ne $key && ([string first "${other}_" $key] == 0 || [string first "${other}." $key] == 0)} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set terms $key [dict get $printed $key]
        }
    }
    set dropped 0.0
    foreach device $replaced {
        if {![dict exists $terms $device]} {
            error "noise: no term for the replaced device $device"
        }
        set text [dict get $terms $device]
        if {![string is double -strict $text]} {
            error "noise: the replaced device $device has no numeric term ($text)"
        }
        set dropped [expr {$dropped + $text}]
        dict unset terms $device
    }
    dict for {device text} $terms {
        if {![string is double -strict $text] || [string match -nocase *nan* $text]} {
            error "noise: $device has no numeric term ($text)"
        }
        if {$text < 0} {
            error "noise: $device has a negative term ($text V^2) that no correction accounts for"
        }
    }
    set corrected [expr {$total - $dropped}]
    if {$corrected <= 0} {
        error "noise: corrected total $corrected V^2 is not positive"
    }
    return [dict create total $corrected dropped $dropped terms $terms]
}

# run ngspice on a deck in dir, its log beside it; any error fails
proc noise::ngspice {dir name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set fh [open $deck w]
    puts $fh $text
    close $fh
    # the kit's netlists need hspice compatibility before they are read
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $fh
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp >& $name.log} message]
    cd $here
    if {$failed} {
        error "noise: ngspice failed on $deck: $message (see $log)"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    foreach pattern {{(?i)\merror\M} {(?i)simulation interrupted} {(?i)no such vector} {(?i)not available}} {
        if {[regexp $pattern $text match]} {
            error "noise: ngspice reported \"$match\" on $deck (see $log)"
        }
    }
    return $log
}

# the whole correction: config holds dir, header, netlist, cell, path,
# nodes, fixture (deck lines around the dut), input, output, fstart, fstop
proc noise::run {config} {
    dict with config {}
    set boltzmann 1.380649e-23
    set kelvin [expr {$temp + 273.15}]
    set cells [read_netlist $netlist]
    set leaves [flatten $cells $cell $path $nodes {}]
    lassign [devices $leaves] resistors nfets
    set includes ".include $header\n.include $netlist"

    # operating point: lone resistors per width, nfet bias
    set widths [lsort -unique [lmap r $resistors {lindex $r 1}]]
    set lone ""
    set prints ""
    set index 0
    foreach width $widths {
        set tag [string map {. p} $width]
        foreach length {50 150} {
            append lone "vcal${tag}_$length cal${tag}_$length 0 0.1\n"
            append lone "xcal${tag}_$length cal${tag}_$length 0 0 sky130_fd_pr__res_xhigh_po_$tag l=$length\n"
            append prints "let ical${tag}_$length = -i(vcal${tag}_$length)\nprint ical${tag}_$length\n"
        }
    }
    foreach nfet $nfets {
        set device "m.[lindex $nfet 0].msky130_fd_pr__nfet_g5v0d10v5"
        foreach quantity {gds vds vgs vth} {
            append prints "let q${index}_$quantity = @$device\[$quantity\]\nprint q${index}_$quantity\n"
        }
        incr index
    }
    set oplog [ngspice $dir noise_op "noise operating point\n$includes\n$fixture\n$lone\n.control\nset num_threads=1\nop\n$prints.endc\n.end"]
    set op [measure::read_prints $oplog]

    # body resistance per um of effective length, per width
    set slope [dict create]
    foreach width $widths {
        set tag [string map {. p} $width]
        set r50 [expr {0.1 / [measure::printed $op ical${tag}_50]}]
        set r150 [expr {0.1 / [measure::printed $op ical${tag}_150]}]
        dict set slope $width [expr {($r150 - $r50) / 100.0}]
    }

    # noisy twins
    set twins ""
    set count 0
    foreach resistor $resistors {
        lassign $resistor rpath width length
        set body [expr {[dict get $slope $width] * ($length - 0.0592)}]
        if {$body <= 0} {
            error "noise: $rpath has no body ($length um)"
        }
        incr count
        append twins "rnz$count $rpath.x0.t1 $rpath.x0.t2 $body\n"
        append twins "gnz$count $rpath.x0.t1 $rpath.x0.t2 $rpath.x0.t1 $rpath.x0.t2 [expr {-1.0 / $body}]\n"
    }
    set replaced {}
    set index 0
    foreach nfet $nfets {
        lassign $nfet mpath drain source
        set gds [measure::printed $op q${index}_gds]
        set vds [measure::printed $op q${index}_vds]
        set overdrive [expr {[measure::printed $op q${index}_vgs] - [measure::printed $op q${index}_vth]}]
        incr index
        if {abs($vds) < 0.02 && $overdrive > 0.3 && $gds > 0} {
            lappend replaced "m.$mpath.msky130_fd_pr__nfet_g5v0d10v5"
            incr count
            append twins "rnz$count $drain $source [expr {1.0 / $gds}]\n"
            append twins "gnz$count $drain $source $drain $source [expr {-$gds}]\n"
        }
    }

    set noiselog [ngspice $dir noise_run "noise with corrections\n$includes\n$fixture\n$twins\n.control\nset num_threads=1\nset sqrnoise\nnoise v($output) $input dec 20 $fstart $fstop 1\nsetplot noise1\nwrdata onoise.dat onoise_spectrum\nsetplot noise2\nprint all\n.endc\n.end"]
    set result [combine [measure::read_prints $noiselog] $replaced]
    dict set result resistors [llength $resistors]
    dict set result switches [llength $replaced]
    return $result
}
