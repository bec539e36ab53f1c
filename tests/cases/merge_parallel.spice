* small extracted block: three units of one array, two fingers drawn drain-source swapped,
* one finger of another width, one unit on another gate and one instance already with m
.subckt block a b g h vdd vss
X0 a g a a sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=6 ps=30 w=6.5 l=6.5
X1 a g a a sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=0 ps=0 w=6.5 l=6.5
X2 a g a a sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=3 ps=20 w=6.5 l=6.5
X3 a h a a sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=3 ps=20 w=6.5 l=6.5
X4 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=2 l=0.5
X5 vdd g b vdd sky130_fd_pr__pfet_01v8 ad=3 pd=12
+ as=2 ps=8 w=2 l=0.5
X6 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=8 w=4 l=0.5
X7 vss g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15 m=2
X8 vss g b vss sky130_fd_pr__nfet_01v8 ad=4 pd=4 as=1 ps=4 w=1 l=0.15
C0 a vss 1.5f
.ends block
