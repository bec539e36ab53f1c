.subckt integrator1 mass outp outn aop aon vcmi vcmo vforce mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b
+ aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b rst rst_b cm1 cm1_b cm2 cm2_b vbp vbpc vbnc vbn vdda vddd vss

* amplifier and common-mode loop
xota sump sumn outp outn cmctl vbp vbpc vbnc vbn vdda vss ota
xcmfb outp outn cmctl cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss cmfb

* am1, 56 units a side, 0.066 V of u1 for each qref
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
xamp12 outn sump vdda gatecap
xamp13 outn sump vdda gatecap
xamp14 outn sump vdda gatecap
xamp15 outn sump vdda gatecap
xamp16 outn sump vdda gatecap
xamp17 outn sump vdda gatecap
xamp18 outn sump vdda gatecap
xamp19 outn sump vdda gatecap
xamp20 outn sump vdda gatecap
xamp21 outn sump vdda gatecap
xamp22 outn sump vdda gatecap
xamp23 outn sump vdda gatecap
xamp24 outn sump vdda gatecap
xamp25 outn sump vdda gatecap
xamp26 outn sump vdda gatecap
xamp27 outn sump vdda gatecap
xamp28 outn sump vdda gatecap
xamp29 outn sump vdda gatecap
xamp30 outn sump vdda gatecap
xamp31 outn sump vdda gatecap
xamp32 outn sump vdda gatecap
xamp33 outn sump vdda gatecap
xamp34 outn sump vdda gatecap
xamp35 outn sump vdda gatecap
xamp36 outn sump vdda gatecap
xamp37 outn sump vdda gatecap
xamp38 outn sump vdda gatecap
xamp39 outn sump vdda gatecap
xamp40 outn sump vdda gatecap
xamp41 outn sump vdda gatecap
xamp42 outn sump vdda gatecap
xamp43 outn sump vdda gatecap
xamp44 outn sump vdda gatecap
xamp45 outn sump vdda gatecap
xamp46 outn sump vdda gatecap
xamp47 outn sump vdda gatecap
xamp48 outn sump vdda gatecap
xamp49 outn sump vdda gatecap
xamp50 outn sump vdda gatecap
xamp51 outn sump vdda gatecap
xamp52 outn sump vdda gatecap
xamp53 outn sump vdda gatecap
xamp54 outn sump vdda gatecap
xamp55 outn sump vdda gatecap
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
xamn12 outp sumn vdda gatecap
xamn13 outp sumn vdda gatecap
xamn14 outp sumn vdda gatecap
xamn15 outp sumn vdda gatecap
xamn16 outp sumn vdda gatecap
xamn17 outp sumn vdda gatecap
xamn18 outp sumn vdda gatecap
xamn19 outp sumn vdda gatecap
xamn20 outp sumn vdda gatecap
xamn21 outp sumn vdda gatecap
xamn22 outp sumn vdda gatecap
xamn23 outp sumn vdda gatecap
xamn24 outp sumn vdda gatecap
xamn25 outp sumn vdda gatecap
xamn26 outp sumn vdda gatecap
xamn27 outp sumn vdda gatecap
xamn28 outp sumn vdda gatecap
xamn29 outp sumn vdda gatecap
xamn30 outp sumn vdda gatecap
xamn31 outp sumn vdda gatecap
xamn32 outp sumn vdda gatecap
xamn33 outp sumn vdda gatecap
xamn34 outp sumn vdda gatecap
xamn35 outp sumn vdda gatecap
xamn36 outp sumn vdda gatecap
xamn37 outp sumn vdda gatecap
xamn38 outp sumn vdda gatecap
xamn39 outp sumn vdda gatecap
xamn40 outp sumn vdda gatecap
xamn41 outp sumn vdda gatecap
xamn42 outp sumn vdda gatecap
xamn43 outp sumn vdda gatecap
xamn44 outp sumn vdda gatecap
xamn45 outp sumn vdda gatecap
xamn46 outp sumn vdda gatecap
xamn47 outp sumn vdda gatecap
xamn48 outp sumn vdda gatecap
xamn49 outp sumn vdda gatecap
xamn50 outp sumn vdda gatecap
xamn51 outp sumn vdda gatecap
xamn52 outp sumn vdda gatecap
xamn53 outp sumn vdda gatecap
xamn54 outp sumn vdda gatecap
xamn55 outp sumn vdda gatecap

* cref1, 4 units a side for qref 1.2 pC between vcmo and vforce
xcrp0 refgp refcp vdda gatecap
xcrp1 refgp refcp vdda gatecap
xcrp2 refgp refcp vdda gatecap
xcrp3 refgp refcp vdda gatecap
xcrn0 refgn refcn vdda gatecap
xcrn1 refgn refcn vdda gatecap
xcrn2 refgn refcn vdda gatecap
xcrn3 refgn refcn vdda gatecap

* ao, 7 units a side, ao/am1 = 1/8
xaop0 aogp aocp vdda gatecap
xaop1 aogp aocp vdda gatecap
xaop2 aogp aocp vdda gatecap
xaop3 aogp aocp vdda gatecap
xaop4 aogp aocp vdda gatecap
xaop5 aogp aocp vdda gatecap
xaop6 aogp aocp vdda gatecap
xaon0 aogn aocn vdda gatecap
xaon1 aogn aocn vdda gatecap
xaon2 aogn aocn vdda gatecap
xaon3 aogn aocn vdda gatecap
xaon4 aogn aocn vdda gatecap
xaon5 aogn aocn vdda gatecap
xaon6 aogn aocn vdda gatecap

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

* estimated wire loads
cwsump sump vss 40f
cwsumn sumn vss 40f
cwoutp outp vss 40f
cwoutn outn vss 40f
cwrefgp refgp vss 10f
cwrefgn refgn vss 10f
cwrefcp refcp vss 10f
cwrefcn refcn vss 10f
cwaogp aogp vss 10f
cwaogn aogn vss 10f
cwaocp aocp vss 10f
cwaocn aocn vss 10f
cwcmctl cmctl vss 5f
.ends integrator1
