.subckt cref1_array g ch
* 4 units, one side
x0 g ch gatecap
x1 g ch gatecap
x2 g ch gatecap
x3 g ch gatecap
.ends cref1_array
