FDNR bench: D and Q of the four FDNRs at 3 kHz, sense and drive joined

vsup avdd 0 {vdd}
vmid vmid 0 {vdd/2}
vrf vrf 0 {vdd/2}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt0b t0b 0 0
vt1b t1b 0 {vdd}

* each node driven through 300 kohm, which puts the series null near 6 kHz, clear of 3 kHz
vs2 s2 vmid dc 0 ac 1
rs2 s2 n2 300k
xd2 n2 n2 vmid vrf b2a b2b t0 t0b t1 t1b avdd 0 fdnr2
ib2a b2a 0 100n
ib2b b2b 0 100n
vs4 s4 vmid dc 0 ac 1
rs4 s4 n4 300k
xd4 n4 n4 vmid vrf b4a b4b t0 t0b t1 t1b avdd 0 fdnr4
ib4a b4a 0 100n
ib4b b4b 0 100n
vs6 s6 vmid dc 0 ac 1
rs6 s6 n6 300k
xd6 n6 n6 vmid vrf b6a b6b t0 t0b t1 t1b avdd 0 fdnr6
ib6a b6a 0 100n
ib6b b6b 0 100n
vs8 s8 vmid dc 0 ac 1
rs8 s8 n8 300k
xd8 n8 n8 vmid vrf b8a b8b t0 t0b t1 t1b avdd 0 fdnr8
ib8a b8a 0 100n
ib8b b8b 0 100n

* lone kit instances for the corner's Cs and RF at code 1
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
let rf2 = 0.1/abs(i(vrf2))
let rf4 = 0.1/abs(i(vrf4))
let rf6 = 0.1/abs(i(vrf6))
let rf8 = 0.1/abs(i(vrf8))
set rf2 = $&rf2
set rf4 = $&rf4
set rf6 = $&rf6
set rf8 = $&rf8

* admittance at 3 kHz, current from the source over the node voltage
ac lin 1 3k 3k
let w = 2*pi*3e3
let cs = abs(i(vcref))/w
let cs_pf = cs*1e12
print cs_pf
let y2 = -i(vs2)/v(n2)
let y4 = -i(vs4)/v(n4)
let y6 = -i(vs6)/v(n6)
let y8 = -i(vs8)/v(n8)
let d2 = -real(y2)/w^2
let d4 = -real(y4)/w^2
let d6 = -real(y6)/w^2
let d8 = -real(y8)/w^2
let d2_err_pct = (d2/(4*cs^2*$rf2) - 1)*100
let d4_err_pct = (d4/(4*cs^2*$rf4) - 1)*100
let d6_err_pct = (d6/(4*cs^2*$rf6) - 1)*100
let d8_err_pct = (d8/(4*cs^2*$rf8) - 1)*100
let q2_3k = -real(y2)/imag(y2)
let q4_3k = -real(y4)/imag(y4)
let q6_3k = -real(y6)/imag(y6)
let q8_3k = -real(y8)/imag(y8)
let phase2_mrad = -imag(y2)/abs(real(y2))*1e3
let phase4_mrad = -imag(y4)/abs(real(y4))*1e3
let phase6_mrad = -imag(y6)/abs(real(y6))*1e3
let phase8_mrad = -imag(y8)/abs(real(y8))*1e3
let d2_fs = d2*1e15
print d2_fs d2_err_pct d4_err_pct d6_err_pct d8_err_pct
print q2_3k q4_3k q6_3k q8_3k
print phase2_mrad phase4_mrad phase6_mrad phase8_mrad
if real(y2) > 0
  echo error: fdnr2 admittance has the wrong sign
  quit 1
end
.endc
.end
