.subckt orpine clk rst_n ibias vcmi vcmo vforce e1 e3 mass bit vdda vddd vss

* phase generator
xlogic clk rst_n decision mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t ref2_int ref2_cm dac2 int_rst
+ comp_clk elec cm_ph bit vddd vss phasegen_cosim

* switch drivers
xdrive mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t ref2_int ref2_cm dac2 int_rst comp_clk elec cm_ph
+ mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b
+ r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b cclk s1 s1b cm1 cm1_b cm2 cm2_b vddd vss clockdrv

* bias
xbias ibias vbp vbpc vbnc vbn vdda vss bias

* first integrator
xint1 mass out1p out1n sum2p sum2n vcmi vcmo vforce mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b
+ aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b rst rst_b cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss integrator1

* second integrator
xint2 sum2p sum2n out2p out2n vcmi vcmo vforce r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b
+ cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss integrator2

* quantiser
xcomp out2p out2n cclk decision decision_b vddd vss comparator

* electrode drivers
xelec s1 s1b e1 e3 vforce vss electrode

* estimated wire loads
cwsum2p sum2p vss 40f
cwsum2n sum2n vss 40f
cwout2p out2p vss 20f
cwout2n out2n vss 20f
cwdecision decision vss 10f
.ends orpine
