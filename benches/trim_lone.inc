* lone devices of this corner for the trim code: cs, each fdnr's vd network at code 1,
* and rtest of four units as in the mux
vcs cs 0 dc 0 ac 1
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
.include benches/rf_lone.inc
vrt rt 0 0.1
xrt0 rt rt1 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt1 rt1 rt2 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt2 rt2 rt3 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
xrt3 rt3 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=135.6
