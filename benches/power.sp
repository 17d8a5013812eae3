supply power with test mode off, no signal
.include benches/fixture.inc

vin src srcb dc 0

.control
set num_threads=1
save i(vavdd) i(vvddl) v(avdd) v(vddl)
tran 1u 2m 0 5u
meas tran iavdd avg i(vavdd) from=1m to=2m
meas tran ivddl avg i(vvddl) from=1m to=2m
meas tran vavdd avg v(avdd) from=1m to=2m
meas tran vvddl avg v(vddl) from=1m to=2m
let power_uw = -1e6 * (iavdd * vavdd + ivddl * vvddl)
let iavdd_ua = -1e6 * iavdd
let ivddl_na = -1e9 * ivddl
print power_uw iavdd_ua ivddl_na
.endc
.end
