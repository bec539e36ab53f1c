orpine first integrator charge error at zero input
.param vdd=1.8 vddd=1.8
* gear, because the trapezoidal method chatters on the first switch edges
.options method=gear
.include sensor_params.spice
.include int1_wells.inc
.include int1_fixture.inc
.include ../cells/orpine.spice

* zero input for frames 2 to 6, then one calibration step of 1.44 V on e1 in frame 7
ve1 e1_src 0 pwl(0.000u 1.500 28.200u 1.500 28.205u 1.500 30.000u 1.500 30.005u 0.060 31.000u 0.060 31.005u 1.500)

.ic v(out1p)={vcmo} v(out1n)={vcmo} v(out2p)={vcmo} v(out2n)={vcmo}
.tran 10n 32u

.control
save i(vqin) v(out1p) v(out1n)
run
wrdata offset.dat i(vqin) v(out1p) v(out1n)
.endc
.end
