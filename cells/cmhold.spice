.subckt hold_array g ch
* 6 units, one side
x0 g ch gatecap
x1 g ch gatecap
x2 g ch gatecap
x3 g ch gatecap
x4 g ch gatecap
x5 g ch gatecap
.ends hold_array

.subckt cmhold_amp sump sumn hold mcm mcm_b r1i r1i_b vcmi vcmo vforce vbp vbnc vdda vddd vss

* tail, 20 uA from four bias units
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 as=27.84 ad=27.84 ps=50.32 pd=2.32

* sense pair, one gate on each summing node, w/l of 320 so that 5 uA a device sits in weak inversion
Xsensep fold sump tail vdda sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 as=46.4 ad=46.4 ps=29.28 pd=9.28
* matched half on the other summing node
Xsensen fold sumn tail vdda sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 as=46.4 ad=46.4 ps=29.28 pd=9.28

* reference pair on vcmi, the sense pair's size; its offset is zeroed with the rest
Xrefp mirror vcmi tail vdda sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 as=46.4 ad=46.4 ps=29.28 pd=9.28
* matched half of the reference pair
Xrefn mirror vcmi tail vdda sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 as=46.4 ad=46.4 ps=29.28 pd=9.28

* mirror diode, 10 uA at low vgs, so the reference pair keeps its drain room at ss cold
Xdiode mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 as=4.64 ad=4.64 ps=17.16 pd=1.16
* twice the diode, which leaves 10 uA for the output branch and lets it sink up to 40 uA
Xmirror fold mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 as=9.28 ad=9.28 ps=18.32 pd=2.32

* output cascode at the ota's current density, so vbnc puts the fold node near 0.3 V
Xcasc drive vbnc fold vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* output source, 10 uA, long for output resistance and wide for 0.15 V of vdsat, so hold reaches 1.45 V at 1.62 V
Xtop drive zero vdda vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=6 nf=4 as=23.2 ad=23.2 ps=42.32 pd=2.32

* zeroing store, about 0.8 pF, so the switch's charge moves the output current by under 0.1 uA
Xstore vss zero vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 as=2.9 ad=2.9 ps=20.58 pd=20.58

* rest level a third of the way from vcmo to vforce, about 1.19 V from 1.5 uA
Xrest0 vcmo rest vss sky130_fd_pr__res_high_po w=0.35 l=100
* equal segment, 100 kohm
Xrest1 rest mid vss sky130_fd_pr__res_high_po w=0.35 l=100
* equal segment, 100 kohm
Xrest2 mid vforce vss sky130_fd_pr__res_high_po w=0.35 l=100

* zeroing and reset from h7 to h2, drive from h3 to h6
xszero drive zero mcm mcm_b vddd vss tgate
xsrest rest hold mcm mcm_b vddd vss tgate
xsdrive drive hold r1i r1i_b vddd vss tgate
.ends cmhold_amp

.subckt cmhold sump sumn hold mcm mcm_b r1i r1i_b vcmi vcmo vforce vbp vbnc vdda vddd vss
xamp sump sumn hold mcm mcm_b r1i r1i_b vcmi vcmo vforce vbp vbnc vdda vddd vss cmhold_amp
xchp hold sump hold_array
xchn hold sumn hold_array
.ends cmhold
