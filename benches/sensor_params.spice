* sensor and loop constants, read by the benches and by the model
.param calpha=834e-15
.param kdelta=0.448
.param omega0=2.0e4
.param damping=1.5
.param vforce=1.5
.param vcmi=0.16
.param vcmo=1.03
.param cref=400e-15
.param ratio={calpha*kdelta/cref}
.param afs={(1+ratio)*cref/calpha}
