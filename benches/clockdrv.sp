clock driver ordering: break-before-make and bottom-plate order
.param vdd=1.8 vddd=1.8
* klu: the same edge times as the sparse solver at tt, to 0.1 ps, in about half its time
.options klu
.include sensor_params.spice
.include ../cells/tgate.spice
.include ../cells/clockdrv.spice

vsup vddd 0 {vddd}

* references that the loads pass, each with a source resistance
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 5
ccmi vcmi 0 200p
vcmo vcmo_src 0 {vcmo}
rcmo vcmo_src vcmo 5
ccmo vcmo 0 200p
vforce vforce_src 0 {vforce}
rforce vforce_src vforce 5
cforce vforce 0 200p

* two complementary phases from the phase generator, 1 ns edges through a standard cell's
* output resistance, one resistor for each input; a rises at 100 ns and falls at 300 ns, b does
* the opposite
va a_src 0 pulse(0 {vddd} 100n 1n 1n 199n 400n)
vb b_src 0 pulse({vddd} 0 100n 1n 1n 199n 400n)
vlow low_src 0 0
rref1_int a_src ref1_int 2k
rdac1 a_src dac1 2k
rao_s a_src ao_s 2k
rref1_cm b_src ref1_cm 2k
rlow low_src low 2k

* early pair r1i (a) and r1c (b), late pair d1h (a) and d1l (b, through the cell's inverter),
* and the channel-side (aosc) and gate-side (aosg) drivers of phase a; the other inputs are low
xdrive low low low ref1_int ref1_cm dac1 ao_s low low low low low low low low
+ mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b
+ r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b cclk s1 s1b cm1 cm1_b cm2 cm2_b vddd 0 clockdrv

* each line carries the switches that it drives in the first integrator and its hold, each on
* the level that it passes, and 20 fF of wire
xr1i1 vcmi tr1i1 r1i r1i_b vddd 0 tgate
xr1i2 vcmi tr1i2 r1i r1i_b vddd 0 tgate
xr1i3 vcmo tr1i3 r1i r1i_b vddd 0 tgate
xr1c1 vcmi tr1c1 r1c r1c_b vddd 0 tgate
xr1c2 vcmi tr1c2 r1c r1c_b vddd 0 tgate
xd1h1 vcmo td1h1 d1h d1h_b vddd 0 tgate
xd1h2 vforce td1h2 d1h d1h_b vddd 0 tgate
xd1l1 vforce td1l1 d1l d1l_b vddd 0 tgate
xd1l2 vcmo td1l2 d1l d1l_b vddd 0 tgate
xaosc1 vcmi taosc1 aosc aosc_b vddd 0 tgate
xaosc2 vcmi taosc2 aosc aosc_b vddd 0 tgate
xaosg1 vcmo taosg1 aosg aosg_b vddd 0 tgate
xaosg2 vcmo taosg2 aosg aosg_b vddd 0 tgate
cr1i r1i 0 20f
cr1ib r1i_b 0 20f
cr1c r1c 0 20f
cr1cb r1c_b 0 20f
cd1h d1h 0 20f
cd1hb d1h_b 0 20f
cd1l d1l 0 20f
cd1lb d1l_b 0 20f
caosc aosc 0 20f
caoscb aosc_b 0 20f
caosg aosg 0 20f
caosgb aosg_b 0 20f

* a 50 ps step ceiling read every gap within 2 ps of the 10 ps ceiling at tt, ss_cold and ff_hot
* in a quarter of the time; the last edge measured comes near 312 ns at ss_cold
.tran 10p 340n 0 50p

* a switch is taken as off once the later of its two gates has crossed mid-supply, and as
* on once the earlier of them has; every gap below is (on) - (off) in ns
* edge 1, a rises at 100 ns: a's switches close, b's open
.meas tran r1i_on1 when v(r1i)={vddd/2} rise=1
.meas tran r1ib_on1 when v(r1i_b)={vddd/2} fall=1
.meas tran r1c_off1 when v(r1c)={vddd/2} fall=1
.meas tran r1cb_off1 when v(r1c_b)={vddd/2} rise=1
.meas tran d1h_on1 when v(d1h)={vddd/2} rise=1
.meas tran d1hb_on1 when v(d1h_b)={vddd/2} fall=1
.meas tran d1l_off1 when v(d1l)={vddd/2} fall=1
.meas tran d1lb_off1 when v(d1l_b)={vddd/2} rise=1
* edge 2, a falls at 300 ns: b's switches close, a's open
.meas tran r1c_on2 when v(r1c)={vddd/2} rise=1
.meas tran r1cb_on2 when v(r1c_b)={vddd/2} fall=1
.meas tran r1i_off2 when v(r1i)={vddd/2} fall=1
.meas tran r1ib_off2 when v(r1i_b)={vddd/2} rise=1
.meas tran d1l_on2 when v(d1l)={vddd/2} rise=1
.meas tran d1lb_on2 when v(d1l_b)={vddd/2} fall=1
.meas tran d1h_off2 when v(d1h)={vddd/2} fall=1
.meas tran d1hb_off2 when v(d1h_b)={vddd/2} rise=1
.meas tran aosc_off2 when v(aosc)={vddd/2} fall=1
.meas tran aoscb_off2 when v(aosc_b)={vddd/2} rise=1
.meas tran aosg_off2 when v(aosg)={vddd/2} fall=1
.meas tran aosgb_off2 when v(aosg_b)={vddd/2} rise=1

* break-before-make within the early pair and within the late pair
.meas tran early_gap1 param='(min(r1i_on1, r1ib_on1) - max(r1c_off1, r1cb_off1))*1e9'
.meas tran early_gap2 param='(min(r1c_on2, r1cb_on2) - max(r1i_off2, r1ib_off2))*1e9'
.meas tran late_gap1 param='(min(d1h_on1, d1hb_on1) - max(d1l_off1, d1lb_off1))*1e9'
.meas tran late_gap2 param='(min(d1l_on2, d1lb_on2) - max(d1h_off2, d1hb_off2))*1e9'
.meas tran bbm_gap_ns param='min(min(early_gap1, early_gap2), min(late_gap1, late_gap2))'
* bottom-plate order: the gate-side switch of phase a opens after its channel-side switch
.meas tran plate_order_ns param='(min(aosg_off2, aosgb_off2) - max(aosc_off2, aoscb_off2))*1e9'

.end
