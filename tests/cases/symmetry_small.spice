* small extracted block: sump against sumn to vss is 10 fF against 7 fF, outp against outn to vdda
* 2 fF against 1 fF; the sumn coupling is split in two and written both ways round
.subckt block sump sumn outp outn vdda vss
C0 sump vss 10f
C1 sumn vss 4f
C2 vss sumn 3.0e-15
C3 outp vdda 2f
C4 outn vdda 0.001p
C5 sump sumn 0.5f
C6 outp outp 9f
C7 vdda vss 20f
C8 outp sump 1.5f
C9 sumn outn
* a comment between a statement and its continuation
+ 1.5f
R0 sump outp 1k
X0 outp sump vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends block
