thd and gain of the filter, 1 khz, 400 mvpp about mid-supply
.include benches/fixture.inc
.include benches/trim_lone.inc

vin src srcb dc 0 sin(0 0.2 1k)

.control
set num_threads=1
* production trim code from this corner's lone cs, vd networks and rtest, by the rule of
* tcl/trim.tcl; the ac bench takes the filter's own test-mode nulls instead
op
let lone_rt2 = -v(rtm2)/i(vrf2)
let lone_rt4 = -v(rtm4)/i(vrf4)
let lone_rt6 = -v(rtm6)/i(vrf6)
let lone_rt8 = -v(rtm8)/i(vrf8)
let lone_rtest = -0.1/i(vrt)
set lone_rt = "$&lone_rt2 $&lone_rt4 $&lone_rt6 $&lone_rt8 $&lone_rtest"
ac lin 1 1e3 1e3
let lone_cs = mag(i(vcs))/(2*pi*1e3)
echo "$&lone_cs $lone_rt" > trim_lone.txt
shell tclsh $ROOT/benches/trim_pick.tcl lone
load trim.raw
print trim_code
set ft0 = $&ft0_set
set ft1 = $&ft1_set
alterparam ft0_level=$ft0
alterparam ft1_level=$ft1
reset
save v(out) v(in) v(vmid)
tran 2u 12m 0 2u
linearize v(out) v(in) v(vmid)
wrdata thd.dat v(out) v(in) v(vmid)
.endc
.end
