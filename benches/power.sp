supply power with test mode off, no signal
.include benches/fixture.inc

vin src srcb dc 0

.control
set num_threads=1
save i(vavdd) i(vvddl) v(avdd) v(vddl) v(vmid) v(xdut.d2) v(xdut.d4) v(xdut.d6) v(xdut.d8)
tran 1u 2m 0 5u
meas tran iavdd avg i(vavdd) from=1m to=2m
meas tran ivddl avg i(vvddl) from=1m to=2m
meas tran vavdd avg v(avdd) from=1m to=2m
meas tran vvddl avg v(vddl) from=1m to=2m

* the figure stands only for the normal operating point: vmid and every fdnr node near mid-supply
foreach node vmid xdut.d2 xdut.d4 xdut.d6 xdut.d8
  meas tran vnode avg v($node) from=1.9m to=2m
  let offset_mv = (vnode - vavdd/2)*1e3
  if abs(offset_mv) > 300
    echo error: $node sits $&offset_mv mV from mid-supply
    quit 1
  end
end

let power_uw = -1e6 * (iavdd * vavdd + ivddl * vvddl)
let iavdd_ua = -1e6 * iavdd
let ivddl_na = -1e9 * ivddl
print power_uw iavdd_ua ivddl_na
.endc
.end
