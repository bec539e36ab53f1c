clock driver ordering: break-before-make and bottom-plate order
.param vdd=1.8 vddd=1.8
* klu: the same edge times as the sparse solver at tt, to 0.1 ps, in about half its time
.options klu
.include sensor_params.spice
.include ../cells/tgate.spice
.include ../cells/clockdrv.spice

vsup vddd 0 {vddd}

* two complementary phases from the phase generator, 1 ns edges through a standard cell's
* output resistance; a rises at 100 ns and falls at 300 ns, b does the opposite
va a_src 0 pulse(0 {vddd} 100n 1n 1n 199n 400n)
vb b_src 0 pulse({vddd} 0 100n 1n 1n 199n 400n)
ra a_src a 2k
rb b_src b 2k

* the channel-side (early) and gate-side (late) drivers of each phase
xea a ea eab vddd 0 clk_early
xeb b eb ebb vddd 0 clk_early
xla a la lab vddd 0 clk_late
xlb b lb lbb vddd 0 clk_late

* each driver loads three switches and 20 fF of wire on each of its two lines
vsig sig 0 {vcmo}
xt1 sig t1 ea eab vddd 0 tgate
xt2 sig t2 ea eab vddd 0 tgate
xt3 sig t3 ea eab vddd 0 tgate
xt4 sig t4 eb ebb vddd 0 tgate
xt5 sig t5 eb ebb vddd 0 tgate
xt6 sig t6 eb ebb vddd 0 tgate
xt7 sig t7 la lab vddd 0 tgate
xt8 sig t8 la lab vddd 0 tgate
xt9 sig t9 la lab vddd 0 tgate
xt10 sig t10 lb lbb vddd 0 tgate
xt11 sig t11 lb lbb vddd 0 tgate
xt12 sig t12 lb lbb vddd 0 tgate
cea ea 0 20f
ceab eab 0 20f
ceb eb 0 20f
cebb ebb 0 20f
cla la 0 20f
clab lab 0 20f
clb lb 0 20f
clbb lbb 0 20f

.tran 10p 400n

* a switch is taken as off once the later of its two gates has crossed mid-supply, and as
* on once the earlier of them has; every gap below is (on) - (off) in ns
* edge 1, a rises at 100 ns: a's switches close, b's open
.meas tran ea_on1 when v(ea)={vddd/2} rise=1
.meas tran eab_on1 when v(eab)={vddd/2} fall=1
.meas tran eb_off1 when v(eb)={vddd/2} fall=1
.meas tran ebb_off1 when v(ebb)={vddd/2} rise=1
.meas tran la_on1 when v(la)={vddd/2} rise=1
.meas tran lab_on1 when v(lab)={vddd/2} fall=1
.meas tran lb_off1 when v(lb)={vddd/2} fall=1
.meas tran lbb_off1 when v(lbb)={vddd/2} rise=1
* edge 2, a falls at 300 ns: b's switches close, a's open
.meas tran eb_on2 when v(eb)={vddd/2} rise=1
.meas tran ebb_on2 when v(ebb)={vddd/2} fall=1
.meas tran ea_off2 when v(ea)={vddd/2} fall=1
.meas tran eab_off2 when v(eab)={vddd/2} rise=1
.meas tran lb_on2 when v(lb)={vddd/2} rise=1
.meas tran lbb_on2 when v(lbb)={vddd/2} fall=1
.meas tran la_off2 when v(la)={vddd/2} fall=1
.meas tran lab_off2 when v(lab)={vddd/2} rise=1

* break-before-make between the two early drivers, and between the two late drivers
.meas tran early_gap1 param='(min(ea_on1, eab_on1) - max(eb_off1, ebb_off1))*1e9'
.meas tran early_gap2 param='(min(eb_on2, ebb_on2) - max(ea_off2, eab_off2))*1e9'
.meas tran late_gap1 param='(min(la_on1, lab_on1) - max(lb_off1, lbb_off1))*1e9'
.meas tran late_gap2 param='(min(lb_on2, lbb_on2) - max(la_off2, lab_off2))*1e9'
.meas tran bbm_gap_ns param='min(min(early_gap1, early_gap2), min(late_gap1, late_gap2))'
* bottom-plate order: a phase's gate-side switch opens after its channel-side switch
.meas tran plate1 param='(min(lb_off1, lbb_off1) - max(eb_off1, ebb_off1))*1e9'
.meas tran plate2 param='(min(la_off2, lab_off2) - max(ea_off2, eab_off2))*1e9'
.meas tran plate_order_ns param='min(plate1, plate2)'

.end
