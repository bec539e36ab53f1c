ota2 loaded by the second integrator in each of its switch states
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
* sparse solver, klu breaks .noise; gmin 1e-15, because the default 1e-12 across every junction
* left an operating point from which the step transient stalled at its first time point at some
* crossings (ss 85 C 1.98 V for ota1, ss -40 C with passives low for ota2)
.options sparse gmin=1e-15

.include ../cells/gatecap.spice
.include ../cells/am2_array.spice
.include ../cells/ao_array.spice
.include ../cells/cref2_array.spice
.include ../cells/tgate.spice
.include ../cells/ota_core.spice
.include ../cells/ota.spice
.include ../cells/cmfb_core.spice
.include ../cells/cmfb.spice
.include ../cells/bias.spice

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

* switch levels, each through 1k; the element lines give the integration slot in cm2, and .control
* sets every state that the second integrator passes through
vcm cm_s 0 {vddd}
rcm cm_s cm2 1k
vcmb cmb_s 0 0
rcmb cmb_s cm2_b 1k
vint int_s 0 {vddd}
rint int_s int 1k
vintb intb_s 0 0
rintb intb_s int_b 1k
vaos aos_s 0 0
raos aos_s aos 1k
vaosb aosb_s 0 {vddd}
raosb aosb_s aos_b 1k
von on_s 0 {vddd}
ron on_s on 1k
voff off_s 0 0
roff off_s off 1k

xota gp gn outp outn cmo vbp vbpc vbnc vbn vdda 0 ota
xcmfb outp outn cma cm2_b cm2 cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb
xslp vcmo xcmfb.sense gatecap
xsln vcmo xcmfb.sense gatecap

* differential loop broken at the gates, both injections for the loop gain
* the pwl is the 150 mV differential step of the slew run
vinjp gp sp dc 0 ac 0 pwl(0 0 1u 0 1.003u 75m)
vinjn gn sn dc 0 ac 0 pwl(0 0 1u 0 1.003u -75m)
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* common-mode loop broken at cmctl
vinjc cmo cma dc 0 ac 0
iinjc 0 cmo dc 0 ac 0

* am2 from each output to the opposite summing node
xamp outn sp am2_array
xamn outp sn am2_array

* ao, onto the summing nodes while integrating (channel there, gate on vcmo) and on ota1 while sampling
* (channel on vcmi, gate on ota1's output, at vcmo through 1k); in the other slots it floats
xaop aogp aocp ao_array
xaon aogn aocn ao_array
xsatcp sp aocp int int_b vddd 0 tgate
xsatcn sn aocn int int_b vddd 0 tgate
xsatgp vcmo aogp int int_b vddd 0 tgate
xsatgn vcmo aogn int int_b vddd 0 tgate
xsascp vcmi aocp aos aos_b vddd 0 tgate
xsascn vcmi aocn aos aos_b vddd 0 tgate
xsasgp out1 aogp aos aos_b vddd 0 tgate
xsasgn out1 aogn aos aos_b vddd 0 tgate
vout1 out1_s 0 {vcmo}
rout1 out1_s out1 1k

* cref2, its channel on the summing nodes while integrating and on vcmi otherwise; gates as for bit 0
xrefp refgp refcp cref2_array
xrefn refgn refcn cref2_array
xsrip sp refcp int int_b vddd 0 tgate
xsrin sn refcn int int_b vddd 0 tgate
xsrcp vcmi refcp int_b int vddd 0 tgate
xsrcn vcmi refcn int_b int vddd 0 tgate
xsdhp vcmo refgp on off vddd 0 tgate
xsdhn vforce refgn on off vddd 0 tgate
xsdlp vforce refgp off on vddd 0 tgate
xsdln vcmo refgn off on vddd 0 tgate

* comparator input pair as the output load
xcompp cdp outp cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcompn cdn outn cs 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
vcd cd 0 {vddd}
rcdp cd cdp 10k
rcdn cd cdn 10k
rcs cs 0 100k

* estimated well junctions and wire load, as in the second integrator, and ao's channel junctions
cjsp sp vdda 300f
cjsn sn vdda 300f
cjrefcp refcp vdda 25f
cjrefcn refcn vdda 25f
cjaocp aocp vdda 175f
cjaocn aocn vdda 175f
cjsl xcmfb.sense vdda 50f
cwsp sp 0 40f
cwsn sn 0 40f
cwop outp 0 20f
cwon outn 0 20f

* floating plates get their operating point through 1 GH, as the switched circuit would leave them
edcp dcp 0 vol='v(outn) - {vcmo} + {vcmi}'
ldcp dcp sp 1g
edcn dcn 0 vol='v(outp) - {vcmo} + {vcmi}'
ldcn dcn sn 1g
edcs dcs 0 vol='(v(outp) + v(outn))/2 - {vcmo} + {vcmi}'
ldcs dcs xcmfb.sense 1g
* ao's plates float from h3 to h6, where 1 TOhm gives them their levels; a 1 GH path stalled the step
rdaocp aocp vcmi 1t
rdaocn aocn vcmi 1t
rdaogp aogp vcmo 1t
rdaogn aogn vcmo 1t

.control
set num_threads=1
op
let offset_mv = (v(gn) - v(gp))*1e3
let out_cm = (v(outp) + v(outn))/2
print offset_mv out_cm

* margins and gain in every switch state of the second integrator: integrating (h1, h2), holding while
* ao samples ota1 (h7, h0) and holding with ao away (h3 to h6), each in both cmfb halves; each state's
* figures are printed, and tools/states_post.py takes the worst of each over all six
let high = v(vddd)
set high = $&high
foreach slot int sample hold
  foreach half cm1 cm2
    strcmp other $slot int
    let level = $high*($other = 0)
    alter vint dc = level
    alter vintb dc = $high - level
    strcmp other $slot sample
    let level = $high*($other = 0)
    alter vaos dc = level
    alter vaosb dc = $high - level
    strcmp other $half cm2
    let level = $high*($other = 0)
    alter vcm dc = level
    alter vcmb dc = $high - level

    * differential loop, voltage then current injection
    alter @vinjp[acmag]=0.5
    alter @vinjn[acmag]=-0.5
    ac dec 20 1 1g
    set voltage = $curplot
    alter @vinjp[acmag]=0
    alter @vinjn[acmag]=0
    alter @iinjp[acmag]=0.5
    alter @iinjn[acmag]=-0.5
    ac dec 20 1 1g
    set current = $curplot
    alter @iinjp[acmag]=0
    alter @iinjn[acmag]=0

    * common-mode loop
    alter @vinjc[acmag]=1
    ac dec 20 1 1g
    set cm_voltage = $curplot
    alter @vinjc[acmag]=0
    alter @iinjc[acmag]=1
    ac dec 20 1 1g
    alter @iinjc[acmag]=0

    * loop gain from both injections (middlebrook)
    let tv = -({$voltage}.v(sp) - {$voltage}.v(sn))/({$voltage}.v(gp) - {$voltage}.v(gn))
    let idiff = {$current}.i(vinjp) - {$current}.i(vinjn)
    let ti = idiff/(1 - idiff)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let tvc = -{$cm_voltage}.v(cma)/{$cm_voltage}.v(cmo)
    let ti_c = i(vinjc)/(1 - i(vinjc))
    let loop_cm = (tvc*ti_c - 1)/(tvc + ti_c + 2)
    let amp = ({$voltage}.v(outp) - {$voltage}.v(outn))/({$voltage}.v(gp) - {$voltage}.v(gn))
    let amp_db = db(amp)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    let loop_cm_db = db(loop_cm)
    let loop_cm_ph = 180/pi*cph(loop_cm)
    * each state's values start from figures that the checks below refuse, so a failed measurement prints no margin
    let phase_ugf = -180
    let cm_phase_ugf = -180
    meas ac gain_db_{$slot}_{$half} find amp_db at=1
    meas ac ugf_{$slot}_{$half} when loop_db=0 fall=last
    meas ac phase_ugf_{$slot}_{$half} find loop_ph when loop_db=0 fall=last
    meas ac cm_ugf_{$slot}_{$half} when loop_cm_db=0 fall=last
    meas ac cm_phase_ugf_{$slot}_{$half} find loop_cm_ph when loop_cm_db=0 fall=last
    let phase_ugf = phase_ugf_{$slot}_{$half}
    let cm_phase_ugf = cm_phase_ugf_{$slot}_{$half}
    * the phase is unwrapped from 1 Hz, where the 1 GH plate paths and gmin shape the loop, so it
    * can arrive a whole turn away; the margin is taken modulo 360 degrees, as in the ota1 bench
    let pm_deg = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
    let cm_pm_deg = 180 + cm_phase_ugf - 360*floor((cm_phase_ugf + 180)/360)

    * a margin outside 0 to 180 degrees means the loop measurement itself failed, so no figure is printed
    if pm_deg > 0
      if pm_deg < 180
        let pm_deg_{$slot}_{$half} = pm_deg
        print pm_deg_{$slot}_{$half}
      end
    end
    if cm_pm_deg > 0
      if cm_pm_deg < 180
        let cm_pm_deg_{$slot}_{$half} = cm_pm_deg
        print cm_pm_deg_{$slot}_{$half}
      end
    end
  end
end

* back to the integration slot in cm2 for the step and the noise
alter vint dc = $high
alter vintb dc = 0
alter vaos dc = 0
alter vaosb dc = $high
alter vcm dc = $high
alter vcmb dc = 0

* differential slew and settling after a 150 mV step at the gates
* 1 GH paths can stall the transient's first step, and 30 kH still leaves them open at the step's frequencies (resonance with am2 near 0.5 kHz)
alter ldcp = 3e4
alter ldcn = 3e4
alter ldcs = 3e4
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
noise v(outp,outn) vinjp dec 20 1 1k
let noise_uv_est = inoise_total*1e6

print noise_uv_est

.endc
.end
