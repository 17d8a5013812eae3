level shifter, switch and test multiplexer bench

* supplies, one pair for the lone shifter and one for the rest
vsa avdd_ls 0 {vdd}
vsl vddl_ls 0 {vddl}
vma avdd 0 {vdd}
vml vddl 0 {vddl}
vmid vmid 0 {vdd/2}

* lone shifter, driven through 10 kohm with 5 ns edges
vin src 0 pwl(0 0 5u 0 5.005u {vddl} 15u {vddl} 15.005u 0)
rsrc src in 10k
xls in out outb vddl_ls avdd_ls 0 lshift

* its load, a normal and a test switch as in the multiplexer
xld1 vmid vmid outb out avdd 0 tgate
xld2 vmid vmid out outb avdd 0 tgate

* on resistance, 10 mV across the switch
vra ra 0 {vdd/2+0.005}
vrb rb ra -0.01
xron ra rb avdd 0 avdd 0 tgate

* off leakage, mid-supply plus and minus 0.45 V on its ends
voa oa 0 {vdd/2+0.45}
vob ob 0 {vdd/2-0.45}
xoff oa ob 0 avdd avdd 0 tgate

* node capacitance of one fdnr node, normal switch on and test switch off
xcn cr cd avdd 0 avdd 0 tgate
xct vmid cd 0 avdd avdd 0 tgate
rcr cr vmid 1g
rcd cd vmid 1g
icd vmid cd dc 0 ac 1

* multiplexer, one-hot selects through 10 kohm with 5 ns edges
vs0 s0 0 pwl(0 0 10u 0 10.005u {vddl} 20u {vddl} 20.005u 0)
vs1 s1 0 pwl(0 0 20u 0 20.005u {vddl} 30u {vddl} 30.005u 0)
vs2 s2 0 pwl(0 0 30u 0 30.005u {vddl} 40u {vddl} 40.005u 0)
vs3 s3 0 pwl(0 0 40u 0 40.005u {vddl} 50u {vddl} 50.005u 0)
rs0 s0 sel0 10k
rs1 s1 sel1 10k
rs2 s2 sel2 10k
rs3 s3 sel3 10k
xmux test vmid r2 d2 r4 d4 r6 d6 r8 d8 sel0 sel1 sel2 sel3 vddl avdd 0 testmux

* branch ends 0.3 V above vmid, test pin 0.3 V below, fdnr nodes loaded with 100 kohm
vr2 r2 vmid 0.3
vr4 r4 vmid 0.3
vr6 r6 vmid 0.3
vr8 r8 vmid 0.3
vtest test vmid -0.3
rd2 d2 vmid 100k
rd4 d4 vmid 100k
rd6 d6 vmid 100k
rd8 d8 vmid 100k

.control
set num_threads=1
option method=gear gmin=1e-15

* operating point, checked before anything is read from it
op
let mid = v(vmid)
let tpoff = (v(xmux.tp) - mid)*1e3
echo tp_op_mv = $&tpoff
let bleedoff = (v(xmux.bl5) - mid)*1e3
echo bleed_op_mv = $&bleedoff
if abs(tpoff) > 350 | abs(bleedoff + 150) > 20
  echo error: resistor operating point out of range
  quit 1
end
let lo = mid - 0.45 + 0.005
let hi = mid + 0.45 + 0.005
set lo = $&lo
set hi = $&hi
let hl = v(vddl_ls)/2
let ha = v(avdd_ls)/2
set hl = $&hl
set ha = $&ha

* node capacitance at 1 MHz
ac lin 1 1meg 1meg
let cnode_ff = imag(1/v(cd))/(2*pi*1e6)*1e15
print cnode_ff

* on resistance at mid-supply and 0.45 V either side
dc vra $lo $hi 0.45
let ron = 0.01/i(vrb)
let ron_lo_ohm = ron[0]
let ron_ohm = ron[1]
let ron_hi_ohm = ron[2]
print ron_lo_ohm ron_ohm ron_hi_ohm

* off leakage from each end
op
let ileak_hi_pa = -i(voa)*1e12
let ileak_lo_pa = -i(vob)*1e12
print ileak_hi_pa ileak_lo_pa

save in out outb i(vsa) i(vsl) vmid xmux.tp d2 d4 d6 d8 i(vr2) i(vr4) i(vr6) i(vr8)
tran 5n 52u 0 20n

* shifter delays, from the input pin at vddl/2 to the output at avdd/2
meas tran drise trig v(in) val=$hl rise=1 targ v(out) val=$ha rise=1
meas tran dfall trig v(in) val=$hl fall=1 targ v(out) val=$ha fall=1
meas tran dbrise trig v(in) val=$hl fall=1 targ v(outb) val=$ha rise=1
meas tran dbfall trig v(in) val=$hl rise=1 targ v(outb) val=$ha fall=1
let delay_rise_ns = drise*1e9
let delay_fall_ns = dfall*1e9
let delayb_rise_ns = dbrise*1e9
let delayb_fall_ns = dbfall*1e9
print delay_rise_ns delay_fall_ns delayb_rise_ns delayb_fall_ns

* static currents, input low (normal operation) and input high
meas tran ia_lo avg i(vsa) from=3u to=4.9u
meas tran ia_hi avg i(vsa) from=13u to=14.9u
meas tran il_lo avg i(vsl) from=3u to=4.9u
meas tran il_hi avg i(vsl) from=13u to=14.9u
let iq_avdd_na = -ia_lo*1e9
let iq_avdd_high_na = -ia_hi*1e9
let iq_vddl_na = -il_lo*1e9
let iq_vddl_high_na = -il_hi*1e9
print iq_avdd_na iq_avdd_high_na iq_vddl_na iq_vddl_high_na

* multiplexer: each node follows its branch end while all selects are low
meas tran m0 find v(vmid) at=9.5u
meas tran p2 find v(d2) at=9.5u
meas tran p4 find v(d4) at=9.5u
meas tran p6 find v(d6) at=9.5u
meas tran p8 find v(d8) at=9.5u
let pass_d2 = (p2 - m0)/0.3
let pass_d4 = (p4 - m0)/0.3
let pass_d6 = (p6 - m0)/0.3
let pass_d8 = (p8 - m0)/0.3
print pass_d2 pass_d4 pass_d6 pass_d8

* each select routes its node to tp and opens its branch end
meas tran t2 find v(xmux.tp) at=19.5u
meas tran q2 find v(d2) at=19.5u
meas tran o2 find i(vr2) at=19.5u
meas tran t4 find v(xmux.tp) at=29.5u
meas tran q4 find v(d4) at=29.5u
meas tran o4 find i(vr4) at=29.5u
meas tran t6 find v(xmux.tp) at=39.5u
meas tran q6 find v(d6) at=39.5u
meas tran o6 find i(vr6) at=39.5u
meas tran t8 find v(xmux.tp) at=49.5u
meas tran q8 find v(d8) at=49.5u
meas tran o8 find i(vr8) at=49.5u
let route_d2 = (q2 - m0)/(t2 - m0)
let route_d4 = (q4 - m0)/(t4 - m0)
let route_d6 = (q6 - m0)/(t6 - m0)
let route_d8 = (q8 - m0)/(t8 - m0)
let tp_d2_mv = (t2 - m0)*1e3
let open_r2_pa = o2*1e12
let open_r4_pa = o4*1e12
let open_r6_pa = o6*1e12
let open_r8_pa = o8*1e12
print route_d2 route_d4 route_d6 route_d8 tp_d2_mv
print open_r2_pa open_r4_pa open_r6_pa open_r8_pa

* the other nodes stay on their branch ends meanwhile
meas tran h8 find v(d8) at=19.5u
meas tran h2 find v(d2) at=49.5u
let hold_d8_sel0 = (h8 - m0)/0.3
let hold_d2_sel3 = (h2 - m0)/0.3
print hold_d8_sel0 hold_d2_sel3
.endc
.end
