orpine input common-mode hold loop gain in the integration slot
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
* sparse solver, as in the ota benches
.options sparse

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

* the cmfb switches are held in cm2 for the whole run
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

* first integrator in its integration slot
xota sp sn outp outn cmo vbp vbpc vbnc vbn vdda 0 ota
xcmfb outp outn cmo cm1 cm1_b cm2 cm2_b vcmo vcmi vbp vdda 0 cmfb
xamp outn sp am1_array
xamn outp sn am1_array
xrefp vforce refcp cref1_array
xrefn vcmo refcn cref1_array
xsrp sp refcp on off vddd 0 tgate
xsrn sn refcn on off vddd 0 tgate
xsmp sp mass on off vddd 0 tgate
xsmn sn mass off on vddd 0 tgate
xsmcm vcmi mass off on vddd 0 tgate
c12 mass e1 417f
c23 mass e3 417f
cpad mass 0 0.5p
ve1 e1 0 0
ve3 e3 0 0
xaop outn aocp ao_array
xaon outp aocn ao_array
raocp aocp vcmi 1k
raocn aocn vcmi 1k
xwells sp sn refcp refcn aocp aocn vdda int1_wells
cwsp sp 0 40f
cwsn sn 0 40f
cwop outp 0 40f
cwon outn 0 40f

* hold amplifier driving, zeroing and reset switches open
xhamp sp sn hamp off on on off vcmi vcmo vforce vbp vbnc vdda vddd 0 cmhold_amp
xchp hch sp hold_array
xchn hch sn hold_array

* hold loop broken between the amplifier and the hold units
vinj hch hamp dc 0 ac 0
iinj 0 hch dc 0 ac 0

* floating plates get their operating point through 1 GH, as the switched circuit would leave them
edcp dcp 0 vol='v(outn) - {vcmo} + {vcmi}'
ldcp dcp sp 1g
edcn dcn 0 vol='v(outp) - {vcmo} + {vcmi}'
ldcn dcn sn 1g
edcs dcs 0 vol='(v(outp) + v(outn))/2 - {vcmo} + {vcmi}'
ldcs dcs xcmfb.sense 1g

* the zeroing store is left where the zeroing phase leaves it, with the amplifier as a diode,
* and the hold units are moved to the rest level through the injection source's dc value
lzero xhamp.zero hamp 1g

.control
set num_threads=1
op
let shift = v(xhamp.rest) - v(hamp)
alter vinj dc = shift
op
let drive_v = v(hamp)
let hold_v = v(hch)
let sum_cm = (v(sp) + v(sn))/2
print drive_v hold_v sum_cm

alter @vinj[acmag]=1
ac dec 20 100 1g
set voltage_run = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 100 1g
alter @iinj[acmag]=0

* loop gain from both injections (middlebrook)
let tv = -{$voltage_run}.v(hamp)/{$voltage_run}.v(hch)
let ti = i(vinj)/(1 - i(vinj))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac gain_db find loop_db at=100
meas ac ugf when loop_db=0 cross=last
meas ac phase_ugf find loop_ph when loop_db=0 cross=last
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
print gain_db ugf_mhz

* a margin outside 0 to 180 degrees means the loop measurement itself failed, so no figure is printed
if pm_deg > 0
  if pm_deg < 180
    print pm_deg
  end
end
.endc
.end
