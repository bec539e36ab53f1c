orpine gate-capacitor arrays, charge against gate-to-channel voltage
.options method=gear
.include ../../benches/sensor_params.spice

* channel reference
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 5
ccmi vcmi 0 200p

* gates ramp from 0.45 to 1.55 V above vcmi in 40 us, each through its own 1 kohm
vramp ramp_src 0 pwl(0 {vcmi+0.45} 1u {vcmi+0.45} 41u {vcmi+1.55} 42u {vcmi+1.55})
rramp ramp_src ramp 5

* each half's channel plate is held on vcmi through an ammeter whose charge goes on 1 pF (1 V a pC),
* because summing the sampled current missed 2% of the charge in the qref bench

* am1, 56 units, both halves
rgam1p ramp g_am1p 1k
xam1p g_am1p c_am1p am1_array
vqam1p vcmi c_am1p 0
fqam1p 0 q_am1p vqam1p 1
cqam1p q_am1p 0 1p
rqam1p q_am1p 0 1t
rgam1n ramp g_am1n 1k
xam1n g_am1n c_am1n am1_array
vqam1n vcmi c_am1n 0
fqam1n 0 q_am1n vqam1n 1
cqam1n q_am1n 0 1p
rqam1n q_am1n 0 1t

* ao, 7 units, both halves
rgaop ramp g_aop 1k
xaop g_aop c_aop ao_array
vqaop vcmi c_aop 0
fqaop 0 q_aop vqaop 1
cqaop q_aop 0 1p
rqaop q_aop 0 1t
rgaon ramp g_aon 1k
xaon g_aon c_aon ao_array
vqaon vcmi c_aon 0
fqaon 0 q_aon vqaon 1
cqaon q_aon 0 1p
rqaon q_aon 0 1t

* cref1, 4 units, both halves
rgcref1p ramp g_cref1p 1k
xcref1p g_cref1p c_cref1p cref1_array
vqcref1p vcmi c_cref1p 0
fqcref1p 0 q_cref1p vqcref1p 1
cqcref1p q_cref1p 0 1p
rqcref1p q_cref1p 0 1t
rgcref1n ramp g_cref1n 1k
xcref1n g_cref1n c_cref1n cref1_array
vqcref1n vcmi c_cref1n 0
fqcref1n 0 q_cref1n vqcref1n 1
cqcref1n q_cref1n 0 1p
rqcref1n q_cref1n 0 1t

* am2, 12 units, both halves
rgam2p ramp g_am2p 1k
xam2p g_am2p c_am2p am2_array
vqam2p vcmi c_am2p 0
fqam2p 0 q_am2p vqam2p 1
cqam2p q_am2p 0 1p
rqam2p q_am2p 0 1t
rgam2n ramp g_am2n 1k
xam2n g_am2n c_am2n am2_array
vqam2n vcmi c_am2n 0
fqam2n 0 q_am2n vqam2n 1
cqam2n q_am2n 0 1p
rqam2n q_am2n 0 1t

* cref2, 1 unit, both halves
rgcref2p ramp g_cref2p 1k
xcref2p g_cref2p c_cref2p cref2_array
vqcref2p vcmi c_cref2p 0
fqcref2p 0 q_cref2p vqcref2p 1
cqcref2p q_cref2p 0 1p
rqcref2p q_cref2p 0 1t
rgcref2n ramp g_cref2n 1k
xcref2n g_cref2n c_cref2n cref2_array
vqcref2n vcmi c_cref2n 0
fqcref2n 0 q_cref2n vqcref2n 1
cqcref2n q_cref2n 0 1p
rqcref2n q_cref2n 0 1t

* hold, 6 units, from cmhold.spice, both halves
rgholdp ramp g_holdp 1k
xholdp g_holdp c_holdp hold_array
vqholdp vcmi c_holdp 0
fqholdp 0 q_holdp vqholdp 1
cqholdp q_holdp 0 1p
rqholdp q_holdp 0 1t
rgholdn ramp g_holdn 1k
xholdn g_holdn c_holdn hold_array
vqholdn vcmi c_holdn 0
fqholdn 0 q_holdn vqholdn 1
cqholdn q_holdn 0 1p
rqholdn q_holdn 0 1t

* the integrators start at zero; the ammeter currents at the operating point are below abstol,
* so 1 tohm alone leaves their nodes undetermined
.ic v(q_am1p)=0 v(q_am1n)=0 v(q_aop)=0 v(q_aon)=0 v(q_cref1p)=0 v(q_cref1n)=0
.ic v(q_am2p)=0 v(q_am2n)=0 v(q_cref2p)=0 v(q_cref2n)=0 v(q_holdp)=0 v(q_holdn)=0

* gate-to-channel voltage and ammeter charge of each half
.control
tran 20n 42u
wrdata cv.dat v(g_am1p,c_am1p) v(q_am1p) v(g_am1n,c_am1n) v(q_am1n) v(g_aop,c_aop) v(q_aop) v(g_aon,c_aon) v(q_aon) v(g_cref1p,c_cref1p) v(q_cref1p) v(g_cref1n,c_cref1n) v(q_cref1n) v(g_am2p,c_am2p) v(q_am2p) v(g_am2n,c_am2n) v(q_am2n) v(g_cref2p,c_cref2p) v(q_cref2p) v(g_cref2n,c_cref2n) v(q_cref2n) v(g_holdp,c_holdp) v(q_holdp) v(g_holdn,c_holdn) v(q_holdn)
.endc
.end
