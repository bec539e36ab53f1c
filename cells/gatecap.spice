.subckt gatecap g ch
* unit of every array, 42.25 um2 so that 4 units give qref 1.2 pC between vcmo and vforce
xcap ch g ch ch sky130_fd_pr__nfet_01v8_lvt w=6.5 l=6.5 as=1.885 ad=1.885 ps=7.08 pd=7.08
.ends gatecap
