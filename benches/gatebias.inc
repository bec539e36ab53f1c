.subckt gatebias least outn1 sump1 outp1 sumn1 refgp1 refcp1 refgn1 refcn1 aogp1 aocp1 aogn1 aocn1
+ sense1 crgp1 crcp1 crgn1 crcn1 outn2 sump2 outp2 sumn2 refgp2 refcp2 refgn2 refcn2 sense2 crgp2 crcp2 crgn2 crcn2 hold1
* least gate-to-channel voltage of every array
bleast least 0 v=min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(v(outn1)-v(sump1),v(outp1)-v(sumn1)),v(refgp1)-v(refcp1)),v(refgn1)-v(refcn1)),v(aogp1)-v(aocp1)),v(aogn1)-v(aocn1)),v(outp1)-v(sense1)),v(outn1)-v(sense1)),v(crgp1)-v(crcp1)),v(crgn1)-v(crcn1)),v(outn2)-v(sump2)),v(outp2)-v(sumn2)),v(refgp2)-v(refcp2)),v(refgn2)-v(refcn2)),v(outp2)-v(sense2)),v(outn2)-v(sense2)),v(crgp2)-v(crcp2)),v(crgn2)-v(crcn2)),v(hold1)-v(sump1)),v(hold1)-v(sumn1))
.ends gatebias
