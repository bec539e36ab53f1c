* mirrored about sump:sumn and outp:outn, but not about sump:outn or with sump as its own image
.subckt block sump sumn outp outn vss
C0 sump vss 5f
C1 sumn vss 5f
C2 outp vss 2f
C3 outn vss 2f
C4 sump outp 1f
C5 sumn outn 1f
.ends block
