.subckt bias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 avdd avss

* beta multiplier core, 100 nA a branch at tt
* the pair runs at 50 and 6 nA a square, deep in weak inversion, so the core current is
* n UT ln(8) / rb and a follower's gm times rb holds over the corners
xm1 vgn vgn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the wide device sits in its own isolated p-well with its body at its source, so that its
* slope factor cancels the one of the followers, which sit the same way
xm2a vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h vgp vgn vrb vrb sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rb, 1.25 Mohm at tt (1.44 at res high, 1.07 at res low)
* ngspice drops the kit's temperature coefficient of res_xhigh_po, so in simulation the current
* follows T over the corner's fixed R. It falls to 0.68 of typical at slow, -40 C and rises to
* 1.4 times typical at fast, 85 C, as intended.
xrb vrb avss avss sky130_fd_pr__res_xhigh_po_0p35 l=170
xm3 vgp vgp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vgn vgp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* with the core off, vbn is low and the stack lifts s, so xs9 pulls vgp down; once the core runs,
* xs10 copies the sink current and holds s near avss. Five diodes start the core near 1.9 V on a
* slow ramp: with eight it started at 2.3 V, all at once, and the taas, too short of headroom to
* source, pulled an fdnr node below avss, where the test bus latched it
xs1 avdd avdd s4 s4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 s4 s4 s3 s3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 s3 s3 s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 s2 s2 s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 s1 s1 s s sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 vgp s avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs10 s vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink reference and cascode bias, 100 nA each
xm5 vbn vgp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 vcn vgp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* narrow long diode, so the sinks' bottom devices keep 0.2 to 0.35 V across them
xm7 vcn vcn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcr vbn vcn nsr avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbr nsr vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded sinks, one unit each; the bottom devices are 128 um2, because at 32 um2 mismatch
* spread the eleven outputs by 2.2 % (one sigma)
xc0 ib0 vcn ns0 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0 ns0 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1 ib1 vcn ns1 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 ns1 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2 ib2 vcn ns2 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 ns2 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3 ib3 vcn ns3 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 ns3 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc4 ib4 vcn ns4 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 ns4 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc5 ib5 vcn ns5 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 ns5 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc6 ib6 vcn ns6 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6 ns6 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc7 ib7 vcn ns7 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7 ns7 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc8 ib8 vcn ns8 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb8 ns8 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc9 ib9 vcn ns9 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb9 ns9 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc10 ib10 vcn ns10 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb10 ns10 vbn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias
