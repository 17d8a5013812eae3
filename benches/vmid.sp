mid-supply generator testbench

vsup avdd 0 {vdd}
vhalf half 0 {vdd/2}

* temperature for the divider noise estimate
btemp tk 0 v={temper + 273.15}

* cell under test with its ladder load
vdd1 avdd avdd1 0
ib1 ib1 0 100n
ib2 ib2 0 100n
xdut vmid vrf ib1 ib2 avdd1 0 vmid
cc0 lout vmid 36p
rb lout vmid 38Meg
rlad lout half 1.5Meg
rbleed vmid half 10Meg
ctaa vmid 0 4p
cext vmid 0 5p
izv 0 vmid dc 0 ac 0
rf2 vrf vd 1.187Meg
rf4 vrf vd 1.246Meg
rf6 vrf vd 1.394Meg
rf8 vrf vd 1.001Meg
ctaa2 vrf 0 2p
* 0.18 V on the four RF in parallel is 0.6 uA peak
vvd vd half dc 0 ac 0 sin(0 0.177 5k)
izr 0 vrf dc 0 ac 0

* vmid follower, loop broken at its inverting input, same load
vdda avdd avdda 0
iba iba 0 100n
xamp1 half inn1 out1 iba avdda 0 vmidamp
l1 out1 inn1 1e9
c1 inn1 t1 1
vt1 t1 0 dc 0 ac 1
xcl1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcl2 out1 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcl3 out1 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcl4 out1 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
cc0a loa out1 36p
rba loa out1 38Meg
rlada loa half 1.5Meg
rbleeda out1 half 10Meg
ctaaa out1 0 4p
cexta out1 0 5p

* vrf follower, loop broken the same way
ibb ibb 0 100n
xamp2 half inn2 out2 ibb avdd 0 vrfamp
l2 out2 inn2 1e9
c2 inn2 t2 1
vt2 t2 0 dc 0 ac 1
rf2b out2 half 1.187Meg
rf4b out2 half 1.246Meg
rf6b out2 half 1.394Meg
rf8b out2 half 1.001Meg
ctaab out2 0 2p
xclb1 out2 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xclb2 out2 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xclb3 out2 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xclb4 out2 0 sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

.control
set num_threads=1
op
let idd_ua = i(vdd1)*1e6
let vmid_err_mv = (v(vmid) - v(avdd)/2)*1e3
let vrf_err_mv = (v(vrf) - v(avdd)/2)*1e3
let vdiv_err_mv = (v(xdut.ndiv) - v(avdd)/2)*1e3
let vo1 = v(xdut.xa1.o1)
let vo2 = v(xdut.xa2.o1)
let itail1_na = @m.xdut.xa1.xpt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let iout1_na = @m.xdut.xa1.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let itail2_na = @m.xdut.xa2.xpt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let iout2_na = @m.xdut.xa2.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let gm6_us = @m.xdut.xa1.xn6.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let gm1_us = @m.xdut.xa1.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm]*1e6
print idd_ua vmid_err_mv vrf_err_mv vdiv_err_mv vo1 vo2 itail1_na iout1_na itail2_na iout2_na gm6_us gm1_us

* both amplifiers, in the cell and in the broken loops, within a factor of 2 of their
* tail and output-stage currents (0.1 and 1.0 uA for vmid, 0.15 and 0.85 uA for vrf)
foreach amp xdut.xa1 xamp1
  let itail = @m.{$amp}.xpt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
  let iout = @m.{$amp}.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
  if (itail < 50) | (itail > 200) | (iout < 500) | (iout > 2000)
    echo error: $amp carries $&itail nA in its tail and $&iout nA in its output stage
    quit 1
  end
end
foreach amp xdut.xa2 xamp2
  let itail = @m.{$amp}.xpt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
  let iout = @m.{$amp}.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
  if (itail < 75) | (itail > 300) | (iout < 425) | (iout > 1700)
    echo error: $amp carries $&itail nA in its tail and $&iout nA in its output stage
    quit 1
  end
end
if (abs(vmid_err_mv) > 20) | (abs(vrf_err_mv) > 20) | (abs(v(out1) - v(half)) > 0.02) | (abs(v(out2) - v(half)) > 0.02)
  echo error: a follower output is off mid-supply
  quit 1
end

* divider thermal noise by hand, since the kit's res_xhigh_po is silent in .noise;
* its thevenin resistance comes from the divider current (cell current less the amplifiers' own), its capacitor is the nominal 9.8 pF
let iamps = @m.xdut.xa1.xpb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xa1.xpt.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xa1.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]
let iamps = iamps + @m.xdut.xa2.xpb.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xa2.xpt.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xa2.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]
let idiv = i(vdd1) - iamps
let rth = (v(avdd) - v(xdut.ndiv))*v(xdut.ndiv)/v(avdd)/idiv
let rth_mohm = rth/1e6
let kt4 = 4*1.380649e-23*v(tk)
set rths = $&rth
set kt4s = $&kt4
print idiv rth_mohm

noise v(vmid) izv dec 20 10 1Meg
setplot noise1
let f = frequency
let vdev = onoise_spectrum
let vdiv = sqrt($kt4s*$rths)/sqrt(1 + (2*pi*f*$rths*9.8e-12)^2)
let vn = sqrt(vdev^2 + vdiv^2)
let f100 = f[20]
let f1k = f[40]
let f1meg = f[100]
let vn_100_nv = vn[20]*1e9
let vn_1k_nv = vn[40]*1e9
let vn_1meg_nv = vn[100]*1e9
let vdiv_100_nv = vdiv[20]*1e9
print f100 f1k f1meg vn_100_nv vn_1k_nv vn_1meg_nv vdiv_100_nv

* loop gains for the margins, which the post script reads
ac dec 40 0.1 100Meg
let loop1 = -v(out1)/v(inn1)
wrdata vmid_loop.dat db(loop1) 180/pi*cph(loop1)
let loop2 = -v(out2)/v(inn2)
wrdata vrf_loop.dat db(loop2) 180/pi*cph(loop2)

alter izv acmag=1
ac dec 40 10 10Meg
let zv = abs(v(vmid))
meas ac zout_5k_ohm find zv at=5k
meas ac zout_1meg_ohm find zv at=1Meg
meas ac zout_peak_ohm max zv
print zout_5k_ohm zout_1meg_ohm zout_peak_ohm
alter izv acmag=0
alter izr acmag=1
ac dec 40 10 10Meg
let zr = abs(v(vrf))
meas ac zout_vrf_10k_ohm find zr at=10k
alter izr acmag=0
print zout_vrf_10k_ohm


tran 1u 1.2m 0 1u
meas tran vrfhi max v(vrf) from=0.6m to=1.2m
meas tran vrflo min v(vrf) from=0.6m to=1.2m
meas tran irfpk max i(vvd) from=0.6m to=1.2m
let vrf_ripple_mvpp = (vrfhi - vrflo)*1e3
let irf_peak_ua = irfpk*1e6
print vrf_ripple_mvpp irf_peak_ua
.endc
.end
