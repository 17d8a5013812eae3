# writes the synthetic waveforms of tests/cases (run from the project root)
proc write_file {name text} {
    set fh [open [file join tests cases $name] w]
    puts -nonewline $fh $text
    close $fh
}

# a response that is piecewise linear in log f, so every figure is exact:
# flat with a 0.6 dB bump at 400 Hz, -10 dB an octave above 2 kHz, and a
# narrow rebound to -5 dB at 100 kHz; the reference differs by a bump of
# height ref_bump at 1.5 kHz (inside the passband) and 0.8 dB at 2.3 kHz
# (outside it)
proc bump {f centre height halfwidth} {
    set x [expr {abs(log($f / $centre) / log(2.0)) / $halfwidth}]
    return [expr {$x < 1.0 ? $height * (1.0 - $x) : 0.0}]
}
proc response {f} {
    set g [bump $f 400.0 0.6 1.0]
    if {$f > 2000.0} {
        set g [expr {-10.0 * log($f / 2000.0) / log(2.0)}]
    }
    set spike [expr {-5.0 - 60.0 * abs(log($f / 1e5) / log(2.0)) / 0.1}]
    return [expr {max($g, $spike)}]
}
proc ac_case {name ref_bump} {
    set text ""
    set n 0
    foreach decade {1 2 3 4 5} {
        for {set i 0} {$i < 100} {incr i} {
            lappend freqs [expr {pow(10.0, $decade + $i / 100.0)}]
        }
    }
    lappend freqs 1.2e6
    # exact corners on the grid
    lappend freqs 400.0 1000.0 1500.0 2000.0 1e5
    set freqs [lsort -real -unique $freqs]
    foreach f $freqs {
        set g [response $f]
        set r [expr {$g + [bump $f 1500.0 $ref_bump 0.25] + [bump $f 2300.0 0.8 0.05]}]
        append text [format "%.10e %.10e %.10e %.10e\n" $f $g $f $r]
    }
    write_file $name $text
}
ac_case ac_known.dat 0.35
ac_case ac_known_low.dat -0.35

# garbled and short files
write_file ac_garbled.dat "1.0e1 -6.0 1.0e1 -6.0\n2.0e1 -6.0 abc -6.0\n"
write_file ac_ragged.dat "1.0e1 -6.0 1.0e1 -6.0\n2.0e1 -6.0 2.0e1\n"
write_file ac_nan.dat "1.0e1 -6.0 1.0e1 -6.0\n2.0e1 nan 2.0e1 -6.0\n"

# four periods of 1 kHz, 0.1 V, with 0.5 mV of second and 1 mV of third
# harmonic (thd 1.118 %), sampled every 10 us; a last row at the end time
# as ngspice's linearize writes it; out, in and mid as the thd bench writes
set text ""
set pi 3.14159265358979
for {set i 0} {$i <= 400} {incr i} {
    set t [expr {$i * 1e-5}]
    set w [expr {2.0 * $pi * 1000.0 * $t}]
    set out [expr {1.65 + 0.003 + 0.1 * sin($w) + 0.0005 * sin(2.0 * $w + 0.3) + 0.001 * sin(3.0 * $w + 1.1)}]
    set in [expr {1.65 + 0.2 * sin($w - 0.2)}]
    append text [format "%.9e %.9e %.9e %.9e %.9e %.9e\n" $t $out $t $in $t 1.65]
}
write_file thd_known.dat $text
