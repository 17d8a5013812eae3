.subckt taa inp inn out ib avdd avss a1 a2

* a1 and a2 are also the follower p-wells; the cell above places their junctions to the
* deep n-well (cells/wells.spice), because the drawn fdnr2 is compared with a schematic that
* has none: magic extracts no p-well to deep n-well junction

* bias input, 100 nA at tt into the bias block
xpb ib ib pb avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb avdd pb avss sky130_fd_pr__res_xhigh_po_0p35 l=422

* follower current sources, 3 times ib with 0.31 V of degeneration: with 0.45 V the cascodes
* clipped the top of the input range at slow. The output's dc offset is the difference of the
* two sides' currents, about 17 mV per nA at the fdnr nodes, so every resistor that sets or
* copies a side's current is 1.41 um wide: 3 nA sigma per taa against 5.9 nA with 0.35 um bodies
xps1 s1 ib ps1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrps1 avdd ps1 avss sky130_fd_pr__res_xhigh_po_1p41 l=701.5
xpc1 x1 vcp s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xps2 s2 ib ps2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrps2 avdd ps2 avss sky130_fd_pr__res_xhigh_po_1p41 l=701.5
xpc2 x2 vcp s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input followers in isolated p-wells, each sunk by a copy of its own side's pmos follower
* current so that the two 1/gm cancel in the audio band; the pmos at 4/1 leaves about 2 kohm
* of residual at tt, because at 5/1 the fdnr loops oscillated at ss and -40 C
xn1 avdd inp a1 a1 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn2 avdd inn a2 a2 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 p1 a1 x1 x1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 p2 a2 x2 x2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keep-alive sinks of a few nA, a 1/20 copy of the cascode bias diode xkd: without them the
* followers have a second operating point with no current, which a slow supply ramp reaches;
* a gate on a resistor node let them grow tenfold at 85 C and unbalance the cancellation
xka1 a1 kd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xka2 a2 kd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* degeneration capacitor
xcs x1 x2 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5

* nmos mirrors, 0.27 V of degeneration: the sinks xk1 and xk2 set the low end of the input range
* at slow, and half the degeneration raised the output noise by 160 uVrms. 32 um2 each, because
* their flicker noise led the output noise at 8 um2, and larger gates slowed the fdnr loops; 1.5 pF across
* each signal-path degeneration resistor bypasses it above about 100 kHz, which speeds the
* mirrors up for the fdnr loop and leaves the audio-band noise as it was
xd1 p1 p1 k1 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd1 k1 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0
xbd1 k1 avss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xk1 a1 g1 j1 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk1 j1 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0
xd2 p2 p2 k2 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrd2 k2 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0
xbd2 k2 avss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xk2 a2 g2 j2 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk2 j2 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0

* inn side copy, cascoded like the output sink so that both nmos copies see the same drain
* voltage; the follower drains stay at avdd, because a moving drain under the gate's overlap
* makes the input look like a negative capacitance
xk3 w3 p2 j3 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrk3 j3 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0
xbk3 j3 avss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xkc3 u2 vcn w3 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos diode with its own cascode at the output cascode's gate, so that xu2 and xo2 share one
* drain voltage; with a plain diode xo2 ran 1 % low and the fdnrs sat 110 mV below vmid; 6/2
* rather than 8/4, whose gate capacitance cost the fdnr loops 7 degrees
xu2 w2 u2 q2 q2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xuc2 u2 vco w2 w2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xru2 avdd q2 avss sky130_fd_pr__res_xhigh_po_1p41 l=1128.4
xbu2 avdd q2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* output, inn side sourced through pmos and inp side sunk through nmos, both cascoded
xo2 o2 u2 qo2 qo2 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xro2 avdd qo2 avss sky130_fd_pr__res_xhigh_po_1p41 l=1128.4
xbo2 avdd qo2 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xoc2 out vco o2 o2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xo1 o1 p1 jo1 avss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xro1 jo1 avss avss sky130_fd_pr__res_xhigh_po_1p41 l=629.0
xbo1 jo1 avss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xoc1 out vcn o1 avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode biases, 100 nA each
xpb1 vcn ib pb1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb1 avdd pb1 avss sky130_fd_pr__res_xhigh_po_0p35 l=422
xnc vcn vcn kd avss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xkd kd kd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=4 ad=2.44 as=2.44 pd=17.38 ps=17.38
* the pmos cascode bias is a cascoded copy of ib, so its drop across xrpd and xrco follows
* the follower sources' and the output mirrors' own drops over the corners. A vgs over a
* resistor, as before, gave a near-constant current, which left vcp and vco 0.4 V too low
* at slow, -40 C (xpc1 16 mV, xoc2 19 mV) and too high at fast, 85 C (xu2 70 mV)
xnd vco vcn nd avss sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
xkn nd kd avss avss sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=4 ad=2.44 as=2.44 pd=17.38 ps=17.38
xpd vcp vcp pd pd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* xrpd splits the follower sources' stack evenly between xps1 and xpc1 at slow and fast; the
* output-side pmos cascodes take their gate lower by xrco, since on vcp itself the pmos
* diode and its copy went into triode at fast and ym fell by 8 %
xrco vcp vco avss sky130_fd_pr__res_xhigh_po_0p35 l=383
xrpd avdd pd avss sky130_fd_pr__res_xhigh_po_0p35 l=897
* sink gates through a lag network: 4.4 mohm in series, then 11 mohm and 1.15 pF to avss (pole
* 9 kHz, zero 12.6 kHz). Below the pole the sinks copy the followers in full; above the zero
* they copy 71 %, flat, so the cancellation loop keeps its phase and ym peaks at 1.05 times
* 2 s Cs (a plain 59 kHz low-pass peaked at 1.56 near 20 kHz). The price is ym's phase at
* 3 kHz, 59 mrad against 29, which the ladder's predistortion takes up
xrf1 p1 g1 avss sky130_fd_pr__res_xhigh_po_0p35 l=600
xrz1 g1 z1 avss sky130_fd_pr__res_xhigh_po_0p35 l=1500
xcf1 z1 avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrf2 p2 g2 avss sky130_fd_pr__res_xhigh_po_0p35 l=600
xrz2 g2 z2 avss sky130_fd_pr__res_xhigh_po_0p35 l=1500
xcf2 z2 avss sky130_fd_pr__cap_mim_m3_1 w=24 l=24
.ends taa
