.subckt integrator2 sump sumn outp outn vcmi vcmo vforce r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b
+ cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss

* amplifier and common-mode loop
xota sump sumn outp outn cmctl tail foldp foldn topp topn vbp vbpc vbnc vbn vdda vss ota_core
xcmfb outp outn cmctl sense crgp crgn crcp crcn cmt dsense cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss cmfb_core

* sense node load, one unit a side, which divides the output common mode onto the sense node so that the
* common-mode crossover stays clear of the pole at cmctl in the hold slots, where the loop is fastest
xslp vcmo sense gatecap
xsln vcmo sense gatecap

* am2, 12 units a side
xamp outn sump am2_array
xamn outp sumn am2_array

* cref2, one unit a side, qref2 = 2 ao/am1 qref1 so that c = 2a
xcrp refgp refcp cref2_array
xcrn refgn refcn cref2_array

* cref2 channel side
xsrip sump refcp r2i r2i_b vddd vss tgate
xsrin sumn refcn r2i r2i_b vddd vss tgate
xsrcp vcmi refcp r2c r2c_b vddd vss tgate
xsrcn vcmi refcn r2c r2c_b vddd vss tgate

* cref2 gate side, the plate on sump steps down for bit 1
xsdhp vcmo refgp d2h d2h_b vddd vss tgate
xsdlp vforce refgp d2l d2l_b vddd vss tgate
xsdhn vforce refgn d2h d2h_b vddd vss tgate
xsdln vcmo refgn d2l d2l_b vddd vss tgate

* reset
xsrop vcmo outp rst rst_b vddd vss tgate
xsron vcmo outn rst rst_b vddd vss tgate
xsrsp vcmi sump rst rst_b vddd vss tgate
xsrsn vcmi sumn rst rst_b vddd vss tgate
.ends integrator2
