output step after an input step, with its settled gain and ring
.include benches/fixture.inc
.include benches/trim_lone.inc

* 100 mv step with a 1 us edge at 1 ms
vin src srcb dc 0 pwl(0 0 1m 0 1.001m 0.1)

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
save v(out) v(vmid)
tran 5u 25m 0 5u

* the output before the step must sit near vmid, and its settled step must be the
* passband gain, or a dead or railed output would read no ring
meas tran out_before avg v(out) from=0.5m to=1m
meas tran mid_before avg v(vmid) from=0.5m to=1m
meas tran out_settled avg v(out) from=20m to=25m
meas tran omax max v(out) from=20m to=25m
meas tran omin min v(out) from=20m to=25m
let out_dc_mv = 1e3 * (out_before - mid_before)
let step_v = out_settled - out_before
print out_dc_mv step_v
if step_v < 1e-6
  echo note: the output did not step up, so its gain is taken from 1 uV
  let step_v = 1e-6
end
let step_gain_db = 20 * log10(step_v / 0.1)
let ring_mvpp = 1e3 * (omax - omin)
print step_gain_db ring_mvpp
.endc
.end
