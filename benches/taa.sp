TAA bench: transadmittance, saturation margin, follower current, output noise

vsup avdd 0 {vdd}
vcm cm 0 {vdd/2}
vinp inp cm dc 0 ac 1
vinn inn cm dc 0
vout out cm dc 0
* bias from the bias cell, so that the currents follow the corner as in the filter; the
* other outputs sink from avdd through bench resistors
xbias ib u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 avdd 0 bias
ru1 avdd u1 1meg
ru2 avdd u2 1meg
ru3 avdd u3 1meg
ru4 avdd u4 1meg
ru5 avdd u5 1meg
ru6 avdd u6 1meg
ru7 avdd u7 1meg
ru8 avdd u8 1meg
ru9 avdd u9 1meg
ru10 avdd u10 1meg
vtaa avdd avddt 0
xdut inp inn out ib avddt 0 a1 a2 taa
xwells a1 a2 avddt wells

* the first newton pass drove rf2's voltage coefficient into overflow at fast, 85 c with high
* passives, and ngspice's error voids the run although gmin stepping then converged; the
* pass is skipped, as in the filter's benches
.option noopiter

* output current as a voltage, 1 V per uA, for .noise
hout iout 0 vout 1e6

* lone kit devices for the corner's Cs and resistor values
xcs_ref cref 0 sky130_fd_pr__cap_mim_m3_1 w=109.5 l=109.5
vcref cref 0 dc 0 ac 1
xr140 r140 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=140
vr140 r140 0 1

* thermal noise of the tapped resistors, which the kit leaves silent; each tap is a bench
* resistor in parallel with a kit resistor and a vccs of -1/R across the same nets
* the kit model's resistance of each tapped resistor at this length and width
.param r_pb=4.514e+06 r_ps1=1.504e+06 r_ps2=1.504e+06 r_d1=9.291e+05 r_k1=9.291e+05 r_d2=9.291e+05 r_k2=9.291e+05 r_k3=9.291e+05 r_u2=1.667e+06 r_o2=1.667e+06 r_o1=9.291e+05 r_pb1=4.514e+06 r_pd=6.616e+06
rt_pb avdd xdut.pb {r_pb}
gt_pb avdd xdut.pb avdd xdut.pb {-1/r_pb}
rt_ps1 avdd xdut.ps1 {r_ps1}
gt_ps1 avdd xdut.ps1 avdd xdut.ps1 {-1/r_ps1}
rt_ps2 avdd xdut.ps2 {r_ps2}
gt_ps2 avdd xdut.ps2 avdd xdut.ps2 {-1/r_ps2}
rt_d1 xdut.k1 0 {r_d1}
gt_d1 xdut.k1 0 xdut.k1 0 {-1/r_d1}
rt_k1 xdut.j1 0 {r_k1}
gt_k1 xdut.j1 0 xdut.j1 0 {-1/r_k1}
rt_d2 xdut.k2 0 {r_d2}
gt_d2 xdut.k2 0 xdut.k2 0 {-1/r_d2}
rt_k2 xdut.j2 0 {r_k2}
gt_k2 xdut.j2 0 xdut.j2 0 {-1/r_k2}
rt_k3 xdut.j3 0 {r_k3}
gt_k3 xdut.j3 0 xdut.j3 0 {-1/r_k3}
rt_u2 avdd xdut.q2 {r_u2}
gt_u2 avdd xdut.q2 avdd xdut.q2 {-1/r_u2}
rt_o2 avdd xdut.qo2 {r_o2}
gt_o2 avdd xdut.qo2 avdd xdut.qo2 {-1/r_o2}
rt_o1 xdut.jo1 0 {r_o1}
gt_o1 xdut.jo1 0 xdut.jo1 0 {-1/r_o1}
rt_pb1 avdd xdut.pb1 {r_pb1}
gt_pb1 avdd xdut.pb1 avdd xdut.pb1 {-1/r_pb1}
rt_pd avdd xdut.pd {r_pd}
gt_pd avdd xdut.pd avdd xdut.pd {-1/r_pd}

.control
set num_threads=1

* operating point, checked for a false one in the resistors
op
let rdeg = 1/abs(i(vr140))
let ifollow_na = @m.xdut.xd1.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let ifollow2_na = @m.xdut.xd2.msky130_fd_pr__nfet_g5v0d10v5[id]*1e9
let ideg_na = v(xdut.k1)/rdeg*1e9
let itaa_ua = i(vtaa)*1e6
let x1 = v(xdut.x1)
let iout_dc_na = i(vout)*1e9
print ifollow_na ifollow2_na ideg_na itaa_ua iout_dc_na
let gm_n = @m.xdut.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_p = @m.xdut.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm]
let residual_kohm = (1/gm_p - 1/gm_n)*1e-3
print gm_n gm_p residual_kohm
if (x1 > v(avdd)) | (x1 < 0) | (ifollow_na < 50) | (ifollow_na > 1000)
  echo error: operating point out of range
  quit 1
end
set k1op = $&v(xdut.k1)
let gd1 = -1/9.291e5
set gd1 = $&gd1

* the noise taps must load nothing while they are balanced, and must reach the net that they name
alter @gt_d1[gain] = 0
op
let tap_shift_mv = (v(xdut.k1) - $k1op)*1e3
set shift = $&tap_shift_mv
alter @gt_d1[gain] = $gd1
op
let tap_null_uv = (v(xdut.k1) - $k1op)*1e6
let tap_shift_mv = $shift
print tap_shift_mv tap_null_uv
if (abs(tap_shift_mv) < 10) | (abs(tap_null_uv) > 10)
  echo error: noise tap does not connect as intended
  quit 1
end

* saturation margin over mid-supply plus and minus 0.45 V (a node's signal and its 3 sigma
* offset), inputs and output at either end together and apart
set margin = 10
set worst = none
foreach case 1 2 3 4
  if $case = 1
    alter vinp dc = -0.45
    alter vinn dc = -0.45
    alter vout dc = -0.45
  end
  if $case = 2
    alter vinp dc = 0.45
    alter vinn dc = 0.45
    alter vout dc = 0.45
  end
  if $case = 3
    alter vinp dc = -0.45
    alter vinn dc = 0.45
    alter vout dc = 0.45
  end
  if $case = 4
    alter vinp dc = 0.45
    alter vinn dc = -0.45
    alter vout dc = -0.45
  end
  op
  foreach dev pb ps1 ps2 pc1 pc2 p1 p2 u2 uc2 o2 oc2 pb1 pd
    set pdev = m.xdut.x{$dev}.msky130_fd_pr__pfet_g5v0d10v5
    let m = abs(@{$pdev}[vds]) - abs(@{$pdev}[vdsat])
    if m < $margin
      set margin = $&m
      set worst = $dev
    end
  end
  foreach dev n1 n2 d1 k1 d2 k2 k3 kc3 o1 oc1 nc nd kd kn ka1 ka2
    set ndev = m.xdut.x{$dev}.msky130_fd_pr__nfet_g5v0d10v5
    let m = @{$ndev}[vds] - abs(@{$ndev}[vdsat])
    if m < $margin
      set margin = $&m
      set worst = $dev
    end
  end
  echo case $case margin $margin worst $worst
end
let sat_margin_mv = $margin*1e3
print sat_margin_mv
if $margin = 10
  echo error: no saturation margin was read
  quit 1
end
alter vinp dc = 0
alter vinn dc = 0
alter vout dc = 0

* transadmittance at 3 kHz against 2 s Cs of the lone capacitor
ac lin 1 3k 3k
let ym = i(vout)
let ycs = i(vcref)
let ym_err_pct = (abs(ym)/(2*abs(ycs)) - 1)*100
let ym_phase_mrad = (cph(ym) - pi/2)*1e3
let cs_pf = abs(ycs)/(2*pi*3e3)*1e12
print ym_err_pct ym_phase_mrad cs_pf
if (abs(ym_err_pct) > 20) | (cs_pf < 10)
  echo error: no transadmittance near 2 s Cs at 3 kHz
  quit 1
end

* transadmittance from 1 kHz to 200 MHz, as a ratio to 2 s Cs; its peak is taken up to
* 3 MHz, above the fdnr loops' crossover
ac dec 40 1k 200meg
let ratio = -i(vout)/(2*i(vcref))
let mag = abs(ratio)
let ph = cph(ratio)*180/pi
let ymag = abs(i(vout))*1e6
meas ac ym_peak_ratio max mag from=1k to=3meg
meas ac ym_30k_deg find ph at=30k
meas ac ym_300k_deg find ph at=300k
meas ac ym_1meg_deg find ph at=1meg
meas ac ym_3meg_deg find ph at=3meg
meas ac ym_10meg_deg find ph at=10meg
meas ac ym_1meg_us find ymag at=1meg
meas ac ym_10meg_us find ymag at=10meg
meas ac ym_100meg_us find ymag at=100meg

* input capacitance, which must stay positive where the FDNR loops have gain
let cin = imag(-i(vinp))/(2*pi*frequency)*1e15
meas ac cin_3k_ff find cin at=3k
meas ac cin_min_ff min cin

* output current noise at 100 Hz and 1 kHz, the tapped resistors included
noise v(iout) vinp dec 1 100 1k
setplot previous
let in_a = onoise_spectrum*1e-6
let in_100_pa = in_a[0]*1e12
let in_1k_pa = in_a[1]*1e12
print in_100_pa in_1k_pa
.endc
.end
