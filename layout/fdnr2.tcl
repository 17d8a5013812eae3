# sizes in um, from cells/taa.spice and cells/fdnr2.spice

# taa rows from the bottom, each a list of groups: kind, rail net and pieces. A resistor
# is name, length and ends (kind res for the 0.35 um body, res_1p41 for the 1.41 um one);
# a transistor name, w, l and d g s b; a mim name, w, l, the columns and rows of units it
# is cut into, and its plates (top first). Lvs merges a device drawn as several pieces,
# transistors in parallel and resistors in series.
set taa_rows {
    {
        res_1p41 avss {
            rps1a 350.75 avdd ps1_mid
            rps2a 350.75 avdd ps2_mid
            rps2b 350.75 ps2_mid ps2
            rps1b 350.75 ps1_mid ps1
            ru2a 564.2 avdd q2_mid
            ro2a 564.2 avdd qo2_mid
            ro2b 564.2 qo2_mid qo2
            ru2b 564.2 q2_mid q2
        }
    }
    {
        res_1p41 avss {
            ro1a 314.5 jo1 jo1_mid
            rk1a 314.5 j1 j1_mid
            rd1a 314.5 k1 k1_mid
            rd2a 314.5 k2 k2_mid
            rk2a 314.5 j2 j2_mid
            rk3a 314.5 j3 j3_mid
            rk3b 314.5 j3_mid avss
            rk2b 314.5 j2_mid avss
            rd2b 314.5 k2_mid avss
            rd1b 314.5 k1_mid avss
            rk1b 314.5 j1_mid avss
            ro1b 314.5 jo1_mid avss
        }
    }
    {
        nmos avss {
            o1a 4 4 o1 p1 jo1 avss
            k1a 4 4 a1 g1 j1 avss
            d1a 4 4 p1 p1 k1 avss
            d2a 4 4 p2 p2 k2 avss
            k2a 4 4 a2 g2 j2 avss
            k3a 4 4 w3 p2 j3 avss
            k3b 4 4 w3 p2 j3 avss
            k2b 4 4 a2 g2 j2 avss
            d2b 4 4 p2 p2 k2 avss
            d1b 4 4 p1 p1 k1 avss
            k1b 4 4 a1 g1 j1 avss
            o1b 4 4 o1 p1 jo1 avss
        }
        pmos {} {
            pd 8 1 vcp vcp pd pd
            u2a 3 2 w2 u2 q2 q2
            o2a 3 2 o2 u2 qo2 qo2
            o2b 3 2 o2 u2 qo2 qo2
            u2b 3 2 w2 u2 q2 q2
            uc2 4 1 u2 vco w2 w2
            oc2 4 1 out vco o2 o2
        }
        res avss {
            rpd 897 avdd pd
            rco 383 vcp vco
        }
    }
    {
        iso avdd {
            n1a 10 1 avdd inp a1 a1
            n2a 10 1 avdd inn a2 a2
            n2b 10 1 avdd inn a2 a2
            n1b 10 1 avdd inp a1 a1
        }
        res avss {
            rz2 1500 g2 z2
            rf2 600 p2 g2
            rf1 600 p1 g1
            rz1 1500 g1 z1
            rpb 422 avdd pb
            rpb1 422 avdd pb1
        }
        pmos avdd {
            pb1 8 4 vcn ib pb1 avdd
            ps1a 12 4 s1 ib ps1 avdd
            ps2a 12 4 s2 ib ps2 avdd
            ps2b 12 4 s2 ib ps2 avdd
            ps1b 12 4 s1 ib ps1 avdd
            pb 8 4 ib ib pb avdd
        }
    }
    {
        pmos {} {
            pc1a 10 1 x1 vcp s1 s1
            pc2a 10 1 x2 vcp s2 s2
            pc2b 10 1 x2 vcp s2 s2
            pc1b 10 1 x1 vcp s1 s1
            p1a 2 1 p1 a1 x1 x1
            p2a 2 1 p2 a2 x2 x2
            p2b 2 1 p2 a2 x2 x2
            p1b 2 1 p1 a1 x1 x1
        }
        nmos avss {
            kc3 4 1 u2 vcn w3 avss
            oc1 4 1 out vcn o1 avss
            nc 1.6 1 vcn vcn kd avss
            nd 1.6 1 vco vcn nd avss
            kn 8.4 4 nd kd avss avss
            kd 8.4 4 kd kd avss avss
            ka1 0.42 4 a1 kd avss avss
            ka2 0.42 4 a2 kd avss avss
        }
        mim {} {
            cfd0 4 24 1 1 avss avss
            cf1 24 24 1 1 z1 avss
            cf2 24 24 1 1 z2 avss
            cfd1 4 24 1 1 avss avss
        }
    }
    {
        mim {} {
            bda 4 27.4 1 1 avss avss
            bd1 27.4 27.4 1 1 k1 avss
            bo1 27.4 27.4 1 1 jo1 avss
            bu2 27.4 27.4 1 1 avdd q2
            bo2 27.4 27.4 1 1 avdd qo2
            bd2 27.4 27.4 1 1 k2 avss
            bk3 27.4 27.4 1 1 j3 avss
            bdb 4 27.4 1 1 avss avss
        }
    }
}
set taa_ports {inp inn out ib x1 x2 avdd avss a1 a2}

# fdnr2's parts under the cs array. Each trimmed resistor is its fixed part and two
# segments (rf0 rf1 rf2 and likewise for lr1 and lr2 of the schematic), with the nets at
# its ends and taps
set cs_side 109.5
set fdnr_row {
    rf avss {
        rf 243.52 33.25 66.47 vd r1 r2 vrf
        lr1 357.82 48.84 97.64 vd la1 la2 vi
        lr2 835.04 113.91 227.79 vi lb1 lb2 vrf
    }
    nmos avss {
        sw1n 4 0.5 r1 t0b r2 avss
        sw2n 4 0.5 r2 t1b vrf avss
        sw3n 4 0.5 la1 t0b la2 avss
        sw4n 4 0.5 la2 t1b vi avss
        sw5n 4 0.5 lb1 t0b lb2 avss
        sw6n 4 0.5 lb2 t1b vrf avss
    }
    pmos avdd {
        sw1p0 8 0.5 r1 t0 r2 avdd
        sw1p1 8 0.5 r1 t0 r2 avdd
        sw2p0 8 0.5 r2 t1 vrf avdd
        sw2p1 8 0.5 r2 t1 vrf avdd
        sw3p0 8 0.5 la1 t0 la2 avdd
        sw3p1 8 0.5 la1 t0 la2 avdd
        sw4p0 8 0.5 la2 t1 vi avdd
        sw4p1 8 0.5 la2 t1 vi avdd
        sw5p0 8 0.5 lb1 t0 lb2 avdd
        sw5p1 8 0.5 lb1 t0 lb2 avdd
        sw6p0 8 0.5 lb2 t1 vrf avdd
        sw6p1 8 0.5 lb2 t1 vrf avdd
    }
    res avss {
        rz 10.87 drive nz
    }
    mim {} {
        lc1 100 100 4 4 vd vi
        cn 77.46 77.46 3 3 nz avss
    }
}
set taa1_nets {inp sense inn vmid out vd ib ib1 x1 x1a x2 x2a avdd avdd avss avss a1 a11 a2 a12}
set taa2_nets {inp vrf inn vi out drive ib ib2 x1 x1b x2 x2b avdd avdd avss avss a1 a21 a2 a22}
set ports {sense drive vmid vrf ib1 ib2 t0 t0b t1 t1b avdd avss a11 a12 a21 a22}

# layout choices
set cs_rows 4
set cs_columns {a b b a a b b a}
set dummy_depth 4.0
set rf_split 3
set res_segment {0p35 30.0 1p41 40.0}
set track_pitch 0.7
set spine_pitch 0.8
set group_gap 2.5
set iso_margin 3.0
set iso_gap 4.0

# top-plate contact over a tenth of each mim unit: magic also counts the m4 over m3
# inside a mim as wiring capacitance, 1.1 pF across each cs at full cover, which raised
# the extracted d2 by 8 %
set mim_cover 10

set out build/layout
file mkdir $out

# drawing helpers
proc paint_box {layer x0 y0 x1 y1} {
    box [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

proc hwire {layer x0 x1 y {w 0.3}} {
    paint_box $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y0 y1 {w 0.3}} {
    paint_box $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1
}

proc via {kind x y} {
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    box [expr {$x - $size / 2.0}]um [expr {$y - $size / 2.0}]um [expr {$x + $size / 2.0}]um [expr {$y + $size / 2.0}]um
    sky130::${kind}_draw
}

proc place {name device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

proc port_label {net layer x y {port 1}} {
    paint_box $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$port} {
        port make
    }
}

# pieces stand on a row's bottom edge y and record their top, their ring's x span and
# their pins, each a layer and a point

# one-finger transistor, gate contact on top, ring tapped in m1 below
proc mos {name type w l x y} {
    set yc [expr {$y + $w / 2.0 + 0.925}]
    place $name sky130_fd_pr__${type}_g5v0d10v5 $x $yc w $w l $l nf 1 guard 1 \
        topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0
    set strip [expr {$l / 2.0 + 0.145}]
    set ::pin($name.d) [list sd [expr {$x - $strip}] [expr {$yc + $w / 2.0 - 0.355}]]
    set ::pin($name.s) [list sd [expr {$x + $strip}] [expr {$yc + $w / 2.0 - 0.355}]]
    set ::pin($name.g) [list m1 $x [expr {$yc + $w / 2.0 + 0.235}]]
    set ::ring($name) [list [expr {$x - $l / 2.0 - 0.79}] [expr {$x + $l / 2.0 + 0.79}]]
    set ::top($name) [expr {$yc + $w / 2.0 + 0.955}]
    set ::bottom($name) [expr {$yc - $w / 2.0 - 0.155}]
}

# strip tied down to the ring
proc tie {name end y} {
    lassign $::pin($name.$end) kind x
    vwire m1 $x [expr {$y + 0.1}] $::bottom($name) 0.23
}

# resistor folded into an even number of segments so that both ends come out on top.
# magic extracts 1.2 um more for the ends and, for each bend, 0.129 um more at 0.35 um
# width but 0.93 um less at 1.41 um, so the segments are cut by that much
set res_variants {
    0p35 {width 0.35 bend 0.129}
    1p41 {width 1.41 bend -0.93}
}
proc res_half_pitch {variant} {
    expr {([dict get $::res_variants $variant width] + 0.48) / 2.0}
}
proc res_folds {length variant} {
    expr {max(2, 2 * round($length / [dict get $::res_segment $variant] / 2.0))}
}
proc res {name length x y variant} {
    set nx [res_folds $length $variant]
    set bend [dict get $::res_variants $variant bend]
    set half [res_half_pitch $variant]
    set l [expr {round(100 * ($length - 1.2 - $bend * ($nx - 1)) / $nx) / 100.0}]
    set yc [expr {$y + $l / 2.0 + 2.02}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_$variant l $l nx $nx \
        snake 1 guard 1 viagb 0 viagt 100 viagl 0 viagr 0]
    getcell $cell 180 child 0 0 parent ${x}um ${yc}um
    identify $name
    foreach end {a b} side {-1 1} {
        set xe [expr {$x + $side * ($nx - 1) * $half}]
        box [expr {$xe - 0.095}]um [expr {$yc + $l / 2.0 - 0.6}]um [expr {$xe + 0.095}]um [expr {$yc + $l / 2.0 + 1.2}]um
        sky130::mcon_draw
        set ::pin($name.$end) [list m1 $xe [expr {$yc + $l / 2.0 + 1.2}]]
    }
    set ::top($name) [expr {$yc + $l / 2.0 + 1.99}]
    set ::ring($name) [list [expr {$x - $nx * $half - 0.3}] [expr {$x + $nx * $half + 0.3}]]
}

# mim unit geometry of the kit's generator: bottom plate m3 out to w/2 + 0.93 on both
# sides, capm offset 0.73 to the left, bottom contact strip at the right
proc mim_pitch_x {w} { expr {$w + 3.06} }
proc mim_pitch_y {l} { expr {$l + 1.6} }
proc mim_short {x y w} {
    paint_box m4 [expr {$x + $w / 2.0 - 1.4}] [expr {$y - 0.3}] [expr {$x + $w / 2.0 + 0.93}] [expr {$y + 0.3}]
}

# mim block in columns of units, both plates of each column brought up to m3 clear of
# every capm (capm.11); a dummy's plates are tied together instead
proc mim {name w l columns rows x y dummy} {
    set height [expr {$rows * [mim_pitch_y $l] - 1.2}]
    set yc [expr {$y + $height / 2.0}]
    set ytop [expr {$y + $height + 1.9}]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$x + $c * [mim_pitch_x $w]}]
        place $name$c sky130_fd_pr__cap_mim_m3_1 $xc $yc w $w l $l ny $rows \
            ccov [expr {$dummy ? 100 : $::mim_cover}]
        if {$dummy} {
            for {set r 0} {$r < $rows} {incr r} {
                mim_short $xc [expr {$y + $l / 2.0 + 0.2 + $r * [mim_pitch_y $l]}] $w
            }
            continue
        }
        set xt [expr {$xc - 0.73}]
        set xb [expr {$xc + $w / 2.0 + 0.67}]
        vwire m4 $xt [expr {$y + $height - 0.7}] $ytop 0.52
        vwire m4 $xb [expr {$y + $height - 0.7}] $ytop 0.52
        via via3 $xt $ytop
        via via3 $xb $ytop
        set ::pin($name$c.top) [list m3 $xt $ytop]
        set ::pin($name$c.bottom) [list m3 $xb $ytop]
    }
    set ::top($name) [expr {$ytop + 0.3}]
}
proc mim_width {w columns} {
    expr {$columns * [mim_pitch_x $w] - 1.2}
}

# trimmed resistor: equal segments in series, the trim taps toward its last net, a dummy
# segment tied to the ring at each end
proc rf {name lengths nets x y} {
    set seg [expr {round(100 * [lindex $lengths 1] / $::rf_split) / 100.0}]
    set counts [lmap length $lengths {expr {round($length / $seg)}}]
    lassign $counts n0 n1 n2
    set n [expr {$n0 + $n1 + $n2}]
    set yc [expr {$y + $seg / 2.0 + 2.76}]
    set xc [expr {$x + ($n + 2) * 0.415 + 0.41}]
    place $name sky130_fd_pr__res_xhigh_po_0p35 $xc $yc l $seg nx [expr {$n + 2}] snake 0 \
        guard 1 viagb 100 viagt 0 viagl 0 viagr 0
    set xs {}
    for {set k 0} {$k < $n + 2} {incr k} {
        lappend xs [expr {$xc + ($k - ($n + 1) / 2.0) * 0.83}]
    }
    set high [expr {$yc + $seg / 2.0 + 1.0}]
    set low [expr {$yc - $seg / 2.0 - 1.0}]

    # strip k joins k + 1 at the top when k is odd; strips 0 and n + 1 are the dummies
    for {set k 1} {$k < $n} {incr k} {
        set yj [expr {$k % 2 ? $high : $low}]
        hwire m1 [expr {[lindex $xs $k] - 0.125}] [expr {[lindex $xs [expr {$k + 1}]] + 0.125}] $yj 0.5
    }
    foreach k [list 0 [expr {$n + 1}]] {
        vwire m1 [lindex $xs $k] [expr {$y + 0.115}] [expr {$high + 1}] 0.25
    }
    lassign $nets a t1 t2 b
    set ::pin($name.$a) [list sd [lindex $xs 1] $low]
    foreach tap [list $t1 $t2] k [list $n0 [expr {$n0 + $n1}]] {
        set xt [expr {([lindex $xs $k] + [lindex $xs [expr {$k + 1}]]) / 2.0}]
        set ::pin($name.$tap) [list sd $xt [expr {$k % 2 ? $high : $low}]]
    }
    set ::pin($name.$b) [list m1 [lindex $xs $n] [expr {$n % 2 ? $high : $low}]]
    set ::pin($name.rail) [list sd [lindex $xs 0] [expr {$y + 0.115}]]
    set ::top($name) [expr {$yc + $seg / 2.0 + 2.73}]
    set ::ring($name) [list [expr {$xc - ($n + 2) * 0.415 - 0.3}] [expr {$xc + ($n + 2) * 0.415 + 0.3}]]
    return [expr {2 * (($n + 2) * 0.415 + 0.41)}]
}

# pin up to its track, strips in m3 over the gate bar
proc rise {pin y} {
    lassign $::pin($pin) kind x y0
    switch $kind {
        sd {
            via via1 $x $y0
            via via2 $x $y0
            vwire m3 $x $y0 $y
            via via2 $x $y
        }
        m3 {
            vwire m3 $x $y0 $y
            via via2 $x $y
        }
        m1 {
            vwire m1 $x $y0 $y
            via via1 $x $y
        }
    }
}

# row of groups from x = 0, giving back its top, its right edge and a list of nets and pins
proc row {groups y} {
    set x 0.0
    set nets {}
    set top $y
    foreach {kind rail pieces} $groups {
        if {$x > 0} {
            set x [expr {$x + $::group_gap}]
        }
        set start $x
        set previous {}
        set names {}
        foreach line [split [string trim $pieces] \n] {
            set name [lindex $line 0]
            lappend names $name
            switch $kind {
                res - res_1p41 {
                    lassign $line name length a b
                    set variant [expr {$kind eq "res" ? "0p35" : "1p41"}]
                    set half [expr {[res_folds $length $variant] * [res_half_pitch $variant] + 0.41}]
                    set x [expr {$x + $half}]
                    res $name $length $x $y $variant
                    set x [expr {$x + $half + 0.3}]
                    lappend nets $a $name.a $b $name.b
                }
                rf {
                    set width [rf $name [lrange $line 1 3] [lrange $line 4 7] $x $y]
                    foreach net [lrange $line 4 7] {
                        lappend nets $net $name.$net
                    }
                    lappend nets $rail $name.rail
                    set x [expr {$x + $width + 0.3}]
                }
                mim {
                    lassign $line name w l columns rows plate_top plate_bottom
                    set w [expr {double($w) / $columns}]
                    set l [expr {double($l) / $rows}]
                    mim $name $w $l $columns $rows [expr {$x + $w / 2.0 + 0.93}] $y [expr {$plate_top eq ""}]
                    if {$plate_top ne ""} {
                        for {set c 0} {$c < $columns} {incr c} {
                            lappend nets $plate_top $name$c.top $plate_bottom $name$c.bottom
                        }
                    }
                    set x [expr {$x + [mim_width $w $columns] + 1.2}]
                }
                default {
                    lassign $line name w l d g s b
                    set type [expr {$kind eq "pmos" ? "pfet" : "nfet"}]
                    if {$kind eq "pmos"} {
                        # one n-well per body net
                        set half [expr {$l / 2.0 + 1.29}]
                        if {$previous ne ""} {
                            set x [expr {$x + ($previous eq $b ? -0.1 : 2.05)}]
                        }
                    } else {
                        set half [expr {$l / 2.0 + 0.96}]
                        if {$previous ne ""} {
                            set x [expr {$x + ($kind eq "iso" && $previous ne $b ? $::iso_gap : 0.3)}]
                        } elseif {$kind eq "iso"} {
                            set x [expr {$x + $::iso_margin}]
                        }
                    }
                    set previous $b
                    set ::body($name) $b
                    set x [expr {$x + $half}]
                    set yp [expr {$kind eq "iso" ? $y + $::iso_margin : $y}]
                    mos $name $type $w $l $x $yp
                    set x [expr {$x + $half}]
                    foreach end {d g s} {
                        set net [set $end]
                        if {$net eq $rail && $b eq $rail && $kind ne "iso"} {
                            tie $name $end $yp
                        } else {
                            lappend nets $net $name.$end
                        }
                    }
                    if {$b ne $rail} {
                        tie $name [expr {$b eq $d ? "d" : "s"}] $yp
                    }
                }
            }
            set top [expr {max($top, $::top($name))}]
        }

        # isolated p-wells split by n-well between body nets, in one deep n-well
        if {$kind eq "iso"} {
            set x [expr {$x + $::iso_margin}]
            set high [expr {$top + $::iso_margin - 0.5}]
            for {set i 1} {$i < [llength $names]} {incr i} {
                set one [lindex $names [expr {$i - 1}]]
                set two [lindex $names $i]
                if {$::body($one) ne $::body($two)} {
                    paint_box nwell [expr {[lindex $::ring($one) 1] + 0.77}] [expr {$y + 0.5}] \
                        [expr {[lindex $::ring($two) 0] - 0.77}] $high
                }
            }
            box [expr {$start + 0.8}]um [expr {$y + 0.5}]um [expr {$x - 0.8}]um ${high}um
            sky130::mvdeep_nwell_draw
            set yr [expr {$y + 0.47}]
            paint_box m1 [expr {$start + 1.2}] [expr {$yr - 0.115}] [expr {$x - 1.2}] [expr {$yr + 0.115}]
            paint_box mcon [expr {$start + 1.4}] [expr {$yr - 0.085}] [expr {$x - 1.4}] [expr {$yr + 0.085}]
            set ::pin($name.rail) [list sd [expr {$start + 1.6}] $yr]
            lappend nets $rail $name.rail
            set top [expr {$high + 1.1}]
        } elseif {$kind ni {mim rf} && $rail ne ""} {
            # rail under the rings, tapped at the left end
            set x0 [expr {[lindex $::ring([lindex $names 0]) 0] - 1.0}]
            set x1 [lindex $::ring([lindex $names end]) 1]
            hwire m1 $x0 $x1 [expr {$y + 0.115}] 0.23
            set ::pin($name.rail) [list sd [expr {$x0 + 0.3}] [expr {$y + 0.115}]]
            lappend nets $rail $name.rail
        }
    }
    list $top $x $nets
}

# channel over a row, one m2 track per net
proc channel {nets top {extra {}}} {
    set order {}
    foreach {net p} $nets {
        if {$net ni $order} {
            lappend order $net
        }
    }
    foreach net $extra {
        if {$net ni $order} {
            lappend order $net
        }
    }
    set tracks [dict create]
    set t 1
    foreach net $order {
        dict set tracks $net [list [expr {$top + $t * $::track_pitch}] 1e9 -1e9]
        incr t
    }
    foreach {net p} $nets {
        lassign [dict get $tracks $net] yt x0 x1
        rise $p $yt
        set xp [lindex $::pin($p) 1]
        dict set tracks $net [list $yt [expr {min($x0, $xp)}] [expr {max($x1, $xp)}]]
    }
    return $tracks
}

# taa cell: rows with their channels; nets shared between rows and the ports climb m3
# spines at the right edge, which faces the cs array
load taa -silent
box 0 0 0 0
set y 0.0
set rows 0
set right_edge 0.0
foreach groups $taa_rows {
    lassign [row $groups $y] row_top right nets
    set row_tracks($rows) [channel $nets $row_top]
    set right_edge [expr {max($right_edge, $right)}]
    set y [expr {$row_top + ([dict size $row_tracks($rows)] + 1) * $track_pitch + 1.0}]
    incr rows
}

# spines
set spine_nets $taa_ports
for {set r 0} {$r < $rows} {incr r} {
    foreach net [dict keys $row_tracks($r)] {
        set count 0
        for {set other 0} {$other < $rows} {incr other} {
            if {[dict exists $row_tracks($other) $net]} {incr count}
        }
        if {$count > 1 && $net ni $spine_nets} {
            lappend spine_nets $net
        }
    }
}
set i 0
foreach net $spine_nets {
    set spine($net) [expr {$right_edge + 2.0 + $i * $spine_pitch}]
    set spine_low($net) [expr {$net in $taa_ports ? -1.0 : 1e9}]
    set spine_high($net) -1e9
    incr i
}
set taa_width [expr {$right_edge + 2.0 + $i * $spine_pitch}]

for {set r 0} {$r < $rows} {incr r} {
    dict for {net track} $row_tracks($r) {
        lassign $track yt x0 x1
        if {[info exists spine($net)]} {
            set x1 $spine($net)
            via via2 $x1 $yt
            set spine_low($net) [expr {min($spine_low($net), $yt)}]
            set spine_high($net) [expr {max($spine_high($net), $yt)}]
        }
        hwire m2 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $yt
    }
}
foreach net $spine_nets {
    vwire m3 $spine($net) $spine_low($net) $spine_high($net)
}

# cs array: columns of four units, taa1's (a) and taa2's (b) in common centroid, in a
# ring of dummies with their plates tied together and joined in m4
load cs_array -silent
box 0 0 0 0
set unit [expr {$cs_side / 4.0}]
set px [mim_pitch_x $unit]
set py [mim_pitch_y $unit]
set height [expr {$cs_rows * $py - 1.2}]
set i 0
foreach side $cs_columns {
    place cs_$side$i sky130_fd_pr__cap_mim_m3_1 [expr {$i * $px}] 0 w $unit l $unit ny $cs_rows \
        ccov $mim_cover
    incr i
}

set xl [expr {-($unit / 2.0 + 0.93) - 1.2 - ($dummy_depth / 2.0 + 0.93)}]
set xr [expr {(([llength $cs_columns] - 1) * $px) + ($unit / 2.0 + 0.93) + 1.2 + ($dummy_depth / 2.0 + 0.93)}]
set yt [expr {$height / 2.0 + 1.2 + $dummy_depth / 2.0 + 0.2}]
place dummy_l sky130_fd_pr__cap_mim_m3_1 $xl 0 w $dummy_depth l $unit ny $cs_rows
place dummy_r sky130_fd_pr__cap_mim_m3_1 $xr 0 w $dummy_depth l $unit ny $cs_rows
foreach y [list $yt -$yt] tag {t b} {
    place dummy_${tag}l sky130_fd_pr__cap_mim_m3_1 $xl $y w $dummy_depth l $dummy_depth
    place dummy_${tag}r sky130_fd_pr__cap_mim_m3_1 $xr $y w $dummy_depth l $dummy_depth
    mim_short $xl $y $dummy_depth
    mim_short $xr $y $dummy_depth
    paint_box m4 $xl $y $xr [expr {$y + 0.6}]
    for {set i 0} {$i < [llength $cs_columns]} {incr i} {
        place dummy_$tag$i sky130_fd_pr__cap_mim_m3_1 [expr {$i * $px}] $y w $unit l $dummy_depth
        mim_short [expr {$i * $px}] $y $unit
    }
}
foreach x [list $xl $xr] {
    for {set r 0} {$r < $cs_rows} {incr r} {
        mim_short $x [expr {($r - ($cs_rows - 1) / 2.0) * $py}] $dummy_depth
    }
    paint_box m4 [expr {$x - 0.99}] -$yt [expr {$x - 0.47}] $yt
}

# m5 buses along the gaps between rows, where the plates have plain m4 for via4
set gaps {x2a 0 x1a 1 x1b 3 x2b 4}
foreach {net gap} $gaps {
    set y [expr {($gap - $cs_rows / 2.0) * $py}]
    # the outer two keep clear of the dummy rows' bottom contacts
    if {$gap == 0} {set y [expr {$y + 0.3}]}
    if {$gap == $cs_rows} {set y [expr {$y - 0.3}]}
    set ybus($net) $y
    paint_box m5 [expr {$xl - 3}] [expr {$y - 1}] [expr {$xr + 3}] [expr {$y + 1}]
}
set i 0
foreach side $cs_columns {
    set x [expr {$i * $px}]
    via via4 [expr {$x - 0.73}] $ybus(x1$side)
    via via4 [expr {$x + $unit / 2.0 + 0.67}] $ybus(x2$side)
    incr i
}

# dummies to avss, in m4 below the left column
set x_dummy [expr {$xl - 0.73}]
set y_dummy [expr {-$yt - $dummy_depth / 2.0 - 1.0}]
vwire m4 $x_dummy [expr {$y_dummy - 0.26}] -$yt 0.52
set cs_left [expr {$xl - $dummy_depth / 2.0 - 0.93}]
set cs_right [expr {$xr + $dummy_depth / 2.0 + 0.93}]
set cs_bottom [expr {-$yt - $dummy_depth / 2.0 - 0.2}]

# the parts under the cs array: one row drawn upside down, so that its pins drop to the
# channel at the bottom of fdnr2 that carries every net between the parts
load parts -silent
box 0 0 0 0
lassign [row $fdnr_row 0.0] parts_top parts_width nets
set extra {}
foreach {port net} [concat $taa1_nets $taa2_nets] {
    if {$port ni {x1 x2}} {lappend extra $net}
}
set tracks [channel $nets $parts_top $extra]

# fdnr2: taa1, the array over the parts and taa2, mirrored so its spines face left
load fdnr2 -silent
box 0 0 0 0
set flip [expr {$parts_top + ([dict size $tracks] + 1) * $track_pitch}]
dict for {net track} $tracks {
    lassign $track yt x0 x1
    dict set tracks $net [list [expr {$flip - $yt}] $x0 $x1]
}
set base [expr {$flip - $parts_top + 1.0}]
set middle [expr {max($cs_right - $cs_left, $parts_width)}]
set parts_x [expr {$taa_width + 2.0 + ($middle - $parts_width) / 2.0}]
set cs_x [expr {$taa_width + 2.0 + ($middle - $cs_right + $cs_left) / 2.0 - $cs_left}]
set cs_y [expr {$flip + 2.0 - $cs_bottom}]
set taa2_x [expr {2 * $taa_width + $middle + 4.0}]
getcell parts v child 0 0 parent ${parts_x}um ${flip}um
identify xparts
getcell taa child 0 0 parent 0um ${base}um
identify xtaa1
getcell taa h child 0 0 parent ${taa2_x}um ${base}um
identify xtaa2
getcell cs_array child 0 0 parent ${cs_x}um ${cs_y}um
identify xcs
dict for {net track} $tracks {
    lassign $track yt x0 x1
    if {$x0 < 1e9} {
        dict set tracks $net [list $yt [expr {$x0 + $parts_x}] [expr {$x1 + $parts_x}]]
    }
}

# taa ports down to the channel, cs buses across to the taa spines
proc drop {net x y} {
    lassign [dict get $::tracks $net] yt x0 x1
    vwire m3 $x $yt $y
    via via2 $x $yt
    dict set ::tracks $net [list $yt [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
}
foreach map [list $taa1_nets $taa2_nets] x0 [list 0.0 $taa2_x] dir {1 -1} {
    foreach {port net} $map {
        set x [expr {$x0 + $dir * $spine($port)}]
        if {$port in {x1 x2}} {
            set y [expr {$cs_y + $ybus($net)}]
            set edge [expr {$dir > 0 ? $cs_x + $xl - 3 : $cs_x + $xr + 3}]
            paint_box m5 $edge [expr {$y - 1}] [expr {$x - $dir * 0.8}] [expr {$y + 1}]
            via via4 $x $y
            via via3 $x $y
            if {$y > $base + $spine_high($port)} {
                vwire m3 $x [expr {$base + $spine_high($port) - 0.2}] $y
            }
        } else {
            drop $net $x [expr {$base - 1.0}]
        }
    }
}
hwire m4 $spine(avss) [expr {$cs_x + $x_dummy + 0.26}] [expr {$cs_y + $y_dummy}] 0.52
via via3 $spine(avss) [expr {$cs_y + $y_dummy}]

# tracks, the ports at their left ends
set port_x -3.0
dict for {net track} $tracks {
    lassign $track yt x0 x1
    if {$net in $ports} {
        set x0 $port_x
    }
    hwire m2 [expr {$x0 - 0.2}] [expr {$x1 + 0.2}] $yt
}
foreach net $ports {
    port_label $net m2 [expr {$port_x + 0.3}] [lindex [dict get $tracks $net] 0]
}
foreach net {vd vi} {
    lassign [dict get $tracks $net] yt x0
    port_label $net m2 [expr {$x0 + 0.3}] $yt 0
}

gds write $out/fdnr2.gds

# magic's full rules for a quick look; signoff runs them and the kit's klayout deck
drc style drc(full)
foreach cell {taa fdnr2} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "$cell: [llength $boxes] x $why"
        incr count [llength $boxes]
    }
    puts "$cell: $count magic drc errors"
}
quit -noprompt
