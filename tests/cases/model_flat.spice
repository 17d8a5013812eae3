.subckt fdnrx sense drive vmid vrf ib1 avdd avss
X0 avdd sense a11 a11 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xtaa1_x1 a11 xtaa1_p1 xtaa1_x1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 xtaa1_x1 net_5_7 avss sky130_fd_pr__res_xhigh_po_0p35 l=9.46
X3 net_5_7 avdd avss sky130_fd_pr__res_xhigh_po_0p35 l=9.46
X4 xtaa1_x1 vd sky130_fd_pr__cap_mim_m3_1 l=27.38 w=27.38
X5 vd net_9_2 avss sky130_fd_pr__res_xhigh_po_0p35 l=9.46
X6 net_9_2 vrf avss sky130_fd_pr__res_xhigh_po_0p35 l=9.46
X7 drive vd ib1 avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 a11 sense 1.7e-14
C1 vd avss 2.1e-15
C2 net_9_2 avss 3.0e-16
.ends fdnrx
