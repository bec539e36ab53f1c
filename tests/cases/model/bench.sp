orpine assembly case
.param vdd=1.8 vddd=1.8
.include ../../../benches/sensor_params.spice
.include ../../../cells/gatecap.spice
.include ../../../cells/cref1_array.spice
.include ../../../cells/am1_array.spice
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/phasegen_loop.vvp"]

vinjp gp sp dc 0
vinjn gn sn dc 0
xcrp gp sp cref1_array
xcrn gn sn cref1_array

.control
tran 1n 1u
.endc
.end
