output buffer testbench

vsup avdd 0 {vdd}
vmidsrc vm 0 {vdd/2}

* ladder output node: source impedance and load capacitor
rsrc vm inp 2Meg noisy=0
csrc inp vm 36p

* loop broken at the inverting input
lbreak out inn 1e9
cbreak inn tin 1
vtest tin 0 dc 0 ac 1
vdd1 avdd avdd1 0
ibias ib 0 100n
xdut inp inn out ib avdd1 0 opamp
cload out 0 5p

* closed follower for noise and distortion
rsrc2 vsig inp2 2Meg noisy=0
csrc2 inp2 vm 36p
vsig vsig 0 dc {vdd/2} ac 1 sin({vdd/2} 0.11 1k)
ibias2 ib2 0 100n
xfol inp2 out2 out2 ib2 avdd 0 opamp
cload2 out2 0 5p

.control
set num_threads=1
op
let idd_ua = i(vdd1)*1e6
let vout_v = v(out)
let vo1 = v(xdut.o1)
let vtail = v(xdut.tail)
let vib = v(ib)
let offset_mv = (v(out2) - v(inp2))*1e3
let itail_na = @m.xdut.xpt.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let istage2_na = @m.xdut.xp7.msky130_fd_pr__pfet_g5v0d10v5[id]*1e9
let gm2_us = @m.xdut.xn6.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
print idd_ua itail_na istage2_na gm2_us vout_v vo1 vtail vib offset_mv

* tail and output stage within a factor of 2 of 0.5 and 1.3 uA, output at the input's level
if (itail_na < 250) | (itail_na > 1000)
  echo error: tail current $&itail_na nA
  quit 1
end
if (istage2_na < 650) | (istage2_na > 2600)
  echo error: output stage current $&istage2_na nA
  quit 1
end
if abs(vout_v - v(inp)) > 0.05
  echo error: follower output $&vout_v V against its input
  quit 1
end

* loop gain for the margin, which the post script reads
ac dec 40 1 100Meg
let loop = -v(out)/v(inn)
wrdata buffer_loop.dat db(loop) 180/pi*cph(loop)

noise v(out2) vsig dec 40 20 3k
setplot noise2
let vn_uvrms = onoise_total*1e6
print vn_uvrms

tran 1u 6m 0 1u
linearize v(out2)
let x = v(out2)[4000,5999]
let t = time[4000,5999]
let w = 2*pi*1k*t
let a1 = 2*mean(x*cos(w))
let b1 = 2*mean(x*sin(w))
let a2 = 2*mean(x*cos(2*w))
let b2 = 2*mean(x*sin(2*w))
let a3 = 2*mean(x*cos(3*w))
let b3 = 2*mean(x*sin(3*w))
let a4 = 2*mean(x*cos(4*w))
let b4 = 2*mean(x*sin(4*w))
let a5 = 2*mean(x*cos(5*w))
let b5 = 2*mean(x*sin(5*w))
let h1 = sqrt(a1^2 + b1^2)
let hsum = a2^2 + b2^2 + a3^2 + b3^2 + a4^2 + b4^2 + a5^2 + b5^2
let thd_pct = sqrt(hsum)/h1*100
let swing_mvpp = (vecmax(x) - vecmin(x))*1e3
print thd_pct swing_mvpp
.endc
.end
