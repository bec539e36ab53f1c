orpine comparator offset, differential input ramped up and down through the threshold
.include ../../benches/sensor_params.spice
.include ../../benches/drivers.inc

* ramp from centre - span to centre + span and back, 0.1 mV a comparison at this span; the
* driver rewrites these two lines for its passes
.param centre=0
.param span=1.5m

vddd vddd_src 0 {vddd}
rddd vddd_src vddd 0.5

* clock, 2 ns edges through 100 ohm as at the pad
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 498n 1u)
rclk clk_src clk 100

* comparator clock from the phase generator, one comparison a microsecond, high for 0.5 us
* across each rising edge of clk, where the register takes the decision
vcomp comp_src 0 pulse(0 {vddd} 1.75u 1n 1n 499n 1u)
rcomp comp_src comp_clk 2k

* the bench's copies of the clock drivers' two stages
xcclk1 comp_clk cclk_b vddd 0 tb_inv
xcclk2 cclk_b cclk vddd 0 tb_invout
ccclk cclk_b 0 2f

* 30 comparisons up from centre - span to centre + span, then 30 down, split evenly about vcmo
vinp inp_src 0 pwl(0 {vcmo+(centre-span)/2} 1.5u {vcmo+(centre-span)/2} 31.5u {vcmo+(centre+span)/2} 61.5u {vcmo+(centre-span)/2})
vinn inn_src 0 pwl(0 {vcmo-(centre-span)/2} 1.5u {vcmo-(centre-span)/2} 31.5u {vcmo-(centre+span)/2} 61.5u {vcmo-(centre-span)/2})

* ota2's output seen by the comparator, 2 kohm and 2 pF a side
rinp inp_src out2p 2k
cinp out2p 0 2p
rinn inn_src out2n 2k
cinn out2n 0 2p

xcomp out2p out2n cclk decision decision_b vddd 0 comparator
cdecision decision 0 10f

* the phase generator's rising-edge register
xbit clk decision vddd 0 0 vddd vddd bit sky130_fd_sc_hd__dfrtp_1
cbit bit 0 5f

* Breakpoints every 100 ps over the 2 ns after each comparator clock edge, because longer steps can
* hold the latch at its metastable point (as in the loop deck). These sources drive only their resistors.
vstep0 step0 0 pulse(0 1 1.7514u 100p 100p 100p 1u)
rstep0 step0 0 1meg
vstep1 step1 0 pulse(0 1 1.7518u 100p 100p 100p 1u)
rstep1 step1 0 1meg
vstep2 step2 0 pulse(0 1 1.7522u 100p 100p 100p 1u)
rstep2 step2 0 1meg
vstep3 step3 0 pulse(0 1 1.7526u 100p 100p 100p 1u)
rstep3 step3 0 1meg
vstep4 step4 0 pulse(0 1 1.7530u 100p 100p 100p 1u)
rstep4 step4 0 1meg

.control
tran 10n 62u
let vin = v(out2p) - v(out2n)
wrdata comparator_offset.dat v(cclk) vin v(bit)
.endc
.end
