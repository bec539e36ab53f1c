* small extracted amplifier: two common-mode sinks on cmctl, its diode, an input pair drawn with the
* tail as drain on one side and as source on the other, a switch with a gate on cmctl, and another cell
.subckt amp sump sumn outp outn vdd vss
X0 foldp cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3.5
X1 vss cmctl
+ foldn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3.5
X2 cmctl cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=3.5
X3 tail sump foldn vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5
X4 foldp sumn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=1.5
X5 outp cmctl outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
C0 cmctl foldp 4.4f
C1 sump vss 1f
.ends amp
.subckt other a cmctl vss
X0 a cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends other
