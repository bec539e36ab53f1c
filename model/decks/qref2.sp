orpine second dac reference charge
.options method=gear klu
.include ../../benches/sensor_params.spice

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

* dac2 steps at 2 us (bit 1, the p plate steps down) and at 4 us (bit 0); the channel
* switches stay closed, as they are in h1 and h2
vdac2 ph_dac2 0 pulse(0 {vddd} 2u 2n 2n 2u 8u)
vint ph_int 0 {vddd}
voff ph_off 0 0
rdac2 ph_dac2 dac2 2k
rint ph_int ref2_int 2k
roff ph_off off 2k

xdrive off off off off off off off off ref2_int off dac2 off off off off
+ mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b
+ r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b cclk s1 s1b cm1 cm1_b cm2 cm2_b vddd 0 clockdrv

* cref2 with its gate and channel switches as the second integrator wires them, the channel
* plates held at vcmi through ammeters
xcrp refgp refcp cref2_array
xcrn refgn refcn cref2_array
xsdhp vcmo refgp d2h d2h_b vddd 0 tgate
xsdlp vforce refgp d2l d2l_b vddd 0 tgate
xsdhn vforce refgn d2h d2h_b vddd 0 tgate
xsdln vcmo refgn d2l d2l_b vddd 0 tgate
xsrip sump refcp r2i r2i_b vddd 0 tgate
xsrin sumn refcn r2i r2i_b vddd 0 tgate
vqp vcmi sump 0
vqn vcmi sumn 0

* each ammeter's charge on 1 pF (1 V a pC), integrated by the simulator
fqp 0 qp vqp 1
cqp qp 0 1p
rqp qp 0 1t
fqn 0 qn vqn 1
cqn qn 0 1p
rqn qn 0 1t

* well junctions and wire loads of the second integrator
cjrefcp refcp vdda 25f
cjrefcn refcn vdda 25f
cwrefgp refgp 0 10f
cwrefgn refgn 0 10f
cwrefcp refcp 0 10f
cwrefcn refcn 0 10f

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
