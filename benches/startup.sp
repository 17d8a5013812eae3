reference start-up on a supply ramp
.include benches/dut.inc

* avdd ramps from 0 at 10 us over ramp_us, vddl is up already
vavdd avdd_s 0 pwl(0 0 10u 0 {10e-6 + ramp_us * 1e-6} {vdd})
ravdd avdd_s avdd 2
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
vin src srcb dc 0
vhalf half 0 {vdd/2}

* the bias core's rb alone, for its value at this corner
vlone lone 0 1
xlone lone 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=170

.param tstop={ramp_us * 1e-6 + 8.01e-3}
* every node starts at 0 V (uic) like the supply, because the operating point with the supply at
* 0 converged at slow to a false state with vmid at -0.43 V. Steps are held to 1 us, because at
* 5 us the trapezoidal rule threw vmid to -0.9 V in one step at slow after a 1 ms ramp.
.tran 1u {tstop} 0 1u uic
.control
set num_threads=1
save v(xdut.xbias.vrb) v(xdut.xbias.s) i(vlone) v(half) v(vmid) v(xdut.d2) v(xdut.d4) v(xdut.d6) v(xdut.d8)
run
let last = length(time) - 1
let tend = time[last]
let half_end = v(half)[last]

* vmid and every fdnr node back at mid-supply, which a taa stuck with its followers off
* would not reach
let mid_offset_mv = 0
foreach node vmid xdut.d2 xdut.d4 xdut.d6 xdut.d8
  let offset = (v($node)[last] - half_end)*1e3
  if abs(offset) > 300
    echo error: $node sits $&offset mV from mid-supply at the end of the run
    quit 1
  end
  if abs(offset) > mid_offset_mv
    let mid_offset_mv = abs(offset)
  end
end

* start-up device released
let kick = v(xdut.xbias.s)[last]
if kick > 0.2
  echo error: the start-up gate is still at $&kick V at the end of the run
  quit 1
end

* reference current from the voltage across rb
let rb = -1/i(vlone)
let iref = v(xdut.xbias.vrb)/rb
meas tran ifinal find iref at=$&tend
let thr = 0.9*ifinal
meas tran t90 when iref=$&thr rise=last
let start_us = (t90 - 10e-6)*1e6
let iref_na = ifinal*1e9
print start_us iref_na mid_offset_mv
.endc
.end
