FDNR bench: D, Q and phase error of the four FDNRs at 1 and 3 kHz, and vd at full scale

vsup avdd 0 {vdd}
vmid vmid 0 {vdd/2}
vrf vrf 0 {vdd/2}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt0b t0b 0 0
vt1b t1b 0 {vdd}

* each node driven through 300 kohm, which puts the series null near 6 kHz, clear of 3 kHz;
* the follower wells' junctions sit beside each fdnr, as in the top cell
vs2 s2 vmid dc 0 ac 1
rs2 s2 n2 300k
xd2 n2 n2 vmid vrf b2a b2b t0 t0b t1 t1b avdd 0 w2a1 w2a2 w2b1 w2b2 fdnr2
xw2a w2a1 w2a2 avdd wells
xw2b w2b1 w2b2 avdd wells
ib2a b2a 0 100n
ib2b b2b 0 100n
vs4 s4 vmid dc 0 ac 1
rs4 s4 n4 300k
xd4 n4 n4 vmid vrf b4a b4b t0 t0b t1 t1b avdd 0 w4a1 w4a2 w4b1 w4b2 fdnr4
xw4a w4a1 w4a2 avdd wells
xw4b w4b1 w4b2 avdd wells
ib4a b4a 0 100n
ib4b b4b 0 100n
vs6 s6 vmid dc 0 ac 1
rs6 s6 n6 300k
xd6 n6 n6 vmid vrf b6a b6b t0 t0b t1 t1b avdd 0 w6a1 w6a2 w6b1 w6b2 fdnr6
xw6a w6a1 w6a2 avdd wells
xw6b w6b1 w6b2 avdd wells
ib6a b6a 0 100n
ib6b b6b 0 100n
vs8 s8 vmid dc 0 ac 1
rs8 s8 n8 300k
xd8 n8 n8 vmid vrf b8a b8b t0 t0b t1 t1b avdd 0 w8a1 w8a2 w8b1 w8b2 fdnr8
xw8a w8a1 w8a2 avdd wells
xw8b w8b1 w8b2 avdd wells
ib8a b8a 0 100n
ib8b b8b 0 100n

* lone kit instances for the corner's Cs and vd network at code 1
xcs_ref cref 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
vcref cref 0 dc 0 ac 1
.include benches/rf_lone.inc

.control
set num_threads=1
option gmin=1e-15

* operating point, every node near mid-supply
op
foreach n 2 4 6 8
  let off = (v(n{$n}) - v(vmid))*1e3
  let offd = (v(xd{$n}.vd) - v(vmid))*1e3
  echo node $n offset $&off mV, vd offset $&offd mV
  if (abs(off) > 300) | (abs(offd) > 300)
    echo error: fdnr $n operating point out of range
    quit 1
  end
end
* transresistance of each vd network: rf, r1 and r2 alone with 0.1 V on vd
let rt2 = v(rtm2)/abs(i(vrf2))
set rt2 = $&rt2
let rt4 = v(rtm4)/abs(i(vrf4))
set rt4 = $&rt4
let rt6 = v(rtm6)/abs(i(vrf6))
set rt6 = $&rt6
let rt8 = v(rtm8)/abs(i(vrf8))
set rt8 = $&rt8
let rt2_kohm = rt2/1e3
print rt2_kohm
if (rt2_kohm < 900) | (rt2_kohm > 1600)
  echo error: lone vd network of fdnr2 out of range
  quit 1
end

* admittance at 1 and 3 kHz, current from the source over the node voltage
ac lin 3 1k 3k
let w = 2*pi*frequency
let cs = abs(i(vcref))/w
let cs_pf = cs[2]*1e12
print cs_pf
let y = -i(vs2)/v(n2)
if real(y[2]) > 0
  echo error: fdnr 2 admittance has the wrong sign
  quit 1
end
let d = -real(y)/w^2
let err = (d/(4*cs^2*$rt2) - 1)*100
let q = -real(y)/imag(y)
let ph = -imag(y)/abs(real(y))*1e3
let d2_err_pct = err[2]
let q2_1k = q[0]
let q2_3k = q[2]
let phase2_1k_mrad = ph[0]
let phase2_3k_mrad = ph[2]
let y = -i(vs4)/v(n4)
if real(y[2]) > 0
  echo error: fdnr 4 admittance has the wrong sign
  quit 1
end
let d = -real(y)/w^2
let err = (d/(4*cs^2*$rt4) - 1)*100
let q = -real(y)/imag(y)
let ph = -imag(y)/abs(real(y))*1e3
let d4_err_pct = err[2]
let q4_1k = q[0]
let q4_3k = q[2]
let phase4_1k_mrad = ph[0]
let phase4_3k_mrad = ph[2]
let y = -i(vs6)/v(n6)
if real(y[2]) > 0
  echo error: fdnr 6 admittance has the wrong sign
  quit 1
end
let d = -real(y)/w^2
let err = (d/(4*cs^2*$rt6) - 1)*100
let q = -real(y)/imag(y)
let ph = -imag(y)/abs(real(y))*1e3
let d6_err_pct = err[2]
let q6_1k = q[0]
let q6_3k = q[2]
let phase6_1k_mrad = ph[0]
let phase6_3k_mrad = ph[2]
let y = -i(vs8)/v(n8)
if real(y[2]) > 0
  echo error: fdnr 8 admittance has the wrong sign
  quit 1
end
let d = -real(y)/w^2
let err = (d/(4*cs^2*$rt8) - 1)*100
let q = -real(y)/imag(y)
let ph = -imag(y)/abs(real(y))*1e3
let d8_err_pct = err[2]
let q8_1k = q[0]
let q8_3k = q[2]
let phase8_1k_mrad = ph[0]
let phase8_3k_mrad = ph[2]
let d2_fs = -real(-i(vs2)/v(n2))[2]/w[2]^2*1e15
print d2_fs d2_err_pct d4_err_pct d6_err_pct d8_err_pct
print q2_1k q4_1k q6_1k q8_1k q2_3k q4_3k q6_3k q8_3k
print phase2_1k_mrad phase4_1k_mrad phase6_1k_mrad phase8_1k_mrad
print phase2_3k_mrad phase4_3k_mrad phase6_3k_mrad phase8_3k_mrad

* full scale at 3 kHz: 200 mV at each source puts about 280 mV on its node, as the ladder
* does at the band edge for 400 mVpp in; vd and taa2's input must stay in taa1's range
alter vs2 sin = [ 0 0.2 3k ]
alter vs4 sin = [ 0 0.2 3k ]
alter vs6 sin = [ 0 0.2 3k ]
alter vs8 sin = [ 0 0.2 3k ]
tran 2u 1m 0 2u
let vd_peak_mv = 0
let node_peak_mv = 0
foreach n 2 4 6 8
  meas tran nhi max v(n{$n}) from=0.5m to=1m
  meas tran nlo min v(n{$n}) from=0.5m to=1m
  meas tran dhi max v(xd{$n}.vd) from=0.5m to=1m
  meas tran dlo min v(xd{$n}.vd) from=0.5m to=1m
  meas tran vmidt avg v(vmid) from=0.5m to=1m
  let npk = max(nhi - vmidt, vmidt - nlo)*1e3
  let dpk = max(dhi - vmidt, vmidt - dlo)*1e3
  echo fdnr $n node peak $&npk mV, vd peak $&dpk mV
  if npk > node_peak_mv
    let node_peak_mv = npk
  end
  if dpk > vd_peak_mv
    let vd_peak_mv = dpk
  end
end
print node_peak_mv vd_peak_mv
if node_peak_mv < 150
  echo error: the full-scale drive did not reach the nodes
  quit 1
end
.endc
.end
