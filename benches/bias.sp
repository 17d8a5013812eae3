bias reference testbench: core, outputs, start-up device, follower gm times rb

vsup sup 0 {vdd}
rsup sup avdd 1k
vcore avdd avddc 0
xdut ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 avddc 0 bias

* one taa on output 0, inputs and output at mid-supply
vhalf half 0 {vdd/2}
vm0 tib ib0 0
xtaa half half half tib avdd 0 a1 a2 taa
xwells a1 a2 avdd wells
iweak avdd tib dc 0

* the other taa inputs: 8/4 pmos diode over 612 um of res_xhigh_po
vm1 avdd d1 0
xr1 d1 q1 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl1 ib1 ib1 q1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm2 avdd d2 0
xr2 d2 q2 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl2 ib2 ib2 q2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm3 avdd d3 0
xr3 d3 q3 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl3 ib3 ib3 q3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm4 avdd d4 0
xr4 d4 q4 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl4 ib4 ib4 q4 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm5 avdd d5 0
xr5 d5 q5 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl5 ib5 ib5 q5 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm6 avdd d6 0
xr6 d6 q6 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl6 ib6 ib6 q6 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vm7 avdd d7 0
xr7 d7 q7 0 sky130_fd_pr__res_xhigh_po_0p35 l=612
xl7 ib7 ib7 q7 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer, vmid and vrf inputs: 2/8 pmos diodes
vm8 avdd d8 0
xl8 ib8 ib8 d8 d8 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm9 avdd d9 0
xl9 ib9 ib9 d9 d9 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vm10 avdd d10 0
xl10 ib10 ib10 d10 d10 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lone copy of rb at the core's own voltage
elone lone 0 xdut.vrb 0 1
xlone lone 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=170

* compliance copy, output 0 forced by a source
vsupc supc 0 {vdd}
rsupc supc avddk 1k
vforce kb0 0 {vdd/2}
xcomp kb0 kb1 kb2 kb3 kb4 kb5 kb6 kb7 kb8 kb9 kb10 avddk 0 bias
xk1 kb1 kb1 avddk avddk sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
rk2 kb1 kb2 1
rk3 kb1 kb3 1
rk4 kb1 kb4 1
rk5 kb1 kb5 1
rk6 kb1 kb6 1
rk7 kb1 kb7 1
rk8 kb1 kb8 1
rk9 kb1 kb9 1
rk10 kb1 kb10 1

btemp tk 0 v={temper + 273.15}

* the taa has a second operating point with its followers off
.nodeset v(xtaa.x1)={vdd/2+0.3} v(xtaa.x2)={vdd/2+0.3}

.control
set num_threads=1

* operating point
op
let ut = 8.617333e-5*v(tk)
let icore = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let rb = v(lone)/abs(i(elone))
let irb = v(xdut.vrb)/rb
let istart = @m.xdut.xs9.msky130_fd_pr__nfet_g5v0d10v5[id]
let istack = @m.xdut.xs8.msky130_fd_pr__pfet_g5v0d10v5[id]
let iout = vector(11)
let iout[0] = i(vm0)
let iout[1] = i(vm1)
let iout[2] = i(vm2)
let iout[3] = i(vm3)
let iout[4] = i(vm4)
let iout[5] = i(vm5)
let iout[6] = i(vm6)
let iout[7] = i(vm7)
let iout[8] = i(vm8)
let iout[9] = i(vm9)
let iout[10] = i(vm10)
let inmos = @m.xtaa.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gmn = @m.xtaa.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let ipmos = abs(@m.xtaa.xp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let gmp = abs(@m.xtaa.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm])
let vrb = v(xdut.vrb)
let vgn = v(xdut.vgn)
let vgp = v(xdut.vgp)
let vbn = v(xdut.vbn)
let vcn = v(xdut.vcn)
let vs = v(xdut.s)

* a dead or false operating point stops here. ngspice falls back to a transient operating point
* when op fails, so the currents must also agree with each other, within 25 % to leave room for
* mismatch (the pmos mirror alone puts the narrow device 4 % above rb's current).
if (icore < 30e-9) | (icore > 300e-9)
  echo error: core current $&icore A is outside 30 to 300 nA
  quit 1
end
if abs(irb/icore - 1) > 0.25
  echo error: core current $&icore A disagrees with rb current $&irb A
  quit 1
end
if istart > 1e-9
  echo error: start-up device still injects $&istart A
  quit 1
end
if (vecmin(iout) < 0.75*icore) | (vecmax(iout) > 1.25*icore)
  echo error: an output current is more than 25 % from the core current
  quit 1
end
if (inmos < 30e-9) | (ipmos < 30e-9)
  echo error: taa followers off, $&inmos A and $&ipmos A
  quit 1
end

print vrb vgn vgp vbn vcn vs

* outputs and start-up
let icore_na = icore*1e9
let iout_na = mean(iout)*1e9
let spread_pct = (vecmax(iout) - vecmin(iout))/mean(iout)*100
let iblock_ua = i(vcore)*1e6
let istart_pa = istart*1e12
let istack_pa = istack*1e12
let rb_mohm = rb*1e-6
print icore_na iout_na spread_pct iblock_ua istart_pa istack_pa rb_mohm

* followers on output 0
let gmrb_n = gmn*rb
let gmrb_p = gmp*rb
let ifollow_n_na = inmos*1e9
let ifollow_p_na = ipmos*1e9
let taa_ratio_n = inmos/iout[0]
let taa_ratio_p = ipmos/iout[0]
let gm_over_i_n = gmn/inmos
let gm_over_i_p = gmp/ipmos
print gmrb_n gmrb_p ifollow_n_na ifollow_p_na taa_ratio_n taa_ratio_p gm_over_i_n gm_over_i_p

* gm times rb for each unit of the taa's own mirror ratio, which the bias alone sets
let gmrb_unit_n = gmrb_n/taa_ratio_n
let gmrb_unit_p = gmrb_p/taa_ratio_p
print gmrb_unit_n gmrb_unit_p
set icore = $&icore
set inmos = $&inmos
set ipmos = $&ipmos
set gm_over_i_n = $&gm_over_i_n
set gm_over_i_p = $&gm_over_i_p

* slope factor n of each follower from its own gm/I at about a hundredth of its current, with
* most of the bias diverted through iweak. The level gm n UT / I reads 1 in weak inversion, and
* the inversion coefficient follows from it by the ekv interpolation. The kit's nfet has its
* highest gm/I near 30 to 100 nA a square, so level_n can read a little above 1 and ic_n below 0.
let ishunt = 0.99*iout[0]
alter iweak dc = $&ishunt
op
let ut = 8.617333e-5*v(tk)
let inmos_low = @m.xtaa.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipmos_low = abs(@m.xtaa.xp1.msky130_fd_pr__pfet_g5v0d10v5[id])
if (inmos_low > $inmos/20) | (ipmos_low > $ipmos/20) | (inmos_low < 0) | (ipmos_low < 0)
  echo error: the followers did not drop to a twentieth of their current
  quit 1
end
let slope_n = inmos_low/(@m.xtaa.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm]*ut)
let slope_p = ipmos_low/(abs(@m.xtaa.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm])*ut)
let level_n = $gm_over_i_n*slope_n*ut
let level_p = $gm_over_i_p*slope_p*ut
let ic_n = ((2/level_n - 1)^2 - 1)/4
let ic_p = ((2/level_p - 1)^2 - 1)/4
let ifollow_n_low_na = inmos_low*1e9
let ifollow_p_low_na = ipmos_low*1e9
print ifollow_n_low_na ifollow_p_low_na slope_n slope_p level_n level_p ic_n ic_p

* compliance of output 0 from 0.6 V to 0.9 V below the supply
let vtop = v(supc) - 0.9
set vtops = $&vtop
dc vforce 0.6 $vtops 0.01
let isink = abs(i(vforce))
if (vecmin(isink) < 0.75*$icore) | (vecmax(isink) > 1.25*$icore)
  echo error: the forced output leaves 25 % of the core current within the sweep
  quit 1
end
let compliance_pct = (vecmax(isink) - vecmin(isink))/mean(isink)*100
let isink_na = mean(isink)*1e9
print compliance_pct isink_na
.endc
.end
