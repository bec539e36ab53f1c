transmission gate on-resistance at the three signal levels
.param vdd=1.8 vddd=1.8

.include ../cells/tgate.spice

vsup vdd 0 {vdd}

* gate drive through a standard cell's output resistance
ven en_src 0 {vddd}
venb enb_src 0 0
ren en_src en 2k
renb enb_src enb 2k

* signal levels
v105 l105 0 1.05
v020 l020 0 0.2
v150 l150 0 1.5
rs105 l105 a105 1k
rs020 l020 a020 1k
rs150 l150 a150 1k

x105 a105 b105 en enb vdd 0 tgate
x020 a020 b020 en enb vdd 0 tgate
x150 a150 b150 en enb vdd 0 tgate

* sampling capacitor load, channel plate at the virtual ground
vcmi cmi 0 0.2
xc105 cmi b105 cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc020 cmi b020 cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58
xc150 cmi b150 cmi cmi sky130_fd_pr__nfet_01v8_lvt w=20 l=12 as=5.8 ad=5.8 ps=40.58 pd=40.58

* test current set by vtest, 1 ua per volt, read at 0 and 1 ua so leakage cancels
vtest ctl 0 0
g105 b105 0 ctl 0 1u
g020 b020 0 ctl 0 1u
g150 b150 0 ctl 0 1u

.dc vtest 0 1 0.5

.meas dc drop105_0 find par('v(a105)-v(b105)') at=0
.meas dc drop105_1 find par('v(a105)-v(b105)') at=1
.meas dc drop020_0 find par('v(a020)-v(b020)') at=0
.meas dc drop020_1 find par('v(a020)-v(b020)') at=1
.meas dc drop150_0 find par('v(a150)-v(b150)') at=0
.meas dc drop150_1 find par('v(a150)-v(b150)') at=1
.meas dc ron_kohm_105 param='(drop105_1-drop105_0)*1e3'
.meas dc ron_kohm_020 param='(drop020_1-drop020_0)*1e3'
.meas dc ron_kohm_150 param='(drop150_1-drop150_0)*1e3'

.end
