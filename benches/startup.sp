startup of the bias block and both amplifiers on a supply ramp
.param vdd=1.8 vddd=1.8
* klu: the same currents and settling time as the sparse solver at tt, in about a third of its time
.options klu
.include sensor_params.spice

.include ../cells/gatecap.spice
.include ../cells/am1_array.spice
.include ../cells/am2_array.spice
.include ../cells/tgate.spice
.include ../cells/ota_core.spice
.include ../cells/ota.spice
.include ../cells/cmfb_core.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice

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
xam1p o1n s1p am1_array
xam1n o1p s1n am1_array
xr1op vcmo o1p rst rst_b vddd 0 tgate
xr1on vcmo o1n rst rst_b vddd 0 tgate
xr1sp vcmi s1p rst rst_b vddd 0 tgate
xr1sn vcmi s1n rst rst_b vddd 0 tgate

* second integrator
xota2 s2p s2n o2p o2n cmctl2 vbp vbpc vbnc vbn vdda2 0 ota
xcmfb2 o2p o2n cmctl2 cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb
xsl2p vcmo xcmfb2.sense gatecap
xsl2n vcmo xcmfb2.sense gatecap
cjsl2 xcmfb2.sense vdda 50f
xam2p o2n s2p am2_array
xam2n o2p s2n am2_array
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
