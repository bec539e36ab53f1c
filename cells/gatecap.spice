.subckt gatecap g ch dnw
* unit of every array, 43.6 um2 so that 4 units give qref 1.2 pC between vcmo and vforce
xcap ch g ch ch sky130_fd_pr__nfet_01v8_lvt w=6.6 l=6.6 as=1.914 ad=1.914 ps=7.18 pd=7.18
* p-well of the unit inside the deep n-well
xwell ch dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=64 perim=32
.ends gatecap
