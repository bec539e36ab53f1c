.subckt am2_array g ch
* 12 units, one side
x0 g ch gatecap
x1 g ch gatecap
x2 g ch gatecap
x3 g ch gatecap
x4 g ch gatecap
x5 g ch gatecap
x6 g ch gatecap
x7 g ch gatecap
x8 g ch gatecap
x9 g ch gatecap
x10 g ch gatecap
x11 g ch gatecap
.ends am2_array
