.include benches/supply.inc
.include benches/dut.inc

* nodesets at the known dc levels: without them some operating points drive a
* res_xhigh_po body through its voltage-coefficient expression into overflow
.nodeset v(vmid)={vdd/2} v(in)={vdd/2} v(out)={vdd/2} v(test)={vdd/2}
.nodeset v(xdut.na)={vdd/2} v(xdut.n1)={vdd/2} v(xdut.n3)={vdd/2} v(xdut.n5)={vdd/2} v(xdut.n7)={vdd/2} v(xdut.vrf)={vdd/2}
.nodeset v(xdut.d2)={vdd/2} v(xdut.d4)={vdd/2} v(xdut.d6)={vdd/2} v(xdut.d8)={vdd/2}
.nodeset v(xdut.xf2.vd)={vdd/2} v(xdut.xf4.vd)={vdd/2} v(xdut.xf6.vd)={vdd/2} v(xdut.xf8.vd)={vdd/2}
.nodeset v(xdut.xmux.tp)={vdd/2} v(xdut.xmux.bl1)={vdd/2} v(xdut.xmux.bl2)={vdd/2} v(xdut.xmux.bl3)={vdd/2}
.nodeset v(xdut.xmux.bl4)={vdd/2} v(xdut.xmux.bl5)={vdd/2} v(xdut.xmux.bl6)={vdd/2} v(xdut.xmux.bl7)={vdd/2}
.nodeset v(xdut.xmux.bl8)={vdd/2} v(xdut.xmux.bl9)={vdd/2}
* each fdnr's rf and lead-lag taps, vi and its node resistor's inner end: the extracted fdnr2's rf
* serpentine otherwise let gmin stepping settle, at one tt mismatch sample, on a spurious
* solution in which its units carry up to 190 v and the kit's voltage coefficient makes
* them negative resistances (vrf at -0.70 v, 4.3 ma into avdd)
.nodeset v(xdut.xf2.r1)={vdd/2} v(xdut.xf2.r2)={vdd/2} v(xdut.xf2.vi)={vdd/2} v(xdut.xf2.nz)={vdd/2}
.nodeset v(xdut.xf2.la1)={vdd/2} v(xdut.xf2.la2)={vdd/2} v(xdut.xf2.lb1)={vdd/2} v(xdut.xf2.lb2)={vdd/2}
.nodeset v(xdut.xf4.r1)={vdd/2} v(xdut.xf4.r2)={vdd/2} v(xdut.xf4.vi)={vdd/2} v(xdut.xf4.nz)={vdd/2}
.nodeset v(xdut.xf4.la1)={vdd/2} v(xdut.xf4.la2)={vdd/2} v(xdut.xf4.lb1)={vdd/2} v(xdut.xf4.lb2)={vdd/2}
.nodeset v(xdut.xf6.r1)={vdd/2} v(xdut.xf6.r2)={vdd/2} v(xdut.xf6.vi)={vdd/2} v(xdut.xf6.nz)={vdd/2}
.nodeset v(xdut.xf6.la1)={vdd/2} v(xdut.xf6.la2)={vdd/2} v(xdut.xf6.lb1)={vdd/2} v(xdut.xf6.lb2)={vdd/2}
.nodeset v(xdut.xf8.r1)={vdd/2} v(xdut.xf8.r2)={vdd/2} v(xdut.xf8.vi)={vdd/2} v(xdut.xf8.nz)={vdd/2}
.nodeset v(xdut.xf8.la1)={vdd/2} v(xdut.xf8.la2)={vdd/2} v(xdut.xf8.lb1)={vdd/2} v(xdut.xf8.lb2)={vdd/2}
