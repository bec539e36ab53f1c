.subckt tgate a b en enb vdd vss

* pmos carries the 1.05 v nodes at ss cold, where the nmos is nearly off
Xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* nmos sized for the 0.2 v virtual ground
Xn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* half-size dummies on the capacitor side take back the injected channel charge
Xpd b en b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* half of xn
Xnd b enb b vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ends tgate
