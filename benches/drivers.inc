* The bench's own copies of the clock drivers' stages, with the same devices and sizes, for benches
* that need a driver on a phase without the whole clockdrv cell. They must follow cells/clockdrv.spice.

.subckt tb_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_inv

.subckt tb_invmid a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends tb_invmid

.subckt tb_invout a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends tb_invout

.subckt tb_nand a b y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
Cmid mid vss 1f
.ends tb_nand

.subckt tb_delay a y vdd vss
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
Xp2 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26
Xn2 y n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
C1 n1 vss 2f
.ends tb_delay

.subckt tb_pair enl en enb vdd vss
xen enl en vdd vss tb_invout
xmid enl mid vdd vss tb_invmid
xenb mid enb vdd vss tb_invout
Cmid mid vss 2f
.ends tb_pair

* early driver, closes after one delay and opens at once
.subckt tb_early in en enb vdd vss
xin in inb vdd vss tb_inv
xbuf inb a vdd vss tb_inv
xdelay a ad vdd vss tb_delay
xgate a ad enl vdd vss tb_nand
xout enl en enb vdd vss tb_pair
Cinb inb vss 2f
Ca a vss 2f
Cad ad vss 2f
Cenl enl vss 2f
.ends tb_early

* late driver, opens after one delay and closes after two
.subckt tb_late in en enb vdd vss
xin in inb vdd vss tb_inv
xbuf inb a vdd vss tb_inv
xdelay1 a a1 vdd vss tb_delay
xdelay2 a1 a2 vdd vss tb_delay
xgate a1 a2 enl vdd vss tb_nand
xout enl en enb vdd vss tb_pair
Cinb inb vss 2f
Ca a vss 2f
Ca1 a1 vss 2f
Ca2 a2 vss 2f
Cenl enl vss 2f
.ends tb_late
