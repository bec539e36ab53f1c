.subckt gatecap g ch dnw
* unit of every array, 43.6 um2 so that 4 units give qref 1.2 pC between vcmo and vforce
xcap ch g ch ch sky130_fd_pr__nfet_01v8_lvt w=6.6 l=6.6 as=1.914 ad=1.914 ps=7.18 pd=7.18
* estimated p-well to deep n-well junction, 8 x 8 um of well at 1.6 V reverse bias
* the kit's pw2dn diode is left out because its series resistance scales to 1e-11 ohm and stalls the solver
cwell ch dnw 25f
.ends gatecap
