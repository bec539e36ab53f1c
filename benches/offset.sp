orpine first integrator charge error at zero input
.param vdd=1.8 vddd=1.8
* gear, because the trapezoidal method chatters on the first switch edges; at reltol 1e-3
* seeds 1 to 3 read within 0.003 points of the project's 1e-4, in under half the time; klu read the
* same three samples as the sparse solver to 1e-4 points; a 40 ns step ceiling read them within
* 0.0011 points of a 10 ns ceiling, with a third fewer time points
.options method=gear reltol=1e-3 klu
.include sensor_params.spice
.include int1_wells.inc
* one reset frame
.param reset_release=3.5u
.include int1_fixture.inc
.include gatebias.inc
.include ../cells/orpine.spice

* the loop at zero input: bit 0 in even frames, bit 1 in odd frames, as the phase generator
* routes the mass (p first for bit 1) and steps dac1 (low through h3 for bit 1, high for bit 0)
vmass_p ph_mass_p 0 pwl(0 0 2.5u 0 2.502u {vddd} 3.502u {vddd} 3.504u 0
+ 5.5u 0 5.502u {vddd} 6.502u {vddd} 6.504u 0 8u 0) r=0
vmass_n ph_mass_n 0 pwl(0 0 1.5u 0 1.502u {vddd} 2.502u {vddd} 2.504u 0
+ 6.5u 0 6.502u {vddd} 7.502u {vddd} 7.504u 0 8u 0) r=0
vdac1 ph_dac1 0 pulse({vddd} 0 2u 2n 2n 4u 8u)

* zero input through frame 4, then one calibration step of 1.44 V on e1 in frame 5 (bit 1)
ve1 e1_src 0 pwl(0.000u 1.500 22.000u 1.500 22.005u 0.060 23.000u 0.060 23.005u 1.500)

xgate least out1n xint1.sump out1p xint1.sumn xint1.refgp xint1.refcp xint1.refgn xint1.refcn
+ xint1.aogp xint1.aocp xint1.aogn xint1.aocn xint1.sense xint1.crgp xint1.crcp xint1.crgn xint1.crcn
+ out2n sum2p out2p sum2n xint2.refgp xint2.refcp xint2.refgn xint2.refcn
+ xint2.sense xint2.crgp xint2.crcp xint2.crgn xint2.crcn xint1.hold gatebias

* the operating point leaves each cmfb's sense node floating near 0.9 V, and refresh only about
* halves its distance from vcmi each microsecond; it starts at vcmi, so one reset frame settles it
.ic v(out1p)={vcmo} v(out1n)={vcmo} v(out2p)={vcmo} v(out2n)={vcmo} v(xint1.sense)={vcmi} v(xint2.sense)={vcmi}
.tran 40n 24u

.control
save v(qin) v(out1p) v(out1n) v(least) v(xint1.hold)
run
wrdata offset.dat v(qin) v(out1p) v(out1n) v(least) v(xint1.hold)
.endc
.end
