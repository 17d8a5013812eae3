signal on vmid and at the output with the ladder driven
.include benches/fixture.inc
.include benches/trim_lone.inc

vin src srcb dc 0 ac 1

.control
set num_threads=1
* production trim code from this corner's lone cs, vd networks and rtest, by the rule of
* tcl/trim.tcl, as the thd bench does: the band edge, and with it the signal that the
* ladder returns into vmid near 5 khz, moves with the code
op
let lone_rt2 = -v(rtm2)/i(vrf2)
let lone_rt4 = -v(rtm4)/i(vrf4)
let lone_rt6 = -v(rtm6)/i(vrf6)
let lone_rt8 = -v(rtm8)/i(vrf8)
let lone_rtest = -0.1/i(vrt)
set lone_rt = "$&lone_rt2 $&lone_rt4 $&lone_rt6 $&lone_rt8 $&lone_rtest"
ac lin 1 1e3 1e3
let lone_cs = mag(i(vcs))/(2*pi*1e3)
echo "$&lone_cs $lone_rt" > trim_lone.txt
shell tclsh $ROOT/benches/trim_pick.tcl lone
load trim.raw
print trim_code
set ft0 = $&ft0_set
set ft1 = $&ft1_set
alterparam ft0_level=$ft0
alterparam ft1_level=$ft1
reset

save v(vmid) v(out) v(avdd) v(xdut.d2) v(xdut.d4) v(xdut.d6) v(xdut.d8) i(vavdd)

* operating point: filter current within a factor of 2 of 19.8 uA, vmid and out at
* mid-supply, every fdnr node near vmid
op
let idd_ua = -i(vavdd)*1e6
let vmid_err_mv = (v(vmid) - v(avdd)/2)*1e3
let out_offset_mv = (v(out) - v(vmid))*1e3
print idd_ua vmid_err_mv out_offset_mv
if (idd_ua < 9.9) | (idd_ua > 39.6)
  echo error: the filter draws $&idd_ua uA
  quit 1
end
if abs(vmid_err_mv) > 50
  echo error: vmid sits $&vmid_err_mv mV from mid-supply
  quit 1
end
if abs(out_offset_mv) > 300
  echo error: out sits $&out_offset_mv mV from vmid
  quit 1
end
foreach node xdut.d2 xdut.d4 xdut.d6 xdut.d8
  let offset_mv = (v($node) - v(vmid))*1e3
  if abs(offset_mv) > 300
    echo error: $node sits $&offset_mv mV from vmid
    quit 1
  end
end

* relative to the source's 1 V, once the ladder is seen to pass its band near -6 dB
ac dec 20 10 1meg
let vmid_db = db(v(vmid))
let out_db = db(v(out))
meas ac out_1k_db find out_db at=1k
if (out_1k_db < -12) | (out_1k_db > -3)
  echo error: the filter passes 1 kHz at $&out_1k_db dB
  quit 1
end
meas ac vmid_100k_db find vmid_db at=100k
meas ac out_100k_db find out_db at=100k
meas ac vmid_peak_db max vmid_db from=5k to=1meg
.endc
.end
