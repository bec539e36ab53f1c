.subckt cmfb_core outp outn cmctl sense crgp crgn crcp crcn cmt dsense cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss

* sense capacitors, gate on the outputs, channel on the sense node near vcmi
xcsp outp sense gatecap
xcsn outn sense gatecap

* refresh capacitors, charged to vcmo - vcmi in cm1 and laid across the sense pair in cm2
xcrp crgp crcp gatecap
xcrn crgn crcn gatecap

* cm1 switches
xs1gp vcmo crgp cm1 cm1_b vdda vss tgate
xs1gn vcmo crgn cm1 cm1_b vdda vss tgate
xs1cp vcmi crcp cm1 cm1_b vdda vss tgate
xs1cn vcmi crcn cm1 cm1_b vdda vss tgate

* cm2 switches
xs2gp outp crgp cm2 cm2_b vdda vss tgate
xs2gn outn crgn cm2 cm2_b vdda vss tgate
xs2cp sense crcp cm2 cm2_b vdda vss tgate
xs2cn sense crcn cm2 cm2_b vdda vss tgate

* error amplifier tail, 10 uA from two bias units
Xtail cmt vbp vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=3 nf=2 as=13.92 ad=13.92 ps=49.16 pd=1.16

* input pair at vcmi, wells on vdda so the diode loads stay below the drain limit
Xsense dsense sense cmt vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16
* reference half of the pair, its drain is cmctl so a high output common mode raises the sink current
Xref cmctl vcmi cmt vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16

* diode loads, 5 uA at low vgs, half of each ota common-mode sink
Xdsense dsense dsense vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 as=4.06 ad=4.06 ps=28.58 pd=28.58
* diode load that sets cmctl
Xdref cmctl cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5 as=4.06 ad=4.06 ps=28.58 pd=28.58
.ends cmfb_core
