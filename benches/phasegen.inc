* phase generator logic in Icarus Verilog through d_cosim, loop copy started running

* ngspice lowercases this line, so the vvp is reached by a lowercase name in the run folder, where
* the loop bench copies it; a path with capitals would leave the logic dead with only a warning
.model phasegen_logic d_cosim simulation="ivlng" sim_args=["phasegen_loop.vvp"]
.model phasegen_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model phasegen_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

.subckt phasegen_cosim clk rst_n bit_cmp mass_cm mass_p mass_n ref1_int ref1_cm dac1 ao_s ao_t
+ ref2_int ref2_cm dac2 int_rst comp_clk elec cm_ph bit vddd vss

* vectors go most significant bit first
ain [%vd(bit_cmp vss) %vd(rst_n vss) %vd(clk vss)] [in2 in1 in0] phasegen_in
alogic [in2 in1 in0]
+ [out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0]
+ phasegen_logic
aout [out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15]
+ [%vd(drive0 vss) %vd(drive1 vss) %vd(drive2 vss) %vd(drive3 vss) %vd(drive4 vss) %vd(drive5 vss)
+ %vd(drive6 vss) %vd(drive7 vss) %vd(drive8 vss) %vd(drive9 vss) %vd(drive10 vss) %vd(drive11 vss)
+ %vd(drive12 vss) %vd(drive13 vss) %vd(drive14 vss) %vd(drive15 vss)] phasegen_out

* standard cell output drive
r0 drive0 mass_cm 2k
r1 drive1 mass_p 2k
r2 drive2 mass_n 2k
r3 drive3 ref1_int 2k
r4 drive4 ref1_cm 2k
r5 drive5 dac1 2k
r6 drive6 ao_s 2k
r7 drive7 ao_t 2k
r8 drive8 ref2_int 2k
r9 drive9 ref2_cm 2k
r10 drive10 dac2 2k
r11 drive11 int_rst 2k
r12 drive12 comp_clk 2k
r13 drive13 elec 2k
r14 drive14 cm_ph 2k
r15 drive15 bit 2k

.ends phasegen_cosim
