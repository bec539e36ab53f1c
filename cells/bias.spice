.subckt bias ibias vbp vbpc vbnc vbn vdda vss

* reference diode, one fold-sink unit at the 10 uA input, as two fingers of w=6 on either side of xnp
Xrefa ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xrefb ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
* carries no dc current, so vbn equals ibias and the two stay separate nets
Xrgate ibias vbn vss sky130_fd_pr__res_high_po w=0.35 l=20

* 5 uA into the pmos unit, long for low flicker noise on vbp; one finger in the middle of the vbn mirror
Xnp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
* pmos unit, 5 uA, the tail and top sources are eight and four of it; one finger, as wide as a tail finger
Xpdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=3 as=6.96 ad=6.96 ps=48.58 pd=48.58

* 2.5 uA for the pmos cascode bias, as two fingers of w=3 between xref's and xnp's
Xnpca vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
Xnpcb vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 as=0.87 ad=0.87 ps=6.58 pd=6.58
* weak diode, one vsat above the cascode gate, leaves 0.22 V on the top sources at ss cold
Xpcdiode vbpc vbpc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=3.2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* 2.5 uA for the nmos cascode bias, as two fingers of w=6 on either side of xpdiode
Xpnca vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
Xpncb vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=3 as=1.74 ad=1.74 ps=12.58 pd=12.58
* weak diode puts the fold nodes near 0.35 V over the corners
Xncdiode vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends bias
