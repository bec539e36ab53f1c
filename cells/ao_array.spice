.subckt ao_array g ch
* 7 units, one side, ao/am1 = 1/8
x0 g ch gatecap
x1 g ch gatecap
x2 g ch gatecap
x3 g ch gatecap
x4 g ch gatecap
x5 g ch gatecap
x6 g ch gatecap
.ends ao_array
