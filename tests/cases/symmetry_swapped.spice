* the small block with the larger side on sumn and outn, and the smaller imbalance first
.subckt block sump sumn outp outn vdda vss
C0 outn vdda 1.5f
C1 outp vdda 0.5f
C2 vss sumn 6f
C3 sump vss 7f
C4 sumn vss 4f
C5 outp sump 1.5f
C6 outn sumn 1.5f
.ends block
