electrode drivers into the sensor pads and gaps
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
.include ../cells/tgate.spice
.include drivers.inc
.include ../cells/electrode.spice

* supplies and references, each with a source resistance, as in the loop
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5
vforce vforce_src 0 {vforce}
rforce vforce_src vforce 5
cforce vforce 0 200p
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 5
ccmi vcmi 0 200p

* electrode phase from the phase generator: e1 rises at 1 us and falls at 1.5 us
velec elec_src 0 pwl(0 0 1u 0 1.001u {vddd} 1.5u {vddd} 1.501u 0)
relec elec_src elec 2k

* the bench's copy of the electrode branch of the clock drivers
xs1in elec elec_b vddd 0 tb_inv
xs1 elec_b s1 vddd 0 tb_invout
xs1mid elec_b s1mid vddd 0 tb_invmid
xs1b s1mid s1b vddd 0 tb_invout
celec elec_b 0 3f
cs1 s1mid 0 2f

xdrive s1 s1b e1 e3 vforce 0 electrode

* sensor at its stop towards e1 (p = 0.9), the heaviest load either driver meets, and
* the same gap on e3 so that both edges are judged against it
cpad1 e1 0 1p
cgap1 e1 mass {0.95*calpha}
cpad3 e3 0 1p
cgap3 e3 mass {0.95*calpha}
cpadm mass 0 0.5p

* mass held at vcmi through the reset switch of the first integrator
von on_src 0 {vddd}
ron on_src on 2k
voff off_src 0 0
roff off_src off 2k
xhold vcmi mass on off vddd 0 tgate

* the control block sees parameters only through .csparam
.csparam force_level={vforce}

.control
tran 0.1n 2u

* edges of the phase generator's output
meas tran elec_up when v(elec)={vddd/2} rise=1
meas tran elec_down when v(elec)={vddd/2} fall=1

* levels at the end of each half-slot
meas tran e1_high find v(e1) at=1.49u
meas tran e3_low find v(e3) at=1.49u
meas tran e1_low find v(e1) at=1.99u
meas tran e3_high find v(e3) at=1.99u
let high_error_mv = max(abs(e1_high - force_level), abs(e3_high - force_level))*1e3
let low_error_mv = max(abs(e1_low), abs(e3_low))*1e3

* last instant outside 1e-4 of vforce about each final level
let tol = 1e-4*force_level
let late_e1 = time*(abs(v(e1) - e1_high) gt tol)
let late_e3 = time*(abs(v(e3) - e3_low) gt tol)
meas tran e1_up_end max late_e1 from=1u to=1.49u
meas tran e3_down_end max late_e3 from=1u to=1.49u
let late_e1 = time*(abs(v(e1) - e1_low) gt tol)
let late_e3 = time*(abs(v(e3) - e3_high) gt tol)
meas tran e1_down_end max late_e1 from=1.5u to=1.99u
meas tran e3_up_end max late_e3 from=1.5u to=1.99u
let settle_ns = max(max(e1_up_end, e3_down_end) - elec_up, max(e1_down_end, e3_up_end) - elec_down)*1e9

* mid-swing skew between the two electrodes at each edge
meas tran e1_mid_up when v(e1)={vforce/2} rise=1
meas tran e3_mid_down when v(e3)={vforce/2} fall=1
meas tran e1_mid_down when v(e1)={vforce/2} fall=1
meas tran e3_mid_up when v(e3)={vforce/2} rise=1
let skew_ns = max(abs(e1_mid_up - e3_mid_down), abs(e1_mid_down - e3_mid_up))*1e9

print settle_ns high_error_mv low_error_mv skew_ns
.endc

.end
