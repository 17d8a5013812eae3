FDNR loop bench: loop gain of each FDNR in the ladder and in the test connection, and a ladder transient

vsup avdd 0 {vdd}
vmid vmid 0 {vdd/2}
vrf vrf 0 {vdd/2}
vin in vmid dc 0 pwl(0 0 1u 0 1.01u 2m)

* ladder around the four FDNR cells at the plan's values (the kit's 0p35 body, 7376 ohm/um),
* with switch-like bench resistors in each branch and to its test path
xc0a in j1 sky130_fd_pr__cap_mim_m3_1 w=134.16 l=134.16
xra in j1 0 sky130_fd_pr__res_xhigh_po_0p35 l=3995.42
xrl1 j1 j2 0 sky130_fd_pr__res_xhigh_po_0p35 l=227.39
xrl2 j2 b2 0 sky130_fd_pr__res_xhigh_po_0p35 l=14.54
xrl3 j2 j4 0 sky130_fd_pr__res_xhigh_po_0p35 l=343.71
xrl4 j4 b4 0 sky130_fd_pr__res_xhigh_po_0p35 l=41.75
xrl5 j4 j6 0 sky130_fd_pr__res_xhigh_po_0p35 l=310.77
xrl6 j6 b6 0 sky130_fd_pr__res_xhigh_po_0p35 l=27.74
xrl7 j6 out 0 sky130_fd_pr__res_xhigh_po_0p35 l=282.30
xc0b out vmid sky130_fd_pr__cap_mim_m3_1 w=134.16 l=134.16
xrb out vmid 0 sky130_fd_pr__res_xhigh_po_0p35 l=5160.01
rn2 b2 d2 1
rn4 b4 d4 1
rn6 b6 d6 1
rn8 out d8 1

* the four FDNRs at code 1, each TAA on its own 100 nA bias
xf2 s2 d2 vmid vrf i2a i2b avdd 0 0 avdd avdd 0 fdnr2
xf4 s4 d4 vmid vrf i4a i4b avdd 0 0 avdd avdd 0 fdnr4
xf6 s6 d6 vmid vrf i6a i6b avdd 0 0 avdd avdd 0 fdnr6
xf8 s8 d8 vmid vrf i8a i8b avdd 0 0 avdd avdd 0 fdnr8
ib2a i2a 0 100n
ib2b i2b 0 100n
ib4a i4a 0 100n
ib4b i4b 0 100n
ib6a i6a 0 100n
ib6b i6b 0 100n
ib8a i8a 0 100n
ib8b i8b 0 100n

* loop breaks at the sense pins: dc through the inductor, ac through the capacitor from a
* source that copies the drive net (loop closed, gain 1) or injects (loop open, gain 0);
* while open, a replica TAA input, driven by a copy of the drive net, draws its current from it
.subckt brk s d vmid rep avdd avss
lbrk d s 1e9
ecopy c vmid d vmid 1
vinj c e dc 0 ac 0
cbrk e s 1
erep r0 vmid d vmid 1
vrep r0 r dc 0
xrep r vmid rep rib avdd avss taa
irib rib avss 100n
frep d vmid vrep 0
.ends brk
vrep rep 0 {vdd/2}
xb2 s2 d2 vmid rep avdd 0 brk
xb4 s4 d4 vmid rep avdd 0 brk
xb6 s6 d6 vmid rep avdd 0 brk
xb8 s8 d8 vmid rep avdd 0 brk

* test connections, open unless selected: switch-like 3 kohm, Rtest, the test pin with 10 pF and
* Rbleed to vmid, and a current-source tester, which adds nothing at ac
.subckt tpath d vmid avss
rsw d m 1e15
xrtest m tp avss sky130_fd_pr__res_xhigh_po_0p35 l=135.6
ctp tp avss 10p
xrbleed tp vmid avss sky130_fd_pr__res_xhigh_po_0p35 l=1355.8
.ends tpath
xt2 d2 vmid 0 tpath
xt4 d4 vmid 0 tpath
xt6 d6 vmid 0 tpath
xt8 d8 vmid 0 tpath

* the TAA has a second operating point with its followers off (both Cs plates at avdd), which
* the operating point finds at fast; the start-up bench shows which one a supply ramp reaches
.nodeset v(d2)={vdd/2} v(d4)={vdd/2} v(d6)={vdd/2} v(d8)={vdd/2}
.nodeset v(s2)={vdd/2} v(s4)={vdd/2} v(s6)={vdd/2} v(s8)={vdd/2}
.nodeset v(xf2.xtaa1.x1)={vdd/2+0.3} v(xf2.xtaa1.x2)={vdd/2+0.3} v(xf2.xtaa2.x1)={vdd/2+0.3} v(xf2.xtaa2.x2)={vdd/2+0.3}
.nodeset v(xf4.xtaa1.x1)={vdd/2+0.3} v(xf4.xtaa1.x2)={vdd/2+0.3} v(xf4.xtaa2.x1)={vdd/2+0.3} v(xf4.xtaa2.x2)={vdd/2+0.3}
.nodeset v(xf6.xtaa1.x1)={vdd/2+0.3} v(xf6.xtaa1.x2)={vdd/2+0.3} v(xf6.xtaa2.x1)={vdd/2+0.3} v(xf6.xtaa2.x2)={vdd/2+0.3}
.nodeset v(xf8.xtaa1.x1)={vdd/2+0.3} v(xf8.xtaa1.x2)={vdd/2+0.3} v(xf8.xtaa2.x1)={vdd/2+0.3} v(xf8.xtaa2.x2)={vdd/2+0.3}

.control
set num_threads=1
option gmin=1e-15

* operating point, every FDNR node and vd near mid-supply
op
foreach node d2 d4 d6 d8 xf2.vd xf4.vd xf6.vd xf8.vd
  let off = (v({$node}) - v(vmid))*1e3
  if abs(off) > 300
    echo error: $node sits $&off mV from mid-supply
    quit 1
  end
end

* loop gains; crossings below 20 kHz are the ladder's own resonances (present with ideal
* elements too), so the worst of the crossings above it is printed, with the gain margin at
* every phase crossing of 180 degrees above it; connection 2 is a known loop, wu/s/(1 + s/wu)
* with wu at 1 MHz, whose margin must read 51.8 degrees at 786 kHz and +inf dB
foreach conn 2 0 1
  foreach k 2 4 6 8
    alter @e.xb{$k}.ecopy[gain] = 0
    alter @v.xb{$k}.vinj[acmag] = 1
    alter @f.xb{$k}.frep[gain] = 1
    if $conn = 1
      alter @r.xt{$k}.rsw[resistance] = 3k
      alter rn{$k} 1e15
    end
    ac dec 40 100 1g
    let f = real(frequency)
    let np = length(f)
    if $conn = 2
      let sw = 2*pi*1e6/(2*pi*frequency*j(1))
      let lg = sw/(1 + 1/sw)
    else
      let lg = -v(d{$k})/v(s{$k})
    end
    let mag = abs(lg)
    let ph = phase(lg)*180/pi
    let pm = 1000
    let ugf = 0
    let ncross = 0
    let gmar = 1000
    let nphase = 0
    let i = 1
    while i < np
      if (f[i] > 2e4) & ((mag[i] - 1)*(mag[i-1] - 1) <= 0)
        let ncross = ncross + 1
        let m = 180 - abs(ph[i])
        if m < pm
          let pm = m
          let ugf = f[i]
        end
      end
      if (f[i] > 2e4) & (real(lg[i]) < 0) & (imag(lg[i])*imag(lg[i-1]) <= 0)
        let nphase = nphase + 1
        let g = -20*log10(mag[i])
        if g < gmar
          let gmar = g
        end
      end
      let i = i + 1
    end
    echo connection $conn, fdnr $k: $&ncross gain crossings, worst pm $&pm deg at $&ugf Hz, $&nphase phase crossings, worst gain margin $&gmar dB
    if $conn = 2
      if (abs(pm - 51.8) > 0.5) | (abs(ugf/786e3 - 1) > 0.03) | (nphase > 0)
        echo error: the margin measurement fails its known loop
        quit 1
      end
      break
    end
    if ncross = 0
      echo error: no loop gain crossing found for fdnr $k
      quit 1
    end
    if $conn = 0
      echo pm{$k}_deg = $&pm
      echo ugf{$k}_hz = $&ugf
      echo gm{$k}_db = $&gmar
    else
      echo pm{$k}_test_deg = $&pm
      echo ugf{$k}_test_hz = $&ugf
      echo gm{$k}_test_db = $&gmar
    end
    alter @e.xb{$k}.ecopy[gain] = 1
    alter @v.xb{$k}.vinj[acmag] = 0
    alter @f.xb{$k}.frep[gain] = 0
    alter @r.xt{$k}.rsw[resistance] = 1e15
    alter rn{$k} 1
  end
end

* ladder transient, movement 50 to 100 us after the step
save d2 d4 d6 d8 xf2.vd xf4.vd xf6.vd xf8.vd
tran 2n 101u 0 10n
foreach k 2 4 6 8
  meas tran hi{$k} max v(d{$k}) from=51u to=101u
  meas tran lo{$k} min v(d{$k}) from=51u to=101u
  meas tran vh{$k} max v(xf{$k}.vd) from=51u to=101u
  meas tran vl{$k} min v(xf{$k}.vd) from=51u to=101u
end
let ring2_mvpp = (hi2 - lo2)*1e3
let ring4_mvpp = (hi4 - lo4)*1e3
let ring6_mvpp = (hi6 - lo6)*1e3
let ring8_mvpp = (hi8 - lo8)*1e3
let ring2_vd_mvpp = (vh2 - vl2)*1e3
let ring4_vd_mvpp = (vh4 - vl4)*1e3
let ring6_vd_mvpp = (vh6 - vl6)*1e3
let ring8_vd_mvpp = (vh8 - vl8)*1e3
print ring2_mvpp ring4_mvpp ring6_mvpp ring8_mvpp
print ring2_vd_mvpp ring4_vd_mvpp ring6_vd_mvpp ring8_vd_mvpp
let ring_worst_mvpp = 0
foreach ring ring2_mvpp ring4_mvpp ring6_mvpp ring8_mvpp ring2_vd_mvpp ring4_vd_mvpp ring6_vd_mvpp ring8_vd_mvpp
  if $ring > ring_worst_mvpp
    let ring_worst_mvpp = $ring
  end
end
print ring_worst_mvpp
.endc
.end
