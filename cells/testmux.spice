.subckt testmux test vmid r2 d2 r4 d4 r6 d6 r8 d8 sel0 sel1 sel2 sel3 vddl avdd avss

* rtest, four units: at 4 mohm the nulls fall near 1.5 khz, where the lead-lag ahead of
* taa2 lifts the measured d by about 2 %, against 7 % near 3 khz with 1 mohm
xrt0 test rt1 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt1 rt1 rt2 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt2 rt2 rt3 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt3 rt3 tp avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6

* rbleed, ten units
xrb0 test bl1 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb1 bl1 bl2 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb2 bl2 bl3 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb3 bl3 bl4 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb4 bl4 bl5 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb5 bl5 bl6 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb6 bl6 bl7 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb7 bl7 bl8 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb8 bl8 bl9 avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrb9 bl9 vmid avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6

* estimated wire load, tp runs past all four fdnr nodes
cw_tp tp avss 30f

* d2
xl2 sel0 t2 t2b vddl avdd avss lshift
xn2 r2 d2 t2b t2 avdd avss tgate
xt2 tp d2 t2 t2b avdd avss tgate

* d4
xl4 sel1 t4 t4b vddl avdd avss lshift
xn4 r4 d4 t4b t4 avdd avss tgate
xt4 tp d4 t4 t4b avdd avss tgate

* d6
xl6 sel2 t6 t6b vddl avdd avss lshift
xn6 r6 d6 t6b t6 avdd avss tgate
xt6 tp d6 t6 t6b avdd avss tgate

* d8
xl8 sel3 t8 t8b vddl avdd avss lshift
xn8 r8 d8 t8b t8 avdd avss tgate
xt8 tp d8 t8 t8b avdd avss tgate
.ends testmux
