.subckt integrator2 sump sumn outp outn vcmi vcmo vforce r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b
+ cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss

* amplifier and common-mode loop
xota sump sumn outp outn cmctl vbp vbpc vbnc vbn vdda vss ota
xcmfb outp outn cmctl cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss cmfb

* am2, 12 units a side
xamp0 outn sump vdda gatecap
xamp1 outn sump vdda gatecap
xamp2 outn sump vdda gatecap
xamp3 outn sump vdda gatecap
xamp4 outn sump vdda gatecap
xamp5 outn sump vdda gatecap
xamp6 outn sump vdda gatecap
xamp7 outn sump vdda gatecap
xamp8 outn sump vdda gatecap
xamp9 outn sump vdda gatecap
xamp10 outn sump vdda gatecap
xamp11 outn sump vdda gatecap
xamn0 outp sumn vdda gatecap
xamn1 outp sumn vdda gatecap
xamn2 outp sumn vdda gatecap
xamn3 outp sumn vdda gatecap
xamn4 outp sumn vdda gatecap
xamn5 outp sumn vdda gatecap
xamn6 outp sumn vdda gatecap
xamn7 outp sumn vdda gatecap
xamn8 outp sumn vdda gatecap
xamn9 outp sumn vdda gatecap
xamn10 outp sumn vdda gatecap
xamn11 outp sumn vdda gatecap

* cref2, one unit a side, qref2 = 2 ao/am1 qref1 so that c = 2a
xcrp0 refgp refcp vdda gatecap
xcrn0 refgn refcn vdda gatecap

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

* estimated wire loads
cwsump sump vss 30f
cwsumn sumn vss 30f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwrefgp refgp vss 10f
cwrefgn refgn vss 10f
cwrefcp refcp vss 10f
cwrefcn refcn vss 10f
cwcmctl cmctl vss 5f
.ends integrator2
