.subckt cref2_array g ch
* 1 unit, one side, qref2 = qref/4 so that c = 2a
x0 g ch gatecap
.ends cref2_array
