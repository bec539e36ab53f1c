.subckt clockdrv_inv a y vdd vss
* small logic inverter
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* half the pmos width
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends clockdrv_inv

.subckt clockdrv_invmid a y vdd vss
* drives one output inverter, sized so en_b lags en by little
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* half the pmos width
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends clockdrv_invmid

.subckt clockdrv_invout a y vdd vss
* minimum size already gives about 1 ns edges into six switch gates and 20 ff of wire
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* half the pmos width for equal rise and fall
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends clockdrv_invout

.subckt clockdrv_nand a b y vdd vss
* pull-up pair
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* same as xpa
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* series stack, doubled width
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* same as xna
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends clockdrv_nand

.subckt clockdrv_delay a y vdd vss
* two long-channel stages give about 2 ns each (4.7 ns to the late driver's opening at tt);
* the pmos at twice the nmos width balances rise and fall, so both edges of a see one delay
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26
* minimum width, length sets the delay
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
* second stage, same as the first
Xp2 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.24 ad=0.24 ps=2.26 pd=2.26
* same as xn1
Xn2 y n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
.ends clockdrv_delay

* en from one stage and en_b from two, taking the active-low enable
.subckt clockdrv_pair enl en enb vdd vss
xen enl en vdd vss clockdrv_invout
xmid enl mid vdd vss clockdrv_invmid
xenb mid enb vdd vss clockdrv_invout
.ends clockdrv_pair

.subckt clk_early in en enb vdd vss
xin in inb vdd vss clockdrv_inv
xbuf inb a vdd vss clockdrv_inv
xdelay a ad vdd vss clockdrv_delay
xgate a ad enl vdd vss clockdrv_nand
xout enl en enb vdd vss clockdrv_pair
.ends clk_early

.subckt clk_late in en enb vdd vss
xin in inb vdd vss clockdrv_inv
xbuf inb a vdd vss clockdrv_inv
xdelay1 a a1 vdd vss clockdrv_delay
xdelay2 a1 a2 vdd vss clockdrv_delay
xgate a1 a2 enl vdd vss clockdrv_nand
xout enl en enb vdd vss clockdrv_pair
.ends clk_late

.subckt clockdrv mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t ref2_int ref2_cm dac2 int_rst comp_clk elec cm_ph
+ mcm mcm_b mp mp_b mn mn_b r1i r1i_b r1c r1c_b d1h d1h_b d1l d1l_b aosc aosc_b aosg aosg_b aotc aotc_b aotg aotg_b
+ r2i r2i_b r2c r2c_b d2h d2h_b d2l d2l_b rst rst_b cclk s1 s1b cm1 cm1_b cm2 cm2_b vddd vss

* channel-side and mass switches
xmcm mass_cm mcm mcm_b vddd vss clk_early
xmp mass_p mp mp_b vddd vss clk_early
xmn mass_n mn mn_b vddd vss clk_early
xr1i ref1_int r1i r1i_b vddd vss clk_early
xr1c ref1_cm r1c r1c_b vddd vss clk_early
xaosc ao_s aosc aosc_b vddd vss clk_early
xaotc ao_t aotc aotc_b vddd vss clk_early
xr2i ref2_int r2i r2i_b vddd vss clk_early
xr2c ref2_cm r2c r2c_b vddd vss clk_early
xrst int_rst rst rst_b vddd vss clk_early
xcm1 cm_ph cm1 cm1_b vddd vss clk_early
xcminv cm_ph cm_ph_b vddd vss clockdrv_inv
xcm2 cm_ph_b cm2 cm2_b vddd vss clk_early

* gate-side switches and dac gate drivers
xaosg ao_s aosg aosg_b vddd vss clk_late
xaotg ao_t aotg aotg_b vddd vss clk_late
xd1h dac1 d1h d1h_b vddd vss clk_late
xd1inv dac1 dac1_b vddd vss clockdrv_inv
xd1l dac1_b d1l d1l_b vddd vss clk_late
xd2h dac2 d2h d2h_b vddd vss clk_late
xd2inv dac2 dac2_b vddd vss clockdrv_inv
xd2l dac2_b d2l d2l_b vddd vss clk_late

* comparator clock
xcclk1 comp_clk cclk_b vddd vss clockdrv_inv
xcclk2 cclk_b cclk vddd vss clockdrv_invout

* electrode phases
xs1in elec elec_b vddd vss clockdrv_inv
xs1 elec_b s1 vddd vss clockdrv_invout
xs1mid elec_b s1mid vddd vss clockdrv_invmid
xs1b s1mid s1b vddd vss clockdrv_invout
.ends clockdrv
