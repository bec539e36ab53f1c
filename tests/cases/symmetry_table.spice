* every net of the product's table, mirrored; one net is written in capitals and one inner net
* of an instance is its own image
.subckt block sump sumn outp outn aogp aogn aocp aocn refgp refgn refcp refcn foldp foldn topp topn crgp crgn crcp crcn aop aon mp mn mp_b mn_b d1h d1l d1h_b d1l_b vss
C0 sump vss 1.25f
C1 sumn vss 1.25f
C2 outp vss 2.25f
C3 outn vss 2.25f
C4 aogp vss 3.25f
C5 aogn vss 3.25f
C6 aocp vss 4.25f
C7 aocn vss 4.25f
C8 refgp vss 5.25f
C9 refgn vss 5.25f
C10 refcp vss 6.25f
C11 refcn vss 6.25f
C12 foldp vss 7.25f
C13 foldn vss 7.25f
C14 topp vss 8.25f
C15 topn vss 8.25f
C16 crgp vss 9.25f
C17 crgn vss 9.25f
C18 crcp vss 10.25f
C19 crcn vss 10.25f
C20 aop vss 11.25f
C21 aon vss 11.25f
C22 mp vss 12.25f
C23 mn vss 12.25f
C24 mp_b vss 13.25f
C25 MN_B vss 13.25f
C26 d1h vss 14.25f
C27 d1l vss 14.25f
C28 d1h_b vss 15.25f
C29 d1l_b vss 15.25f
C30 sump outn 3f
C31 sumn outp 3f
C32 aogp xhold_xamp_fold 2f
C33 aogn xhold_xamp_fold 2f
.ends block
