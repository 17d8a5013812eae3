.subckt yucladderfilter in out vmid test sel0 sel1 sel2 sel3 ftrim0 ftrim1 avdd avss vddl
* trim code from the 1.8 V side
xlt0 ftrim0 t0 t0b vddl avdd avss lshift
xlt1 ftrim1 t1 t1b vddl avdd avss lshift

* ladder values from the predistortion fit (make predistort on commit 365d982, recorded in
* analysis/predistort_values.txt): the passive ladder refitted to the shunt arms that the fdnrs
* make, with their node capacitors, rz and lead-lag, measured in place at tt, slow and fast
* source termination: 40 units (362 pF) in parallel with RA. The fit trades the input termination
* for ripple: 1.9 dB at 8 units, 0.78 dB at 40 (doc/failures.md)
xci1 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci2 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci3 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci4 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci5 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci6 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci7 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci8 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci9 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci10 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci11 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci12 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci13 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci14 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci15 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci16 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci17 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci18 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci19 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci20 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci21 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci22 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci23 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci24 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci25 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci26 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci27 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci28 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci29 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci30 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci31 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci32 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci33 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci34 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci35 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci36 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci37 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci38 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci39 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xci40 in na sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xra in na t0 t0b t1 t1b avdd avss rtrim r=8.9983e+05 rsw=0.95e3

* series arms; RA and RB follow from the fit's gain, with RA Cin = RB Cout
xrl1 na n1 t0 t0b t1 t1b avdd avss rtrim r=1.0393e+06 rsw=0.95e3
xrl3 n1 n3 t0 t0b t1 t1b avdd avss rtrim r=3.7278e+06 rsw=0.95e3
xrl5 n3 n5 t0 t0b t1 t1b avdd avss rtrim r=2.5169e+06 rsw=0.95e3
xrl7 n5 n7 t0 t0b t1 t1b avdd avss rtrim r=2.3942e+06 rsw=0.95e3

* shunt arms, each also carries its ladder switch in the mux
xrl2 n1 r2 t0 t0b t1 t1b avdd avss rtrim r=1.08e+05 rsw=1.9e3
xrl4 n3 r4 t0 t0b t1 t1b avdd avss rtrim r=26618 rsw=1.9e3
xrl6 n5 r6 t0 t0b t1 t1b avdd avss rtrim r=51969 rsw=1.9e3

* test multiplexer: ladder switches, Rtest, Rbleed
xmux test vmid r2 d2 r4 d4 r6 d6 n7 d8 sel0 sel1 sel2 sel3 vddl avdd avss testmux

* fdnrs, sense and drive joined here, each with its follower wells' junctions to the deep
* n-well; they are placed here because magic extracts none, so the drawn fdnr2 carries them too
xf2 d2 d2 vmid vrf ib0 ib1 t0 t0b t1 t1b avdd avss d2_a11 d2_a12 d2_a21 d2_a22 fdnr2
xw2a d2_a11 d2_a12 avdd wells
xw2b d2_a21 d2_a22 avdd wells
xf4 d4 d4 vmid vrf ib2 ib3 t0 t0b t1 t1b avdd avss d4_a11 d4_a12 d4_a21 d4_a22 fdnr4
xw4a d4_a11 d4_a12 avdd wells
xw4b d4_a21 d4_a22 avdd wells
xf6 d6 d6 vmid vrf ib4 ib5 t0 t0b t1 t1b avdd avss d6_a11 d6_a12 d6_a21 d6_a22 fdnr6
xw6a d6_a11 d6_a12 avdd wells
xw6b d6_a21 d6_a22 avdd wells
xf8 d8 d8 vmid vrf ib6 ib7 t0 t0b t1 t1b avdd avss d8_a11 d8_a12 d8_a21 d8_a22 fdnr8
xw8a d8_a11 d8_a12 avdd wells
xw8b d8_a21 d8_a22 avdd wells

* load termination: 3 units (27 pF) in parallel with RB. RB sets the dc gain, -5.49 db, to the
* passband's level, because the ripple row starts at 20 hz where the bleed path alone carries
* the signal
xco1 n7 vmid sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xco2 n7 vmid sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xco3 n7 vmid sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xrb n7 vmid t0 t0b t1 t1b avdd avss rtrim r=1.1998e+07 rsw=0.95e3

* output buffer, mid-supply, reference
xbuf n7 out out ib8 avdd avss opamp
xmid vmid vrf ib9 ib10 avdd avss vmid
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 avdd avss bias

* estimated wire loads; fdnr2 is drawn, so its own capacitance comes from its extraction
cw_na na avss 30f
cw_n1 n1 avss 30f
cw_n3 n3 avss 30f
cw_n5 n5 avss 30f
cw_n7 n7 avss 50f
cw_d4 d4 avss 30f
cw_d6 d6 avss 30f
cw_d8 d8 avss 30f
cw_vmid vmid avss 300f
cw_vrf vrf avss 300f
cw_trim t0 avss 200f
.ends yucladderfilter
