# known answer for the noise correction: one resistor behind one switch
# into 100 pF, whose output noise is 4kT R over a single pole
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require noise

set fixture {
vdd avdd 0 {vdd}
vin a 0 dc 1.0 ac 1
xdut a b avdd 0 rswtest
cl b 0 100p
* a twin carrying 1 uA gives the resistance independently of the tool
iprobe bb 0 1u
vprobe aa 0 1.0
xtwin aa bb avdd 0 rswtest
}
set result [noise::run [dict create \
    dir $env(SIGNOFF_DIR) header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    temp $env(SIGNOFF_TEMP) cell rswtest path xdut nodes {a b avdd 0} \
    fixture $fixture input vin output b fstart 20 fstop 3000]]

set log [noise::ngspice $env(SIGNOFF_DIR) twin "twin resistance\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$fixture\n.control\nop\nlet rtotal = v(aa) - v(bb)\nlet rtotal = rtotal / 1u\nprint rtotal\n.endc\n.end"]
set rtotal [measure::printed [measure::read_prints $log] rtotal]

set pi 3.14159265358979
set kt [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15)}]
set tau [expr {$rtotal * 100e-12}]
set expected [expr {4.0 * $kt * $rtotal / (2.0 * $pi * $tau) * (atan(2.0 * $pi * 3000 * $tau) - atan(2.0 * $pi * 20 * $tau))}]
puts [format "rtotal_ohm = %.6g" $rtotal]
puts [format "vn_uvrms = %.6g" [expr {1e6 * sqrt([dict get $result total])}]]
puts [format "expected_uvrms = %.6g" [expr {1e6 * sqrt($expected)}]]
puts [format "switches = %d" [dict get $result switches]]
