.subckt comparator_inv a y vdd vss
* minimum size, loads both latch nodes alike whatever the held decision
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* half the pmos width
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends comparator_inv

.subckt comparator_nor a b y vdd vss
* series pull-up, doubled width
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
* same as xpa
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
* minimum pull-down
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* same as xna
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends comparator_nor

.subckt comparator inp inn clk outp outn vdd vss

* tail
* wide enough to pull the input pair sources down quickly
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* input pair
* small gates keep the kickback into the integrator's 4 pf low. Each device is two fingers of w=1, one in
* either half of the common-centroid layout, so the schematic uses the same model bin as the extraction
Xin1a dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xin1b dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* matched to xin1
Xin2a dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xin2b dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58

* regenerative latch
* latch nmos
Xln1 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* matched to xln1
Xln2 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* latch pmos
Xlp1 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* matched to xlp1
Xlp2 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge while clk is low
* the inner nodes are reset too, so no charge from the last decision is left
Xrp1 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* same as xrp1
Xrp2 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* same as xrp1
Xrp3 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
* same as xrp1
Xrp4 dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* the latch nodes are buffered because set-reset gates on them load them according to the
* held decision, which gave more than 0.5 mV of hysteresis
xbp op setp vdd vss comparator_inv
xbn on setn vdd vss comparator_inv

* set-reset latch holds the decision through the precharge
xsp setn outn outp vdd vss comparator_nor
xsn setp outp outn vdd vss comparator_nor

.ends comparator
