.subckt inner p q avss w=1 len=10
xr p mid avss sky130_fd_pr__res_xhigh_po_0p35 l={len*2+1}
xn mid avss q avss sky130_fd_pr__nfet_g5v0d10v5 w={w} l=0.5
.ends inner
.subckt outer a b avss
* two levels, a parameter expression and an internal net
xi1 a n1 avss inner len=5
xi2 n1 b avss inner w=2 len=1.5k
.ends outer
