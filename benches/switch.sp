transmission gate on-resistance at the three signal levels
.param vdd=1.8 vddd=1.8

.include sensor_params.spice
.include ../cells/tgate.spice

vsup vdd 0 {vdd}

* gate drive through a standard cell's output resistance
ven en_src 0 {vddd}
venb enb_src 0 0
ren en_src en 2k
renb enb_src enb 2k

* signal levels
vmid lmid 0 {vcmo}
vlow llow 0 {vcmi}
vhigh lhigh 0 {vforce}
rsmid lmid amid 1k
rslow llow alow 1k
rshigh lhigh ahigh 1k

xmid amid bmid en enb vdd 0 tgate
xlow alow blow en enb vdd 0 tgate
xhigh ahigh bhigh en enb vdd 0 tgate

* sampling capacitor load, channel plate at the virtual ground
vcmi cmi 0 {vcmi}
xcmid cmi bmid cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58
xclow cmi blow cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58
xchigh cmi bhigh cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58

* test current set by vtest, 1 ua per volt, read at 0 and 1 ua so leakage cancels
vtest ctl 0 0
gmid bmid 0 ctl 0 1u
glow blow 0 ctl 0 1u
ghigh bhigh 0 ctl 0 1u

.dc vtest 0 1 0.5

.meas dc dropmid_0 find par('v(amid)-v(bmid)') at=0
.meas dc dropmid_1 find par('v(amid)-v(bmid)') at=1
.meas dc droplow_0 find par('v(alow)-v(blow)') at=0
.meas dc droplow_1 find par('v(alow)-v(blow)') at=1
.meas dc drophigh_0 find par('v(ahigh)-v(bhigh)') at=0
.meas dc drophigh_1 find par('v(ahigh)-v(bhigh)') at=1
.meas dc ron_kohm_mid param='(dropmid_1-dropmid_0)*1e3'
.meas dc ron_kohm_low param='(droplow_1-droplow_0)*1e3'
.meas dc ron_kohm_high param='(drophigh_1-drophigh_0)*1e3'

.end
