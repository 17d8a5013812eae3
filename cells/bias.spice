.subckt bias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 avdd avss

* reference resistor, w=0.35 l=365: 2.69 Mohm at tt in the kit's model (2.29 at res low, 3.10 at res high)
xr nref avss avss sky130_fd_pr__res_xhigh_po_0p35 l=365

* vgs/r core
* the loop sets the resistor current to vgs(xm1)/R; vgs rises at ss and cold about as much as R does
xm1 n1 nref avss avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 n2 n1 nref avss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3a n2 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b n2 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3c n2 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a n1 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b n1 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4c n1 n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* the stack lifts s while the core is off, so xs9 pulls n2 down; once the core runs,
* xs10 holds s low and the stack's eight subthreshold diodes leave well under 1 nA
xs1 avdd avdd s7 s7 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 s7 s7 s6 s6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 s6 s6 s5 s5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 s5 s5 s4 s4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 s4 s4 s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 s3 s3 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 s2 s2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 s1 s1 s s sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 n2 s avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 s nref avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink mirror feed and cascode bias
xm5a ngb n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5b ngb n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c ngb n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 vcn n2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow long diode, so the sinks' bottom devices keep 0.25 V across them
xm7 vcn vcn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sink reference, three units
xcra ngb vcn nsr avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrb ngb vcn nsr avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrc ngb vcn nsr avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbra nsr ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrb nsr ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbrc nsr ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascoded sinks, one unit each
xc0 ib0 vcn ns0 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0 ns0 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 ib1 vcn ns1 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 ns1 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2 ib2 vcn ns2 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 ns2 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc3 ib3 vcn ns3 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 ns3 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 ib4 vcn ns4 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 ns4 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc5 ib5 vcn ns5 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 ns5 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc6 ib6 vcn ns6 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6 ns6 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc7 ib7 vcn ns7 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7 ns7 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc8 ib8 vcn ns8 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb8 ns8 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc9 ib9 vcn ns9 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb9 ns9 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc10 ib10 vcn ns10 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb10 ns10 ngb avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
