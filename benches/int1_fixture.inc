* first integrator with its drivers, bias and the second integrator as its load
* frame k spans k*4 us to (k+1)*4 us, half-slot h spans h*0.5 us inside it
* the phase sources stand for the phase generator's outputs, 2 kohm and 2 ns edges
* the deck sets reset_release, the end of the first integrator's reset at h7 of a frame

.include drivers.inc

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
ibias vdda ibias_src 10u
rbiasout vdda ibias_src 100meg
rbias ibias_src ibias 1k

* phases; the deck gives the mass routing and the dac polarity (ph_mass_p, ph_mass_n, ph_dac1)
vmass_cm ph_mass_cm 0 pulse({vddd} 0 1.5u 2n 2n 2u 4u)
vref1_int ph_ref1_int 0 pulse(0 {vddd} 1.5u 2n 2n 2u 4u)
vref1_cm ph_ref1_cm 0 pulse({vddd} 0 1.5u 2n 2n 2u 4u)
vao_s ph_ao_s 0 pulse({vddd} 0 0.5u 2n 2n 3u 4u)
vao_t ph_ao_t 0 pulse(0 {vddd} 0.5u 2n 2n 1u 4u)
vref2_int ph_ref2_int 0 0
vref2_cm ph_ref2_cm 0 {vddd}
vdac2 ph_dac2 0 0
vrst1 ph_rst1 0 pwl(0 {vddd} {reset_release} {vddd} {reset_release+2e-9} 0)
vrst2 ph_rst2 0 pulse({vddd} 0 0.5u 2n 2n 1u 4u)
vcomp ph_comp 0 0
velec ph_elec 0 0
vcm ph_cm 0 pulse({vddd} 0 0.5u 2n 2n 0.5u 1u)

rmass_cm ph_mass_cm mass_cm 2k
rmass_p ph_mass_p mass_p 2k
rmass_n ph_mass_n mass_n 2k
rref1_int ph_ref1_int ref1_int 2k
rref1_cm ph_ref1_cm ref1_cm 2k
rdac1 ph_dac1 dac1 2k
rao_s ph_ao_s ao_s 2k
rao_t ph_ao_t ao_t 2k
rref2_int ph_ref2_int ref2_int 2k
rref2_cm ph_ref2_cm ref2_cm 2k
rdac2 ph_dac2 dac2 2k
rrst1 ph_rst1 rst1 2k
rrst2 ph_rst2 rst2 2k
rcomp ph_comp comp_clk 2k
relec ph_elec elec 2k
rcm ph_cm cm_ph 2k

* drivers; the bench's copy of an early driver resets the second integrator after every
* transfer
xdrive1 mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t ref2_int ref2_cm dac2 rst1 comp_clk elec cm_ph
+ mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b
+ r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b cclk s1 s1b cm1 cm1_b cm2 cm2_b vddd 0 clockdrv
xdrive2 rst2 rst2s rst2s_b vddd 0 tb_early

xbias ibias vbp vbpc vbnc vbn vdda 0 bias

* ammeters on the transfer into the second integrator
vqoutp aop sum2p 0
vqoutn aon sum2n 0

xint1 mass out1p out1n aop aon vcmi vcmo vforce mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b
+ aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b rst rst_b cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd 0 integrator1
xwells1 xint1.sump xint1.sumn xint1.refcp xint1.refcn xint1.aocp xint1.aocn xint1.sense xint1.crcp xint1.crcn vdda int1_wells_drawn
xint2 sum2p sum2n out2p out2n vcmi vcmo vforce r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst2s rst2s_b
+ cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd 0 integrator2
xwells2 sum2p sum2n xint2.refcp xint2.refcn xint2.sense xint2.crcp xint2.crcn vdda int2_wells_drawn
xcomp out2p out2n cclk decision decision_b vddd 0 comparator

* sensor at rest with its pad loads, e1 driven by the deck through the ammeter vqin
rdrive1 e1_src e1 100
cpad1 e1 0 1p
vqin e1 gap1 0
cgap12 gap1 mass {calpha/2}
velec3 e3 0 0
cgap23 e3 mass {calpha/2}
cpadm mass 0 0.5p

* each ammeter's charge on 1 pF (1 V a pC); a capacitor integrates with the simulator's own
* method, where summing the sampled current read the charge gain 2.6% low at a 10 ns step
fqin 0 qin vqin 1
cqin qin 0 1p
rqin qin 0 1t
fqoutp 0 qoutp vqoutp 1
cqoutp qoutp 0 1p
rqoutp qoutp 0 1t
fqoutn 0 qoutn vqoutn 1
cqoutn qoutn 0 1p
rqoutn qoutn 0 1t
