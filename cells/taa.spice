.subckt taa inp inn out ib avdd avss

* bias input, 100 nA into the bias block
xpb ib ib pb avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb avdd pb avss sky130_fd_pr__res_xhigh_po_0p35 l=612

* follower current sources, 2.5 times ib with 0.35 V of degeneration
xps1 s1 ib ps1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrps1 avdd ps1 avss sky130_fd_pr__res_xhigh_po_0p35 l=245
xpc1 x1 vcp s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xps2 s2 ib ps2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrps2 avdd ps2 avss sky130_fd_pr__res_xhigh_po_0p35 l=245
xpc2 x2 vcp s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input followers in isolated p-wells, each sunk by a copy of its own side's pmos follower
* current so that the two 1/gm cancel; the pmos is narrowed into moderate inversion to leave
* its 1/gm about 6 kohm above the nmos one, because over-cancellation rings the inner loop
xn1 avdd inp a1 a1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2 avdd inn a2 a2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 p1 a1 x1 x1 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xp2 p2 a2 x2 x2 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* keep-alive sinks of a few nA from the cascode bias: without them the followers have a second
* operating point with no current, which a slow supply ramp reaches; a resistor here would load
* the follower with its own capacitance
xka1 a1 nc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xka2 a2 nc avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* degeneration capacitor
xcs x1 x2 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5

* nmos mirrors, 0.2 V of degeneration so the sinks keep their margin at the low end of the input
* range; 32 um2 each, because their flicker noise led the output noise at 8 um2
xd1 p1 p1 k1 k1 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd1 k1 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140
xk1 a1 g1 j1 j1 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk1 j1 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140
xd2 p2 p2 k2 k2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd2 k2 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140
xk2 a2 g2 j2 j2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk2 j2 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140

* inn side copy for the output; the follower drains stay at avdd, because a moving drain
* under the gate's overlap makes the input look like a negative capacitance
xk3 u2 p2 j3 j3 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk3 j3 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140
xu2 u2 u2 q2 q2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xru2 avdd q2 avss sky130_fd_pr__res_xhigh_po_0p35 l=280

* output, inn side sourced through pmos and inp side sunk through nmos, both cascoded
xo2 o2 u2 qo2 qo2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xro2 avdd qo2 avss sky130_fd_pr__res_xhigh_po_0p35 l=280
xoc2 out vcp o2 o2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1 o1 p1 jo1 jo1 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xro1 jo1 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=140
xoc1 out vcn o1 o1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode biases, 100 nA each, cascode sources 0.55 V and 0.6 V from the rails
xpb1 vcn ib pb1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb1 avdd pb1 avss sky130_fd_pr__res_xhigh_po_0p35 l=612
xnc vcn vcn nc nc sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xrnc nc avss avss sky130_fd_pr__res_xhigh_po_0p35 l=962
xnd vcp vcn nd nd sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xrnd nd avss avss sky130_fd_pr__res_xhigh_po_0p35 l=962
xpd vcp vcp pd pd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpd avdd pd avss sky130_fd_pr__res_xhigh_po_0p35 l=1050
* sink gates through a 10 mohm, 0.27 pF low-pass (59 kHz): above it the followers are plain,
* because a cancellation that reaches the mirror poles rings the inner loop near 300 kHz and
* turns ym by 180 degrees where the fdnr loop gain is still far above 1
xrf1 p1 g1 avss sky130_fd_pr__res_xhigh_po_0p35 l=1356
xcf1 g1 avss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
xrf2 p2 g2 avss sky130_fd_pr__res_xhigh_po_0p35 l=1356
xcf2 g2 avss sky130_fd_pr__cap_mim_m3_1 w=11.62 l=11.62
.ends taa
