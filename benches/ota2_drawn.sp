ota2 in the drawn second integrator, in each of its switch states
.param vdd=1.8 vddd=1.8
.include sensor_params.spice
* the default gmin, because at 1e-15 the operating point of the sampling states fell back to a transient
* one; the deck runs no transient
.options sparse
.include int1_wells.inc

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vcmi_src vcmi_s 0 {vcmi}
rcmi vcmi_s vcmi 50
vcmo_src vcmo_s 0 {vcmo}
rcmo vcmo_s vcmo 50
vforce_src vforce_s 0 {vforce}
rforce vforce_s vforce 50
iibias 0 ibias 10u
ribias ibias 0 10meg
xbias ibias vbp vbpc vbnc vbn vdda 0 bias

* switch levels, each through 1k; .control sets every state of the second integrator. The first
* integrator stays in reset with its outputs on vcmo, the mass on vcmi and its hold zeroing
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

* first integrator: ao's transfer (aotc, aotg) while integrating and its sampling (aosc, aosg) on ota1
xint1 mass out1p out1n sum2p sum2n vcmi vcmo vforce on off off on off on off on on off on off off on
+ aos aos_b aos aos_b int int_b int int_b on off cm2_b cm2 cm2 cm2_b vbp vbpc vbnc vbn vdda vddd 0 integrator1
xwells1 xint1.sump xint1.sumn xint1.refcp xint1.refcn xint1.aocp xint1.aocn xint1.sense xint1.crcp xint1.crcn vdda int1_wells_drawn
cmass mass 0 1p

* second integrator, cref2's channel on the summing nodes while integrating (r2i) and on vcmi otherwise
* (r2c), its gates as for bit 0, reset off; the ports after vss are the split nets
xint2 sum2p sum2n out2p out2n vcmi vcmo vforce int int_b int_b int on off off on off on
+ cm2_b cm2 cm2 cm2_b vbp vbpc vbnc vbn vdda vddd 0 cma cmo gp gn integrator2
xwells2 sum2p sum2n xint2.refcp xint2.refcn xint2.sense xint2.crcp xint2.crcn vdda int2_wells_drawn

* comparator with its clock low
xcomp out2p out2n cclk decision decision_b vddd 0 comparator
rcclk cclk 0 1k
cwdecision decision 0 10f
cwdecisionb decision_b 0 10f

* differential loop broken at the input pair's gates, the summing nodes on the first integrator's ao ports
vinjp gp sum2p dc 0 ac 0
vinjn gn sum2n dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* common-mode loop broken at the common-mode sinks' gates
vinjc cmo cma dc 0 ac 0
iinjc 0 cmo dc 0 ac 0

* top level wire loads
cwsum2p sum2p 0 40f
cwsum2n sum2n 0 40f
cwout2p out2p 0 20f
cwout2n out2n 0 20f

* floating plates get their operating point through 1 GH, as in the ota2 bench; ao's plates float
* while it is away, where 1 TOhm gives them their levels
edcp dcp 0 vol='v(out2n) - {vcmo} + {vcmi}'
ldcp dcp sum2p 1g
edcn dcn 0 vol='v(out2p) - {vcmo} + {vcmi}'
ldcn dcn sum2n 1g
edcs dcs 0 vol='(v(out2p) + v(out2n))/2 - {vcmo} + {vcmi}'
ldcs dcs xint2.sense 1g
rdaocp xint1.aocp vcmi 1t
rdaocn xint1.aocn vcmi 1t
rdaogp xint1.aogp vcmo 1t
rdaogn xint1.aogn vcmo 1t

.control
set num_threads=1
op
let out_cm = (v(out2p) + v(out2n))/2
print out_cm

* each state's figures; tools/states_post.py takes the worst of each over all six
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

    alter @vinjp[acmag]=0.5
    alter @vinjn[acmag]=-0.5
    ac dec 50 1 1g
    set voltage = $curplot
    alter @vinjp[acmag]=0
    alter @vinjn[acmag]=0
    alter @iinjp[acmag]=0.5
    alter @iinjn[acmag]=-0.5
    ac dec 50 1 1g
    set current = $curplot
    alter @iinjp[acmag]=0
    alter @iinjn[acmag]=0
    alter @vinjc[acmag]=1
    ac dec 50 1 1g
    set cm_voltage = $curplot
    alter @vinjc[acmag]=0
    alter @iinjc[acmag]=1
    ac dec 50 1 1g
    alter @iinjc[acmag]=0

    * middlebrook
    let tv = -({$voltage}.v(sum2p) - {$voltage}.v(sum2n))/({$voltage}.v(gp) - {$voltage}.v(gn))
    let idiff = {$current}.i(vinjp) - {$current}.i(vinjn)
    let ti = idiff/(1 - idiff)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let tvc = -{$cm_voltage}.v(cma)/{$cm_voltage}.v(cmo)
    let ti_c = i(vinjc)/(1 - i(vinjc))
    let loop_cm = (tvc*ti_c - 1)/(tvc + ti_c + 2)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    let loop_cm_db = db(loop_cm)
    let loop_cm_ph = 180/pi*cph(loop_cm)
    * each state's values start from figures that the checks below refuse, so a failed measurement prints no margin
    let phase_ugf = -180
    let cm_phase_ugf = -180
    meas ac ugf_{$slot}_{$half} when loop_db=0 fall=last
    meas ac phase_ugf_{$slot}_{$half} find loop_ph when loop_db=0 fall=last
    meas ac cm_ugf_{$slot}_{$half} when loop_cm_db=0 fall=last
    meas ac cm_phase_ugf_{$slot}_{$half} find loop_cm_ph when loop_cm_db=0 fall=last
    let phase_ugf = phase_ugf_{$slot}_{$half}
    let cm_phase_ugf = cm_phase_ugf_{$slot}_{$half}
    let pm_deg = 180 + phase_ugf - 360*floor((phase_ugf + 180)/360)
    let cm_pm_deg = 180 + cm_phase_ugf - 360*floor((cm_phase_ugf + 180)/360)

    * a margin outside 0 to 180 degrees means the loop measurement itself failed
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
.endc
.end
