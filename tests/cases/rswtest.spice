.subckt rswtest a b avdd avss
* about 1 mohm of body behind one fully-on nfet switch
xr a m avss sky130_fd_pr__res_xhigh_po_0p69 l=317
xn m avdd b avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends rswtest
