.subckt integrator1 mass outp outn aop aon vcmi vcmo vforce mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b
+ aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b rst rst_b cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss

* amplifier and common-mode loop
xota sump sumn outp outn cmctl tail foldp foldn topp topn vbp vbpc vbnc vbn vdda vss ota_core
xcmfb outp outn cmctl sense crgp crgn crcp crcn cmt dsense cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss cmfb_core

* input common-mode hold, hold units inside the array
xhold sump sumn hold mcm mcm_b r1i r1i_b vcmi vcmo vforce vbp vbnc vdda vddd vss cmhold

* am1, 56 units a side, 0.066 V of u1 for each qref
xamp outn sump am1_array
xamn outp sumn am1_array

* cref1, 4 units a side for qref 1.2 pC between vcmo and vforce
xcrp refgp refcp cref1_array
xcrn refgn refcn cref1_array

* ao, 7 units a side
xaop aogp aocp ao_array
xaon aogn aocn ao_array

* mass routing
xsmcm vcmi mass mcm mcm_b vddd vss tgate
xsmp sump mass mp mp_b vddd vss tgate
xsmn sumn mass mn mn_b vddd vss tgate

* cref1 channel side
xsrip sump refcp r1i r1i_b vddd vss tgate
xsrin sumn refcn r1i r1i_b vddd vss tgate
xsrcp vcmi refcp r1c r1c_b vddd vss tgate
xsrcn vcmi refcn r1c r1c_b vddd vss tgate

* cref1 gate side, the plate on sump steps down for bit 1
xsdhp vcmo refgp d1h d1h_b vddd vss tgate
xsdlp vforce refgp d1l d1l_b vddd vss tgate
xsdhn vforce refgn d1h d1h_b vddd vss tgate
xsdln vcmo refgn d1l d1l_b vddd vss tgate

* ao sampling, channel side opens first
xsascp vcmi aocp aosc aosc_b vddd vss tgate
xsascn vcmi aocn aosc aosc_b vddd vss tgate
xsasgp outn aogp aosg aosg_b vddd vss tgate
xsasgn outp aogn aosg aosg_b vddd vss tgate

* ao transfer into the second integrator
xsatcp aop aocp aotc aotc_b vddd vss tgate
xsatcn aon aocn aotc aotc_b vddd vss tgate
xsatgp vcmo aogp aotg aotg_b vddd vss tgate
xsatgn vcmo aogn aotg aotg_b vddd vss tgate

* reset, every capacitor held at vcmo - vcmi
xsrop vcmo outp rst rst_b vddd vss tgate
xsron vcmo outn rst rst_b vddd vss tgate
xsrsp vcmi sump rst rst_b vddd vss tgate
xsrsn vcmi sumn rst rst_b vddd vss tgate
.ends integrator1
