.subckt electrode s1 s1b e1 e3 vforce vss

* e1 driver
* pull-up sized for about 4 ns edges into 1.5 pf from only 1.5 v of gate drive
Xp1 e1 s1b vforce vforce sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* pull-down width matches the fall to the rise
Xn1 e1 s1b vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* e3 driver
* same as the e1 pull-up so the two edges match
Xp3 e3 s1 vforce vforce sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
* same as the e1 pull-down
Xn3 e3 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

.ends electrode
