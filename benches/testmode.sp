test-mode nulls of the four fdnrs against 4 cs^2 rf
.include benches/fixture.inc

* filter input quiet
vin src srcb dc 0

* the tester: a sine current source of high impedance at the test pin
itester 0 test dc 0 ac 1
rtester test 0 1g
ctester test 0 10p

* lone devices of this corner: cs, each vd network at code 1, rtest of four units as in the mux
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
.include benches/rf_lone.inc
vrt rt 0 0.1
xrt0 rt rt1 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt1 rt1 rt2 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt2 rt2 rt3 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt3 rt3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6

.control
set num_threads=1
save v(test) v(vmid) i(vcs) i(vrt) i(vrf2) i(vrf4) i(vrf6) i(vrf8) v(rtm2) v(rtm4) v(rtm6) v(rtm8)
op
* each fdnr's transresistance, taa2's input voltage over taa1's output current, from its
* lone vd network with 0.1 V on vd
let rt2_ohm = -v(rtm2) / i(vrf2)
let rt4_ohm = -v(rtm4) / i(vrf4)
let rt6_ohm = -v(rtm6) / i(vrf6)
let rt8_ohm = -v(rtm8) / i(vrf8)
print rt2_ohm rt4_ohm rt6_ohm rt8_ohm
let rtest_ohm = -0.1 / i(vrt)
print rtest_ohm
ac lin 3 1k 3k
let cs_f = mag(i(vcs)) / (2 * pi * frequency)
let cs_pf = real(cs_f[1]) * 1e12
print cs_pf

alterparam sel0_level=1
reset
ac lin 4000 0.6k 3k
wrdata tm2.dat mag(v(test)-v(vmid))
alterparam sel0_level=0
alterparam sel1_level=1
reset
ac lin 4000 0.6k 3k
wrdata tm4.dat mag(v(test)-v(vmid))
alterparam sel1_level=0
alterparam sel2_level=1
reset
ac lin 4000 0.6k 3k
wrdata tm6.dat mag(v(test)-v(vmid))
alterparam sel2_level=0
alterparam sel3_level=1
reset
ac lin 4000 0.6k 3k
wrdata tm8.dat mag(v(test)-v(vmid))
.endc
.end
