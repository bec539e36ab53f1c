.subckt ota inp inn outp outn cmctl vbp vbpc vbnc vbn vdda vss

* tail, 40 uA from eight bias units
Xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=192 l=3 nf=8 as=55.68 ad=55.68 ps=52.64 pd=4.64

* input pair, 300 um2 each for offset, weak inversion for gm; wells on vdda so the fold node stays below the drain limit at ff hot
Xinp foldn inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1.5 nf=10 as=58 ad=58 ps=45.8 pd=5.8
* matched half of the input pair
Xinn foldp inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=200 l=1.5 nf=10 as=58 ad=58 ps=45.8 pd=5.8

* fold sinks, 30 uA at 0.18 V vdsat, 228 um2 each for offset and flicker noise
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=38 l=6 nf=3 as=11.02 ad=11.02 ps=14.41 pd=14.41
* matched fold sink
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=38 l=6 nf=3 as=11.02 ad=11.02 ps=14.41 pd=14.41

* common-mode share of the sinks, 10 uA, twice the cmfb diode
Xcmp foldp cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
* common-mode share, other side
Xcmn foldn cmctl vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* nmos cascodes, 0.1 V vdsat at 20 uA
Xncp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16
* nmos cascode, other side
Xncn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16

* pmos cascodes, low vdsat for the 1.15 V ceiling at 1.62 V
Xpcp outp vbpc topp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16
* pmos cascode, other side
Xpcn outn vbpc topn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 as=5.8 ad=5.8 ps=21.16 pd=1.16

* top sources, 20 uA from four bias units, long for output resistance
Xtopp topp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 as=27.84 ad=27.84 ps=50.32 pd=2.32
* top source, other side
Xtopn topn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=3 nf=4 as=27.84 ad=27.84 ps=50.32 pd=2.32

* estimated wire load
ctail tail vss 5f
cfoldp foldp vss 5f
cfoldn foldn vss 5f
ctopp topp vss 5f
ctopn topn vss 5f
.ends ota
