* differential capacitor and second-order mechanics of the proof mass
* accel is the acceleration in units of position, positive towards e3
* position0 is the starting position
* the acceleration steps from accel to accel2 at time tswitch

.subckt sensor e1 mass e3 accel=0 position0=0 accel2=0 tswitch=1
.param c0={calpha/2}
* a bit-1 frame gives a mean force of kdelta whatever the mass level vcmi
.param kforce={2*kdelta/(vforce**2-2*vforce*vcmi)}

* gaps, charge conserving: i = c0 (1 +- p) dv/dt +- c0 v dp/dt
* dv/dt comes from a 1 nF copy of each gap voltage, because ddt() in a b source stalled the solver
cfix12 e1 mass {c0}
ediff12 diff12 0 e1 mass 1
vdiff12 diff12 diffc12 0
cdiff12 diffc12 0 1n
bgap12 e1 mass i=c0*(v(pos)*i(vdiff12)/1n+(v(e1)-v(mass))*omega0*v(vel))
cfix23 e3 mass {c0}
ediff23 diff23 0 e3 mass 1
vdiff23 diff23 diffc23 0
cdiff23 diffc23 0 1n
bgap23 e3 mass i=-c0*(v(pos)*i(vdiff23)/1n+(v(e3)-v(mass))*omega0*v(vel))

* position and scaled velocity (v / omega0) on 1 nF integrators
cpos pos 0 1n ic={position0}
bpos 0 pos i=1n*omega0*v(vel)
cvel vel 0 1n ic=0
bvel 0 vel i=1n*omega0*(kforce*((v(e1)-v(mass))**2-(v(e3)-v(mass))**2)-(time < tswitch ? accel : accel2)-v(pos)-2*damping*v(vel)+v(stop))

* end stop at abs(p) = 0.9, a spring 1000 times stiffer
bstop stop 0 v=-1000*(max(v(pos)-0.9,0)+min(v(pos)+0.9,0))
rstop stop 0 1meg

* pads
cpad1 e1 0 1p
cpad3 e3 0 1p
cpadm mass 0 0.5p
.ends sensor
