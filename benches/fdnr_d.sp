FDNR D2 alone: D at 1 kHz through a 300 kohm source, against 4 Cs^2 Rt

* gmin stepping from the start, as in benches/dut.inc, for the split resistors' inner nodes
.option noopiter

vsup avdd 0 {vdd}
vmid vmid 0 {vdd/2}
vrf vrf 0 {vdd/2}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt0b t0b 0 0
vt1b t1b 0 {vdd}

vs s vmid dc 0 ac 1
rs s n 300k
* the follower wells' junctions, which the extraction lacks, beside the cell as in the top cell
.include cells/wells.spice
xd2 n n vmid vrf b1 b2 t0 t0b t1 t1b avdd 0 a11 a12 a21 a22 fdnr2
xw1 a11 a12 avdd wells
xw2 a21 a22 avdd wells
ib1 b1 0 100n
ib2 b2 0 100n

* the corner's lone cs, and vd network at code 1
xcs_ref cref 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
vcref cref 0 dc 0 ac 1
.include benches/rf_lone.inc

.control
set num_threads=1
option gmin=1e-15

* operating point, node and vd near mid-supply
op
let off_mv = (v(n) - v(vmid))*1e3
let vd_off_mv = (v(xd2.vd) - v(vmid))*1e3
print off_mv vd_off_mv
if (abs(off_mv) > 300) | (abs(vd_off_mv) > 300)
  echo error: fdnr2 operating point out of range
  quit 1
end

* transresistance of the lone vd network
let rt = v(rtm2)/abs(i(vrf2))
let rt_kohm = rt/1e3
if (rt_kohm < 900) | (rt_kohm > 1600)
  echo error: lone vd network out of range
  quit 1
end
set rt = $&rt

* admittance at 1 kHz
ac lin 1 1k 1k
let w = 2*pi*1e3
let cs = abs(i(vcref))/w
let cs_pf = cs*1e12
if (cs_pf < 18) | (cs_pf > 30)
  echo error: lone cs out of range
  quit 1
end
let rt_kohm = $rt/1e3
let y = -i(vs)/v(n)
if real(y) > 0
  echo error: fdnr2 admittance has the wrong sign
  quit 1
end
let d2_fs = -real(y)/w^2*1e15
let d2_err_pct = (d2_fs/(4*cs^2*$rt*1e15) - 1)*100
print cs_pf rt_kohm d2_fs d2_err_pct
.endc
.end
