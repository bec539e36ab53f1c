comparator decisions at plus and minus 1 mV around the output common mode
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
.include drivers.inc
.include ../cells/comparator.spice

vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* clock, 2 ns edges through 100 ohm as at the pad; h0 opens on each rising edge
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
rclk clk_src clk 100

* comparator clock from the phase generator, high through h3 and h4 of each 4 us frame
vcomp comp_src 0 pulse(0 {vddd} 1.5u 1n 1n 999n 4u)
rcomp comp_src comp_clk 2k

* the bench's copies of the clock drivers' two stages
xcclk1 comp_clk cclk_b vddd 0 tb_inv
xcclk2 cclk_b cclk vddd 0 tb_invout
ccclk cclk_b 0 2f

* differential input of +1 mV in frames 0 and 1, -1 mV in frames 2 and 3 and +1 mV in frame 4,
* split evenly about vcmo and changed 0.2 us into the frame
.param half=0.5m
vinp inp_src 0 pwl(0 {vcmo+half} 8.2u {vcmo+half} 8.22u {vcmo-half} 16.2u {vcmo-half} 16.22u {vcmo+half})
vinn inn_src 0 pwl(0 {vcmo-half} 8.2u {vcmo-half} 8.22u {vcmo+half} 16.2u {vcmo+half} 16.22u {vcmo-half})

* ota2's output seen by the comparator, 2 kohm and 2 pF a side
rinp inp_src out2p 2k
cinp out2p 0 2p
rinn inn_src out2n 2k
cinn out2n 0 2p

xcomp out2p out2n cclk decision decision_b vddd 0 comparator
cdecision decision 0 10f

* the phase generator's rising-edge register takes the decision at the start of h4
xbit clk decision vddd 0 0 vddd vddd bit sky130_fd_sc_hd__dfrtp_1
cbit bit 0 5f

.tran 1n 19u

* registered bit just before the next h1 of frames 1 to 4; expected 1, 0, 0, 1
.meas tran bit1 find v(bit) at=6.4u
.meas tran bit2 find v(bit) at=10.4u
.meas tran bit3 find v(bit) at=14.4u
.meas tran bit4 find v(bit) at=18.4u
.meas tran errors param='(bit1 < vddd/2) + (bit2 > vddd/2) + (bit3 > vddd/2) + (bit4 < vddd/2)'

* decision time of the two frames whose decision flips, from the phase generator's edge
.meas tran comp2 when v(comp_clk)={vddd/2} rise=3
.meas tran flip2 when v(decision)={vddd/2} fall=1 td=9.5u
.meas tran comp4 when v(comp_clk)={vddd/2} rise=5
.meas tran flip4 when v(decision)={vddd/2} rise=1 td=17.5u
.meas tran decide_ns param='max(flip2 - comp2, flip4 - comp4)*1e9'

.end
