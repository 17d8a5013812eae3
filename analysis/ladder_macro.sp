ladder with fdnr macromodels beside the ideal element-value ladder
* fdnr stability and passband study; run by `make macro` (outside ci)

.param fx=10meg gmp=5u gmn=5.4u fc=59k cn=3p cvd=0.05p rpar=1.9e-20 rs=0
.param lead=1 r1=2meg r2=8meg c1=20p zs=1 rz=40k
.param cs=24p

* taa: the input voltage across two followers and cs in series; each side's pmos follower
* has 1/gmp, and the nmos follower's sink copies the cs current through a low-pass at fc,
* which cancels 1/gmn below fc; rs is any series resistor of the cs path; the output current
* (twice the cs current) passes two parasitic poles at fx
.subckt taam inp inn out
e1 a 0 inp inn 1
hp a b vsen {2/gmp + rs}
hn b2 b vlp {2/gmn}
ccs b2 c {cs}
vsen c 0 0
flp 0 k vsen 1
rk k kr 1
vlp kr 0 0
ck k 0 {1/(6.2831853*fc)}
fp1 0 p1 vsen 2
rp1 p1 0 1
cp1 p1 0 {1/(6.2831853*fx)}
gp2 0 p2 p1 0 1
rp2 p2 0 1
cp2 p2 0 {1/(6.2831853*fx)}
gout 0 out p2 0 1
.ends taam

* fdnr: taa1 into rf, rf's voltage back through taa2; the node capacitor behind rz, vd's
* capacitance, the kit resistor's own capacitance half at each end of rf
.subckt fdnrm d rf=1meg
xa d 0 vd taam
rrf vd 0 {rf*zs*(lead > 0.5 ? (r1 + r2)/r2 : 1)}
cvd vd 0 {cvd + rpar*rf*zs/2}
xb 0 vi d taam
rnode d dz {rz}
cnode dz 0 {cn}
cwire d 0 0.1p
* optional lead-lag at taa2's input: r1 with c1 across it from vd, r2 to ground, each
* kit resistor's own capacitance half at each end; without it taa2 reads vd directly
rl1 vd vi {lead > 0.5 ? r1 : 1m}
cl1 vd vi {lead > 0.5 ? c1 : 1f}
rl2 vi 0 {lead > 0.5 ? r2 : 1e15}
cl2 vi 0 {lead > 0.5 ? rpar*(r1 + r2)/2 : 1f}
.ends fdnrm.ends fdnrm

* source ahead and the ladder at the plan's values, impedance level divided by zs
vin src 0 dc 0 ac 1 pwl(0 0 1u 0 1.01u 10m)
rsrc src in 1k
cia in na {36e-12*zs}
ria in na {29.47e6/zs}
rl1 na n1 {1.677e6/zs}
rl2 n1 d2 {107.0e3/zs}
xd2 d2 fdnrm rf=1.187meg
rl3 n1 n3 {2.535e6/zs}
rl4 n3 d4 {307.7e3/zs}
xd4 d4 fdnrm rf=1.246meg
rl5 n3 n5 {2.292e6/zs}
rl6 n5 d6 {204.4e3/zs}
xd6 d6 fdnrm rf=1.394meg
rl7 n5 out {2.082e6/zs}
xd8 out fdnrm rf=1.001meg
cib out 0 {36e-12*zs}
rib out 0 {38.06e6/zs}

.include ../benches/ladder_ideal.inc
viref isrc_s 0 dc 0 ac 1
riref isrc_s isrc 1k
xideal isrc iout ladder_ideal

.control
set num_threads=1
set fxlist = ( 2meg 5meg 10meg 20meg )
let run = 0
foreach fx $fxlist
  alterparam fx=$fx
  reset
  ac dec 200 10 1.2meg
  wrdata macro_ac_{$fx}.dat vdb(out) vdb(iout)
  tran 0.1u 400u 0 0.1u
  meas tran vhi max v(out) from=300u to=400u
  meas tran vlo min v(out) from=300u to=400u
  meas tran vpk max v(out) from=0 to=400u
  let ring_uvpp = (vhi - vlo)*1e6
  let peak_mv = vpk*1e3
  echo fx $fx ring_uvpp $&ring_uvpp peak_mv $&peak_mv
end
.endc
.end
