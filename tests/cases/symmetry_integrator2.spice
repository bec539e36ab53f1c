* every net of integrator2's table, mirrored but for sense to refcp against sense to refcn, 2 fF against 1.5 fF
.subckt integrator2 sump sumn outp outn vss
C0 sump vss 1.25f
C1 sumn vss 1.25f
C2 outp sumn 0.8f
C3 outn sump 0.8f
C4 refgp vss 2f
C5 refgn vss 2f
C6 refcp sense 2f
C7 refcn sense 1.5f
C8 foldp topp 0.3f
C9 foldn topn 0.3f
C10 crgp outp 0.1f
C11 crgn outn 0.1f
C12 crcp vdda 0.4f
C13 crcn vdda 0.4f
C14 d2h refgp 0.2f
C15 d2l refgn 0.2f
C16 d2h_b vss 0.6f
C17 d2l_b vss 0.6f
.ends integrator2
