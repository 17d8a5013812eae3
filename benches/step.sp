output movement after an input step
.include benches/fixture.inc

* 100 mv step with a 1 us edge at 1 ms
vin src srcb dc 0 pwl(0 0 1m 0 1.001m 0.1)

.control
set num_threads=1
save v(out)
tran 5u 25m 0 5u
meas tran omax max v(out) from=20m to=25m
meas tran omin min v(out) from=20m to=25m
let ring_mvpp = 1e3 * (omax - omin)
print ring_mvpp
.endc
.end
