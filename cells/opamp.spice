.subckt opamp inp inn out ib avdd avss

* bias diode, 100 nA
xpb ib ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 0.5 uA at tt
* the 2 um bias diode conducts more per width than the wide mirrors, so the current ratios
* come out near 5 and 13 rather than the width ratios of 8 and 20
xpt tail ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* input pair in its own well, large area against flicker noise
xp1 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* long mirror in moderate inversion, so its noise stays small against the pair
xn3 d1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4 o1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage, 1.3 uA at tt; its gm on the 5 pF load sits near 2.7 times the crossover
xn6 out o1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp7 out ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* miller compensation, 2.45 pF, nulling resistor w=0.35 l=10 (about 75 kohm)
xrz o1 oz avss sky130_fd_pr__res_xhigh_po_0p35 l=10
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends opamp
