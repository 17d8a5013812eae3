reference start-up on a supply ramp
.include benches/dut.inc

* avdd ramps from 0 at 10 us over ramp_us, vddl is up already
vavdd avdd_s 0 pwl(0 0 10u 0 {10e-6 + ramp_us * 1e-6} {vdd})
ravdd avdd_s avdd 2
vvddl vddl_s 0 {vddl}
rvddl vddl_s vddl 10
vin src srcb dc 0

* the bias core's reference resistor alone, for its value at this corner
vlone lone 0 1
xlone lone 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=365

.param tstop={ramp_us * 1e-6 + 8.01e-3}
.tran 1u {tstop} 0 5u
.control
set num_threads=1
save v(xdut.xbias.nref) i(vlone) v(vmid) v(xdut.d2) v(xdut.d4) v(xdut.d6) v(xdut.d8)
run
let rref = -1 / i(vlone)
let iref = v(xdut.xbias.nref) / rref
let last = length(time) - 1
let tend = time[last]
print tend
meas tran ifinal find iref at=$&tend
let thr = 0.9 * ifinal
meas tran t90 when iref=$&thr rise=last
let start_us = (t90 - 10e-6) * 1e6
let iref_na = ifinal * 1e9
print start_us iref_na

* every fdnr node back at mid-supply, which a taa stuck with its followers off would not be
let fdnr_offset_mv = 0
foreach node xdut.d2 xdut.d4 xdut.d6 xdut.d8
  meas tran vnode find v($node) at=$&tend
  meas tran vref find v(vmid) at=$&tend
  let offset = abs(vnode - vref) * 1e3
  if offset > fdnr_offset_mv
    let fdnr_offset_mv = offset
  end
end
print fdnr_offset_mv
.endc
.end
