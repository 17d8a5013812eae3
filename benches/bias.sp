bias reference testbench

* supply with source resistance
vsup sup 0 {vdd}
rsup sup avdd 1k
vcore avdd avddc 0

xdut ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 avddc 0 bias

* consumer diode loads, one ammeter each
vm0 avdd d0 0
vm1 avdd d1 0
vm2 avdd d2 0
vm3 avdd d3 0
vm4 avdd d4 0
vm5 avdd d5 0
vm6 avdd d6 0
vm7 avdd d7 0
vm8 avdd d8 0
vm9 avdd d9 0
vm10 avdd d10 0
xl0 ib0 ib0 d0 d0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 ib1 ib1 d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ib2 ib2 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ib3 ib3 d3 d3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ib4 ib4 d4 d4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ib5 ib5 d5 d5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 ib6 ib6 d6 d6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl7 ib7 ib7 d7 d7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 ib8 ib8 d8 d8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9 ib9 ib9 d9 d9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl10 ib10 ib10 d10 d10 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compliance copy, output ib0 forced by a source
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

* start-up copy on a ramped supply
vram ram 0 pwl(0 0 {ramp*1e-6} {vdd})
rram ram avddr 1k
vmr avddr dr0 0
xstart rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 avddr 0 bias
xr0 rb0 rb0 dr0 dr0 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1 rb1 rb1 avddr avddr sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
rr2 rb1 rb2 1
rr3 rb1 rb3 1
rr4 rb1 rb4 1
rr5 rb1 rb5 1
rr6 rb1 rb6 1
rr7 rb1 rb7 1
rr8 rb1 rb8 1
rr9 rb1 rb9 1
rr10 rb1 rb10 1

.param ramp=1
* tight tolerances, since the default reltol leaves the tran branch currents 2 % off
.option reltol=1e-5 abstol=1e-15

.control
set num_threads=1
op
let i0 = i(vm0)
let iall = vector(11)
let iall[0] = i(vm0)
let iall[1] = i(vm1)
let iall[2] = i(vm2)
let iall[3] = i(vm3)
let iall[4] = i(vm4)
let iall[5] = i(vm5)
let iall[6] = i(vm6)
let iall[7] = i(vm7)
let iall[8] = i(vm8)
let iall[9] = i(vm9)
let iall[10] = i(vm10)
let imean = mean(iall)
let spread = (vecmax(iall) - vecmin(iall))/imean*100
let iout_na = i0*1e9
let spread_pct = spread
let icore_ua = i(vcore)*1e6
let vref = v(xdut.nref)
let vn1 = v(xdut.n1)
let vn2 = v(xdut.n2)
let vcn = v(xdut.vcn)
let vngb = v(xdut.ngb)
let vs = v(xdut.s)
let vs4 = v(xdut.s7)
let vib0 = v(ib0)
let iref_na = @m.xdut.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let rref_mohm = v(xdut.nref)/iref_na*1e3
let istack_na = @m.xdut.xs8.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let istart_na = @m.xdut.xs9.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let nodes = vector(8)
let nodes[0] = vref
let nodes[1] = vn1
let nodes[2] = vn2
let nodes[3] = vcn
let nodes[4] = vngb
let nodes[5] = vs
let nodes[6] = vs4
let nodes[7] = vib0
let op_max_v = vecmax(abs(nodes))
print iout_na spread_pct icore_ua iref_na rref_mohm istack_na istart_na op_max_v vref vn1 vn2 vcn vngb vs vs4 vib0
let vhi = v(supc) - 0.9
set vhis = $&vhi
dc vforce 0.6 $vhis 0.01
let ic = abs(i(vforce))
let comp_pct = (vecmax(ic) - vecmin(ic))/mean(ic)*100
let icomp_na = mean(ic)*1e9
print comp_pct icomp_na
tran 0.1u 600u
meas tran ifin1 find i(vmr) at=600u
let th1 = 0.99*ifin1
meas tran t1 when i(vmr)=$&th1 rise=1
let start_1us_us = t1*1e6
print start_1us_us ifin1
alterparam ramp=1000
reset
tran 1u 2500u
meas tran ifin2 find i(vmr) at=2500u
let th2 = 0.99*ifin2
meas tran t2 when i(vmr)=$&th2 rise=1
let start_1000us_us = t2*1e6
print start_1000us_us ifin2
.endc
.end
