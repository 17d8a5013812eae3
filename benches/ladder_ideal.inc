* element-value ladder of the plan with ideal R, C and FDNRs (reference only)
.subckt fdnr_ideal d d0=1e-15
* d0 s^2 v(d) drawn from d, two unit differentiators in a row
e1 x1 0 d 0 1
c1 x1 y1 1
v1 y1 0 0
h1 x2 0 v1 1
c2 x2 y2 1
v2 y2 0 0
f1 d 0 v2 {d0}
.ends fdnr_ideal

.subckt ladder_ideal isrc iout
cia isrc ia 36p
ria isrc ia 29.47meg
rl1 ia i1 1.677meg
rl2 i1 i2 107.0k
xd2 i2 fdnr_ideal d0=2.735e-15
rl3 i1 i3 2.535meg
rl4 i3 i4 307.7k
xd4 i4 fdnr_ideal d0=2.871e-15
rl5 i3 i5 2.292meg
rl6 i5 i6 204.4k
xd6 i6 fdnr_ideal d0=3.212e-15
rl7 i5 iout 2.082meg
xd8 iout fdnr_ideal d0=2.307e-15
cib iout 0 36p
rib iout 0 38.06meg
.ends ladder_ideal
