.subckt cmfb outp outn cmctl cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss
xcore outp outn cmctl sense crgp crgn crcp crcn cmt dsense cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda vss cmfb_core

* estimated wire load, for the loops that are not drawn
csense sense vss 3f
ccrgp crgp vss 3f
ccrgn crgn vss 3f
ccrcp crcp vss 3f
ccrcn crcn vss 3f
ccmt cmt vss 3f
cdsense dsense vss 3f

* estimated p-well to deep n-well junctions of the four units, 25 fF each at 1.6 V reverse bias
cwsense sense vdda 50f
cwcrcp crcp vdda 25f
cwcrcn crcn vdda 25f
.ends cmfb
