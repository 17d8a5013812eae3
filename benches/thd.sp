thd and gain of the filter, 1 khz, 400 mvpp about mid-supply
.include benches/fixture.inc

vin src srcb dc 0 sin(0 0.2 1k)

.control
set num_threads=1
save v(out) v(in) v(vmid)
tran 2u 12m 0 2u
linearize v(out) v(in) v(vmid)
wrdata thd.dat v(out) v(in) v(vmid)
.endc
.end
