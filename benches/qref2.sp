orpine second integrator reference charge
.param vdd=1.8 vddd=1.8
.options method=gear klu
.include sensor_params.spice
.include drivers.inc
.include int1_wells.inc
.include ../cells/gatecap.spice
.include ../cells/tgate.spice
.include ../cells/am2_array.spice
.include ../cells/cref2_array.spice
.include ../cells/ota_core.spice
.include ../cells/cmfb_core.spice
.include ../cells/integrator2.spice

* supplies and references, each with a source resistance
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 0.5
vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5
vforce vforce_src 0 {vforce}
rforce vforce_src vforce 5
cforce vforce 0 200p
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 5
ccmi vcmi 0 200p
vcmo vcmo_src 0 {vcmo}
rcmo vcmo_src vcmo 5
ccmo vcmo 0 200p

* ota2 and its cmfb held off, because the ammeters hold the summing nodes and the amplifier
* takes no part in the reference charge
rvbp vdda vbp 10k
rvbpc vdda vbpc 10k
rvbnc vbnc 0 10k
rvbn vbn 0 10k

* phases; r2c opens and r2i closes at 0.5 us and stay so, as in h1 and h2, dac2 steps at 2 us
* (bit 1, the p plate steps down) and at 4 us (bit 0), and rst stays high so that outp and
* outn sit at vcmo and am2 carries no charge
vref2_int ph_ref2_int 0 pulse(0 {vddd} 0.5u 2n 2n 10u 20u)
vref2_cm ph_ref2_cm 0 pulse({vddd} 0 0.5u 2n 2n 10u 20u)
vdac2 ph_dac2 0 pulse(0 {vddd} 2u 2n 2n 2u 8u)
vrst ph_rst 0 {vddd}
vcm ph_cm 0 pulse({vddd} 0 0.25u 2n 2n 0.5u 1u)
rref2_int ph_ref2_int ref2_int 2k
rref2_cm ph_ref2_cm ref2_cm 2k
rdac2 ph_dac2 dac2 2k
rrst ph_rst int_rst 2k
rcm ph_cm cm_ph 2k

* drivers, wired as the clock drivers wire these phases
xr2i ref2_int r2i r2i_b vddd 0 tb_early
xr2c ref2_cm r2c r2c_b vddd 0 tb_early
xd2h dac2 d2h d2h_b vddd 0 tb_late
xd2inv dac2 dac2_b vddd 0 tb_inv
xd2l dac2_b d2l d2l_b vddd 0 tb_late
xrst int_rst rst rst_b vddd 0 tb_early
xcm1 cm_ph cm1 cm1_b vddd 0 tb_early
xcminv cm_ph cm_ph_b vddd 0 tb_inv
xcm2 cm_ph_b cm2 cm2_b vddd 0 tb_early
cd2 dac2_b 0 2f
ccm cm_ph_b 0 2f

* wire of the lines that deliver the charge
cr2i r2i 0 20f
cr2ib r2i_b 0 20f
cd2h d2h 0 20f
cd2hb d2h_b 0 20f
cd2l d2l 0 20f
cd2lb d2l_b 0 20f

xint2 sump sumn outp outn vcmi vcmo vforce r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b
+ cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd 0 integrator2

* the well junctions that the drawn block's extraction lacks
xwells2 sump sumn xint2.refcp xint2.refcn xint2.sense xint2.crcp xint2.crcn vdda int2_wells_drawn

* summing nodes held at vcmi through ammeters
vqp vcmi sump 0
vqn vcmi sumn 0

* each ammeter's charge on 1 pF (1 V a pC), integrated by the simulator
fqp 0 qp vqp 1
cqp qp 0 1p
rqp qp 0 1t
fqn 0 qn vqn 1
cqn qn 0 1p
rqn qn 0 1t

.tran 2n 6u

* differential charge delivered to the summing nodes by each step, settled 1.5 us later
.meas tran qp_before find v(qp) at=1.9u
.meas tran qp_bit1 find v(qp) at=3.5u
.meas tran qp_bit0 find v(qp) at=5.5u
.meas tran qn_before find v(qn) at=1.9u
.meas tran qn_bit1 find v(qn) at=3.5u
.meas tran qn_bit0 find v(qn) at=5.5u
.meas tran qref2_bit1_pc param='(qp_bit1 - qp_before) - (qn_bit1 - qn_before)'
.meas tran qref2_bit0_pc param='(qn_bit0 - qn_bit1) - (qp_bit0 - qp_bit1)'
.meas tran qref2_pc param='(qref2_bit1_pc + qref2_bit0_pc)/2'
.end
