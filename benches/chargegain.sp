orpine first integrator charge gain against ao/am1
.param vdd=1.8 vddd=1.8
* gear, because the trapezoidal method chatters on the first switch edges; reltol 1e-3 read
* 0.613% at tt against 0.610% at the project's 1e-4, in a third of the time; klu read 0.609%
* in 68% of the sparse solver's time; a 40 ns step ceiling read 0.445% at tt as the 10 ns ceiling
* did, with a third fewer time points and 22% less time
.options method=gear reltol=1e-3 klu
.include sensor_params.spice
.include int1_wells.inc
.param reset_release=7.5u
.include int1_fixture.inc
.include gatebias.inc
.include ../cells/orpine.spice

* bit-1 mass routing in every frame, dac1 held low
vmass_p ph_mass_p 0 pulse(0 {vddd} 1.5u 2n 2n 1u 4u)
vmass_n ph_mass_n 0 pulse(0 {vddd} 2.5u 2n 2n 1u 4u)
vdac1 ph_dac1 0 0

* e1 steps of 1.44 V give 0.6 pC a side, so u1 walks to -0.2 V and back to +0.2 V
ve1 e1_src 0 pwl(0.000u 1.500 8.200u 1.500 8.205u 1.500 10.000u 1.500 10.005u 0.060 11.000u 0.060 11.005u 1.500
+ 12.200u 1.500 12.205u 1.500 14.000u 1.500 14.005u 0.060 15.000u 0.060 15.005u 1.500 16.200u 1.500 16.205u 1.500
+ 18.000u 1.500 18.005u 0.060 19.000u 0.060 19.005u 1.500 20.200u 1.500 20.205u 0.000 22.000u 0.000 22.005u 1.440
+ 23.000u 1.440 23.005u 0.000 24.200u 0.000 24.205u 0.000 26.000u 0.000 26.005u 1.440 27.000u 1.440 27.005u 0.000
+ 28.200u 0.000 28.205u 0.000 30.000u 0.000 30.005u 1.440 31.000u 1.440 31.005u 0.000 32.200u 0.000 32.205u 0.000
+ 34.000u 0.000 34.005u 1.440 35.000u 1.440 35.005u 0.000 36.200u 0.000 36.205u 0.000 38.000u 0.000 38.005u 1.440
+ 39.000u 1.440 39.005u 0.000 40.200u 0.000 40.205u 0.000 42.000u 0.000 42.005u 1.440 43.000u 1.440 43.005u 0.000)

xgate least out1n xint1.sump out1p xint1.sumn xint1.refgp xint1.refcp xint1.refgn xint1.refcn
+ xint1.aogp xint1.aocp xint1.aogn xint1.aocn xint1.sense xint1.crgp xint1.crcp xint1.crgn xint1.crcn
+ out2n sum2p out2p sum2n xint2.refgp xint2.refcp xint2.refgn xint2.refcn
+ xint2.sense xint2.crgp xint2.crcp xint2.crgn xint2.crcn xint1.hold gatebias

.ic v(out1p)={vcmo} v(out1n)={vcmo} v(out2p)={vcmo} v(out2n)={vcmo}
.tran 40n 48u

.control
save v(qin) v(qoutp) v(qoutn) v(out1p) v(out1n) v(least)
run
wrdata chargegain.dat v(qin) v(qoutp) v(qoutn) v(out1p) v(out1n) v(least)
.endc
.end
