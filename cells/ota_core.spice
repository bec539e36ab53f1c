.subckt ota_core inp inn outp outn cmctl tail foldp foldn topp topn vbp vbpc vbnc vbn vdda vss

* tail, 40 uA from eight bias units
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 as=55.68 ad=55.68 ps=52.64 pd=4.64

* input pair, standard vt at 900 um2 each because the lvt pair alone gave 0.9 mV of offset
* its higher vgs still leaves 0.24 V on the tail at ss cold, and the fold node is far below the drain limit
Xinp foldn inp tail vdda sky130_fd_pr__pfet_01v8 w=600 l=1.5 nf=30 as=174 ad=174 ps=57.4 pd=17.4
* matched half of the input pair
Xinn foldp inn tail vdda sky130_fd_pr__pfet_01v8 w=600 l=1.5 nf=30 as=174 ad=174 ps=57.4 pd=17.4

* fold sinks, 30 uA at 0.18 V vdsat, 864 um2 each for offset and flicker noise
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=12 nf=4 as=20.88 ad=20.88 ps=38.32 pd=2.32
* matched fold sink
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=72 l=12 nf=4 as=20.88 ad=20.88 ps=38.32 pd=2.32

* common-mode share of the sinks, 10 uA, twice the cmfb diode at its length
* 98 um2 is a compromise, because more gate area on cmctl costs ota2 common-mode phase margin and a smaller current slows ota1 settling
Xcmp foldp cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3.5 as=8.12 ad=8.12 ps=56.58 pd=56.58
* common-mode share, other side
Xcmn foldn cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=3.5 as=8.12 ad=8.12 ps=56.58 pd=56.58

* nmos cascodes, 0.1 V vdsat at 20 uA
Xncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16
* nmos cascode, other side
Xncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16

* pmos cascodes, low vdsat for the 1.15 V ceiling at 1.62 V
Xpcp outp vbpc topp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16
* pmos cascode, other side
Xpcn outn vbpc topn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16

* top sources, 20 uA, same w/l as four bias units but 1248 um2 each for offset
Xtopp topp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=208 l=6 nf=8 as=60.32 ad=60.32 ps=56.64 pd=4.64
* top source, other side
Xtopn topn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=208 l=6 nf=8 as=60.32 ad=60.32 ps=56.64 pd=4.64
.ends ota_core
