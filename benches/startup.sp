startup of the bias block and both amplifiers on a supply ramp
.param vdd=1.8 vddd=1.8
.param vcmi=0.2 vcmo=1.05

.include ../cells/gatecap.spice
.include ../cells/tgate.spice
.include ../cells/ota.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice

* am1
.subckt am1_array g ch dnw
x0 g ch dnw gatecap
x1 g ch dnw gatecap
x2 g ch dnw gatecap
x3 g ch dnw gatecap
x4 g ch dnw gatecap
x5 g ch dnw gatecap
x6 g ch dnw gatecap
x7 g ch dnw gatecap
x8 g ch dnw gatecap
x9 g ch dnw gatecap
x10 g ch dnw gatecap
x11 g ch dnw gatecap
x12 g ch dnw gatecap
x13 g ch dnw gatecap
x14 g ch dnw gatecap
x15 g ch dnw gatecap
x16 g ch dnw gatecap
x17 g ch dnw gatecap
x18 g ch dnw gatecap
x19 g ch dnw gatecap
x20 g ch dnw gatecap
x21 g ch dnw gatecap
x22 g ch dnw gatecap
x23 g ch dnw gatecap
x24 g ch dnw gatecap
x25 g ch dnw gatecap
x26 g ch dnw gatecap
x27 g ch dnw gatecap
x28 g ch dnw gatecap
x29 g ch dnw gatecap
x30 g ch dnw gatecap
x31 g ch dnw gatecap
x32 g ch dnw gatecap
x33 g ch dnw gatecap
x34 g ch dnw gatecap
x35 g ch dnw gatecap
x36 g ch dnw gatecap
x37 g ch dnw gatecap
x38 g ch dnw gatecap
x39 g ch dnw gatecap
x40 g ch dnw gatecap
x41 g ch dnw gatecap
x42 g ch dnw gatecap
x43 g ch dnw gatecap
x44 g ch dnw gatecap
x45 g ch dnw gatecap
x46 g ch dnw gatecap
x47 g ch dnw gatecap
x48 g ch dnw gatecap
x49 g ch dnw gatecap
x50 g ch dnw gatecap
x51 g ch dnw gatecap
x52 g ch dnw gatecap
x53 g ch dnw gatecap
x54 g ch dnw gatecap
x55 g ch dnw gatecap
.ends am1_array
* am2
.subckt am2_array g ch dnw
x0 g ch dnw gatecap
x1 g ch dnw gatecap
x2 g ch dnw gatecap
x3 g ch dnw gatecap
x4 g ch dnw gatecap
x5 g ch dnw gatecap
x6 g ch dnw gatecap
x7 g ch dnw gatecap
x8 g ch dnw gatecap
x9 g ch dnw gatecap
x10 g ch dnw gatecap
x11 g ch dnw gatecap
.ends am2_array

* supplies ramp from zero in 10 us
vsupply supply 0 pwl(0 0 10u {vdd})
rvdda supply vdda 1
vsupplyd supplyd 0 pwl(0 0 10u {vddd})
rvddd supplyd vddd 1
vcmi_src vcmi_s 0 {vcmi}
rcmi vcmi_s vcmi 1k
vcmo_src vcmo_s 0 {vcmo}
rcmo vcmo_s vcmo 1k

* bias current rises with the bench supply
iibias 0 ibias pwl(0 0 10u 10u)
ribias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vdda 0 bias

* cmfb phases, 1 MHz, non-overlapping, scaled to the rising vddd
vph1 ph1 0 pulse(0 1 20n 3n 3n 474n 1u)
vph2 ph2 0 pulse(0 1 520n 3n 3n 474n 1u)
bcm1 cm1_s 0 v = v(ph1)*v(vddd)
bcm1b cm1b_s 0 v = (1 - v(ph1))*v(vddd)
bcm2 cm2_s 0 v = v(ph2)*v(vddd)
bcm2b cm2b_s 0 v = (1 - v(ph2))*v(vddd)
rcm1 cm1_s cm1 1k
rcm1b cm1b_s cm1_b 1k
rcm2 cm2_s cm2 1k
rcm2b cm2b_s cm2_b 1k

* reset held, so every plate sits at vcmo - vcmi
rrst vddd rst 1k
rrstb rst_b 0 1k

* supply current of each amplifier
vmeas1 vdda vdda1 0
vmeas2 vdda vdda2 0

* first integrator
xota1 s1p s1n o1p o1n cmctl1 vbp vbpc vbnc vbn vdda1 0 ota
xcmfb1 o1p o1n cmctl1 cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb
xam1p o1n s1p vdda am1_array
xam1n o1p s1n vdda am1_array
xr1op vcmo o1p rst rst_b vddd 0 tgate
xr1on vcmo o1n rst rst_b vddd 0 tgate
xr1sp vcmi s1p rst rst_b vddd 0 tgate
xr1sn vcmi s1n rst rst_b vddd 0 tgate

* second integrator
xota2 s2p s2n o2p o2n cmctl2 vbp vbpc vbnc vbn vdda2 0 ota
xcmfb2 o2p o2n cmctl2 cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb
xam2p o2n s2p vdda am2_array
xam2n o2p s2n vdda am2_array
xr2op vcmo o2p rst rst_b vddd 0 tgate
xr2on vcmo o2n rst rst_b vddd 0 tgate
xr2sp vcmi s2p rst rst_b vddd 0 tgate
xr2sn vcmi s2n rst rst_b vddd 0 tgate

* estimated wire load
cws1p s1p 0 40f
cws1n s1n 0 40f
cwo1p o1p 0 40f
cwo1n o1n 0 40f
cws2p s2p 0 40f
cws2n s2n 0 40f
cwo2p o2p 0 20f
cwo2n o2n 0 20f

.control
set num_threads=1
tran 10n 60u 0 10n
let i1 = i(vmeas1)
let i2 = i(vmeas2)

* clock feedthrough spikes at every edge, so each current is judged by its mean over each 1 us clock period
set specwindow = none
linearize i1 i2
let q1 = integ(i1)
let q2 = integ(i2)
let i1_final = (q1[6000] - q1[5500])/5u
let i2_final = (q2[6000] - q2[5500])/5u
let t_bad = 10u
let k = 0
while k < 50
  let first = 1000 + k*100
  let last = first + 100
  let window1 = (q1[last] - q1[first])/1u
  let window2 = (q2[last] - q2[first])/1u
  if abs(window1 - i1_final) > 0.05*abs(i1_final)
    let t_bad = time[last]
  end
  if abs(window2 - i2_final) > 0.05*abs(i2_final)
    let t_bad = time[last]
  end
  let k = k + 1
end
let settle_us = (t_bad - 10u)*1e6
let ota1_ua = i1_final*1e6
let ota2_ua = i2_final*1e6
print ota1_ua ota2_ua settle_us
.endc
.end
