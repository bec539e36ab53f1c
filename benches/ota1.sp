ota1 loaded by the first integrator in its integration slot
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
* sparse solver, klu breaks .noise; gmin 1e-15, because the default 1e-12 across every junction
* left an operating point from which the step transient stalled at its first time point at some
* crossings (ss 85 C 1.98 V for ota1, ss -40 C with passives low for ota2)
.options sparse gmin=1e-15

.include ../cells/gatecap.spice
.include ../cells/am1_array.spice
.include ../cells/ao_array.spice
.include ../cells/cref1_array.spice
.include ../cells/tgate.spice
.include ../cells/ota_core.spice
.include ../cells/ota.spice
.include ../cells/cmfb_core.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice
.include ../cells/cmhold.spice
.include int1_wells.inc

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmi_src vcmi_s 0 {vcmi}
rcmi vcmi_s vcmi 1k
vcmo_src vcmo_s 0 {vcmo}
rcmo vcmo_s vcmo 1k
vforce_src vforce_s 0 {vforce}
rforce vforce_s vforce 1k

* bias current from a norton source
iibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vdda 0 bias

* the cmfb switches are held in cm2 (cr across the outputs) for the whole run
vcm1 cm1_s 0 0
rcm1 cm1_s cm1 1k
vcm1b cm1b_s 0 {vddd}
rcm1b cm1b_s cm1_b 1k
vcm2 cm2_s 0 {vddd}
rcm2 cm2_s cm2 1k
vcm2b cm2b_s 0 0
rcm2b cm2b_s cm2_b 1k

* switch levels of the integration slots
von on_s 0 {vddd}
ron on_s on 1k
voff off_s 0 0
roff off_s off 1k

xota gp gn outp outn cmo vbp vbpc vbnc vbn vdda 0 ota
xcmfb outp outn cma cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb

* differential loop broken at the gates, both injections for the loop gain
* the pwl is the 150 mV differential step of the slew run
vinjp gp sp dc 0 ac 0 pwl(0 0 1u 0 1.003u 75m)
vinjn gn sn dc 0 ac 0 pwl(0 0 1u 0 1.003u -75m)
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* common-mode loop broken at cmctl
vinjc cmo cma dc 0 ac 0
iinjc 0 cmo dc 0 ac 0

* am1 from each output to the opposite summing node
xamp outn sp am1_array
xamn outp sn am1_array

* cref1 channels switched onto the summing nodes, gates at rest
xrefp vforce refcp cref1_array
xrefn vcmo refcn cref1_array
xsrp sp refcp on off vddd 0 tgate
xsrn sn refcn on off vddd 0 tgate

* the mass sits on the p-side summing node in this slot
xsmp sp mass on off vddd 0 tgate
xsmn sn mass off on vddd 0 tgate
xsmcm vcmi mass off on vddd 0 tgate
c12 mass e1 417f
c23 mass e3 417f
cpad mass 0 0.5p
ve1 e1 0 0
ve3 e3 0 0

* ao gates on the outputs
xaop outn aocp ao_array
xaon outp aocn ao_array
raocp aocp vcmi 1k
raocn aocn vcmi 1k

* input common-mode hold in its driving state, its own dc source lifts the hold units
* from the amplifier's zeroed level to the rest level; the sense pair sits on the ota's
* gates, because in the integrator gates and summing nodes are one net and only this
* bench opens them by the injected step
xhamp gp gn hamp off on on off vcmi vcmo vforce vbp vbnc vdda vddd 0 cmhold_amp
vshift hold hamp 0
xchp hold sp hold_array
xchn hold sn hold_array

* estimated well junctions and wire load
xwells sp sn refcp refcn aocp aocn vdda int1_wells
cwsp sp 0 40f
cwsn sn 0 40f
cwop outp 0 40f
cwon outn 0 40f

* floating plates get their operating point through 1 GH, as the switched circuit would leave them
edcp dcp 0 vol='v(outn) - {vcmo} + {vcmi}'
ldcp dcp sp 1g
edcn dcn 0 vol='v(outp) - {vcmo} + {vcmi}'
ldcn dcn sn 1g
edcs dcs 0 vol='(v(outp) + v(outn))/2 - {vcmo} + {vcmi}'
ldcs dcs xcmfb.sense 1g
lzero xhamp.zero hamp 1g

.control
set num_threads=1
op
let offset_mv = (v(gn) - v(gp))*1e3
let out_cm = (v(outp) + v(outn))/2
print offset_mv out_cm

* the hold units take the rest level from here on
let shift = v(xhamp.rest) - v(hamp)
alter vshift dc = shift

* differential loop, voltage then current injection
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=-0.5
ac dec 20 1 1g
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=-0.5
ac dec 20 1 1g
alter @iinjp[acmag]=0
alter @iinjn[acmag]=0

* common-mode loop
alter @vinjc[acmag]=1
ac dec 20 1 1g
alter @vinjc[acmag]=0
alter @iinjc[acmag]=1
ac dec 20 1 1g
alter @iinjc[acmag]=0

* loop gain from both injections (middlebrook)
let tv = -(ac1.v(sp) - ac1.v(sn))/(ac1.v(gp) - ac1.v(gn))
let idiff = ac2.i(vinjp) - ac2.i(vinjn)
let ti = idiff/(1 - idiff)
let loop = (tv*ti - 1)/(tv + ti + 2)
let tvc = -ac3.v(cma)/ac3.v(cmo)
let ti_c = ac4.i(vinjc)/(1 - ac4.i(vinjc))
let loop_cm = (tvc*ti_c - 1)/(tvc + ti_c + 2)
let amp = (ac1.v(outp) - ac1.v(outn))/(ac1.v(gp) - ac1.v(gn))
let amp_db = db(amp)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let loop_cm_db = db(loop_cm)
let loop_cm_ph = 180/pi*cph(loop_cm)
wrdata ota1_loop.dat loop_db loop_ph
meas ac gain_db find amp_db at=1
meas ac ugf when loop_db=0 cross=last
meas ac phase_ugf find loop_ph when loop_db=0 cross=last
meas ac cm_ugf when loop_cm_db=0 cross=last
meas ac cm_phase_ugf find loop_cm_ph when loop_cm_db=0 cross=last
let ugf_mhz = ugf/1e6
* the last crossover and its phase modulo 360 are taken, because the hold loop and the
* 1 GH plate paths shape the common-mode loop below 1 kHz, where no switched loop acts
let pm_deg = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180 + cm_phase_ugf - 360*floor((cm_phase_ugf + 180)/360)
print gain_db ugf_mhz cm_ugf_mhz

* a margin outside 0 to 180 degrees means the loop measurement itself failed, so no figure is printed
if pm_deg > 0
  if pm_deg < 180
    print pm_deg
  end
end
if cm_pm_deg > 0
  if cm_pm_deg < 180
    print cm_pm_deg
  end
end

* differential slew and settling after a 150 mV step at the gates
* 1 GH paths can stall the transient's first step, and 100 kH still leaves them open above 1 kHz (resonance with am1 near 120 Hz); 1 kH, 10 kH and 30 kH each stalled at one corner or another
alter ldcp = 1e5
alter ldcn = 1e5
alter ldcs = 1e5
* the hold's zeroing path is closed for the step, because the floating store stalled the first
* step at some corners for every inductor tried (1 kH to 1 GH); the step is differential, so the
* hold sees none of it and only its units' load counts
alter lzero = 1e-6
* the step takes an abstol of 100 pA, because with the bias mirrors in fingers its second time point found no
* solution at ff_hot on currents far below a picoampere (vcmi, vshift). On the earlier bias it moved settle_ns
* by under 0.4 ns at tt, ss_cold and ff_hot, and the slew not at all
option abstol=1e-10
tran 0.5n 3u
let vod = v(outp) - v(outn)
let slope = abs(deriv(vod))
meas tran slew_max max slope from=1u to=2u
let slew_v_per_us = slew_max/1e6
meas tran vod_start find vod at=0.99u
meas tran vod_end find vod at=2.9u
let band = abs(vod - vod_end) gt 1e-4*abs(vod_end - vod_start)
let late = time*band
meas tran t_last max late
let settle_ns = (t_last - 1u)*1e9

print slew_v_per_us settle_ns

* noise estimate, 1 Hz to 1 kHz, with the plate paths shorted so that the
* junction leakage of the floating plates does not integrate into the figure
alter ldcp = 1e-6
alter ldcn = 1e-6
alter ldcs = 1e-6
alter lzero = 1e-6
noise v(outp,outn) vinjp dec 20 1 1k
let noise_uv_est = inoise_total*1e6

print noise_uv_est

.endc
.end
