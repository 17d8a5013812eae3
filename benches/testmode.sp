test-mode nulls of the four fdnrs against 4 cs^2 rf
.include benches/fixture.inc

* filter input quiet
vin src srcb dc 0

* the tester: a sine current source of high impedance at the test pin
itester 0 test dc 0 ac 1
rtester test 0 1g
ctester test 0 10p

* lone devices of this corner: cs, each rf at code 1, rtest
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
.include benches/rf_lone.inc
vrt rt 0 0.1
xrt rt 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6

.control
set num_threads=1
save v(test) v(vmid) i(vcs) i(vrt) i(vrf2) i(vrf4) i(vrf6) i(vrf8)
op
let rf2_ohm = -0.1 / i(vrf2)
let rf4_ohm = -0.1 / i(vrf4)
let rf6_ohm = -0.1 / i(vrf6)
let rf8_ohm = -0.1 / i(vrf8)
print rf2_ohm rf4_ohm rf6_ohm rf8_ohm
let rtest_ohm = -0.1 / i(vrt)
print rtest_ohm
ac lin 3 1k 3k
let cs_f = mag(i(vcs)) / (2 * pi * frequency)
let cs_pf = real(cs_f[1]) * 1e12
print cs_pf

alterparam sel0_level=1
reset
ac lin 4000 1.2k 6k
wrdata tm2.dat mag(v(test)-v(vmid))
alterparam sel0_level=0
alterparam sel1_level=1
reset
ac lin 4000 1.2k 6k
wrdata tm4.dat mag(v(test)-v(vmid))
alterparam sel1_level=0
alterparam sel2_level=1
reset
ac lin 4000 1.2k 6k
wrdata tm6.dat mag(v(test)-v(vmid))
alterparam sel2_level=0
alterparam sel3_level=1
reset
ac lin 4000 1.2k 6k
wrdata tm8.dat mag(v(test)-v(vmid))
.endc
.end
