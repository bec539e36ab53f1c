orpine first integrator charge error at zero input
.param vdd=1.8 vddd=1.8
* gear, because the trapezoidal method chatters on the first switch edges; at reltol 1e-3
* seeds 1 to 3 read within 0.02 points of the project's 1e-4, in half the time; klu read the
* same three samples as the sparse solver to 1e-4 points
.options method=gear reltol=1e-3 klu
.include sensor_params.spice
.include int1_wells.inc
.include int1_fixture.inc
.include ../cells/orpine.spice

* zero input in frame 2, then one calibration step of 1.44 V on e1 in frame 3
ve1 e1_src 0 pwl(0.000u 1.500 14.000u 1.500 14.005u 0.060 15.000u 0.060 15.005u 1.500)

.ic v(out1p)={vcmo} v(out1n)={vcmo} v(out2p)={vcmo} v(out2n)={vcmo}
.tran 10n 16u

.control
save v(qin) v(out1p) v(out1n)
run
wrdata offset.dat v(qin) v(out1p) v(out1n)
.endc
.end
