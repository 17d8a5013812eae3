.subckt wells a1 a2 avdd
* p-well to deep n-well junctions of one taa's follower wells, as drawn in fdnr2: two
* 4.7 x 14.8 um wells on a1 (139 um2, 78 um of edge) and one 7.3 x 14.8 um well on a2
* (108.8 um2, 44.3 um). Fixed values from the kit's pw2dn cj and cjsw at the 2.5 V of
* reverse bias of typical, because its diode model gives ghost currents of microamps in
* ngspice: its series resistance scales to about 1e-10 ohm
cj1 a1 avdd 50f
cj2 a2 avdd 35f
.ends wells
