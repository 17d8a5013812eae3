ac response of the filter at its production trim code, beside the ideal element-value ladder
.include benches/fixture.inc
.include benches/ladder_ideal.inc

* source ahead, 1 kohm output resistance
vin src srcb dc 0 ac 1

* the tester at the test pin, a high-impedance sine current source
itester 0 test dc 0 ac 0
rtester test 0 1g
ctester test 0 10p

* the same source into the ideal ladder
viref isrc_s 0 dc 0 ac 1
riref isrc_s isrc 1k
xideal isrc iout ladder_ideal

.control
set num_threads=1
save v(out) v(iout) v(vmid) v(test) v(avdd) i(vavdd) v(xdut.vrf)

* every state's operating point by gmin stepping from the nodesets, and where that lands
* off mid-supply, once more by source stepping, and then by gmin stepping down to 1e-11 s
* only (each until the next reset). The kit resistor's voltage coefficient has spurious
* solutions that any one of them can reach. out may sit 0.8 v from vmid, since the untrimmed
* output offset is a reported figure and passes 0.3 v under mismatch.
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point at code 1 is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
let vmid_v = v(vmid)
let out_dc_v = v(out)
let idd_ua = -i(vavdd) * 1e6
print vmid_v out_dc_v idd_ua

* production trim: each fdnr's test-mode null at code 1, the code from tcl/trim.tcl,
* then the response at that code; the run keeps its mismatch across reset, which
* also undoes every alter, so the sources are set again after each one
alterparam sel0_level=1
reset
alter vin acmag=0
alter itester acmag=1
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point with d2 on the test pin is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
ac lin 1500 250 4.5k
wrdata trim_tm2.dat mag(v(test)-v(vmid))
alterparam sel0_level=0
alterparam sel1_level=1
reset
alter vin acmag=0
alter itester acmag=1
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point with d4 on the test pin is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
ac lin 1500 250 4.5k
wrdata trim_tm4.dat mag(v(test)-v(vmid))
alterparam sel1_level=0
alterparam sel2_level=1
reset
alter vin acmag=0
alter itester acmag=1
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point with d6 on the test pin is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
ac lin 1500 250 4.5k
wrdata trim_tm6.dat mag(v(test)-v(vmid))
alterparam sel2_level=0
alterparam sel3_level=1
reset
alter vin acmag=0
alter itester acmag=1
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point with d8 on the test pin is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
ac lin 1500 250 4.5k
wrdata trim_tm8.dat mag(v(test)-v(vmid))
alterparam sel3_level=0
shell tclsh $ROOT/benches/trim_pick.tcl
load trim.raw
let trim_code = trim_code
let trim_scale = trim_scale
print trim_code trim_scale
set ft0 = $&ft0_set
set ft1 = $&ft1_set
alterparam ft0_level=$ft0
alterparam ft1_level=$ft1
reset
alter itester acmag=0
alter vin acmag=1
op
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  option gminsteps=0
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo note: operating point with gmin at 1e-11
  option gminsteps=10
  option gmin=1e-11
  op
end
if (abs(v(vmid) - v(avdd)/2) > 0.3) | (abs(v(xdut.vrf) - v(vmid)) > 0.3) | (abs(v(test) - v(vmid)) > 0.3) | (abs(v(out) - v(vmid)) > 0.8) | (-i(vavdd) < 5u) | (-i(vavdd) > 60u)
  echo error: the operating point at the trim code is off mid-supply or draws outside 5 to 60 ua
  quit 1
end
ac dec 200 10 1.2meg
wrdata ac.dat vdb(out) vdb(iout)
.endc
.end
