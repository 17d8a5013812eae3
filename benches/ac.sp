ac response of the filter beside the ideal element-value ladder
.include benches/fixture.inc
.include benches/ladder_ideal.inc

* source ahead, 1 kohm output resistance
vin src srcb dc 0 ac 1

* the same source into the ideal ladder
viref isrc_s 0 dc 0 ac 1
riref isrc_s isrc 1k
xideal isrc iout ladder_ideal

.control
set num_threads=1
save v(out) v(iout) v(vmid) v(avdd) i(vavdd)
op
let vmid_v = v(vmid)
let out_dc_v = v(out)
let idd_ua = -i(vavdd) * 1e6
print vmid_v out_dc_v idd_ua
ac dec 200 10 1.2meg
wrdata ac.dat vdb(out) vdb(iout)
.endc
.end
