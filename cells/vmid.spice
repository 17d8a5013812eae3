.subckt vmidamp inp inn out ib avdd avss
xpb ib ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 0.1 uA
xpt tail ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair in its own well, large area against flicker noise
xp1 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* longest mirror, since its flicker noise referred to the input falls as 1/L^2
xn3 d1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 o1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage 1.0 uA; its load pole sits near 2.5 times the crossover
xn6 out o1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp7 out ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* miller compensation, 7.9 pF
xrz o1 oz avss sky130_fd_pr__res_xhigh_po_0p35 l=10
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends vmidamp

.subckt vrfamp inp inn out ib avdd avss
xpb ib ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail 0.15 uA
xpt tail ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair in its own well, large area against flicker noise
xp1 d1 inn tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xp2 o1 inp tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* longest mirror, since its flicker noise referred to the input falls as 1/L^2
xn3 d1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4 o1 d1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage 0.85 uA, so that it can still source the RF return current of 0.6 uA at the slow corner
xn6 out o1 avss avss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp7 out ib avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=26 l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58

* miller compensation, 7.9 pF, as the vmid follower's
xrz o1 oz avss sky130_fd_pr__res_xhigh_po_0p35 l=10
xcc oz out sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends vrfamp

.subckt vmid vmid vrf ib1 ib2 avdd avss

* divider, eight segments of w=0.35 l=722, 42.6 Mohm at tt
xrd1 avdd nd1 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd2 nd1 nd2 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd3 nd2 nd3 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd4 nd3 ndiv avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd5 ndiv nd5 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd6 nd5 nd6 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd7 nd6 nd7 avss sky130_fd_pr__res_xhigh_po_0p35 l=722
xrd8 nd7 avss avss sky130_fd_pr__res_xhigh_po_0p35 l=722

* 9.8 pF against the divider's 10.6 Mohm, a pole at 1.5 kHz
xcf ndiv avss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* followers
xa1 ndiv vmid vmid ib1 avdd avss vmidamp
xa2 ndiv vrf vrf ib2 avdd avss vrfamp

* 60 pF on vrf: the taa2 references and the lead-lag return there, and with 0.3 pF the
* follower's rising output impedance set a stopband floor of 66 dB near 500 kHz
xcr1 vrf avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcr2 vrf avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcr3 vrf avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcr4 vrf avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6

* 120 pF reservoir on vmid: with 60 pF its signal peaked at -78.4 db of the input near 400 khz
* at fast, far above the follower's 17 khz crossover, where only this capacitor holds it
xcv1 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv2 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv3 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv4 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv5 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv6 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv7 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
xcv8 vmid avss sky130_fd_pr__cap_mim_m3_1 w=86.6 l=86.6
.ends vmid
