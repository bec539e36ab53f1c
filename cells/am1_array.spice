.subckt am1_array g ch
* 56 units, one side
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
x12 g ch gatecap
x13 g ch gatecap
x14 g ch gatecap
x15 g ch gatecap
x16 g ch gatecap
x17 g ch gatecap
x18 g ch gatecap
x19 g ch gatecap
x20 g ch gatecap
x21 g ch gatecap
x22 g ch gatecap
x23 g ch gatecap
x24 g ch gatecap
x25 g ch gatecap
x26 g ch gatecap
x27 g ch gatecap
x28 g ch gatecap
x29 g ch gatecap
x30 g ch gatecap
x31 g ch gatecap
x32 g ch gatecap
x33 g ch gatecap
x34 g ch gatecap
x35 g ch gatecap
x36 g ch gatecap
x37 g ch gatecap
x38 g ch gatecap
x39 g ch gatecap
x40 g ch gatecap
x41 g ch gatecap
x42 g ch gatecap
x43 g ch gatecap
x44 g ch gatecap
x45 g ch gatecap
x46 g ch gatecap
x47 g ch gatecap
x48 g ch gatecap
x49 g ch gatecap
x50 g ch gatecap
x51 g ch gatecap
x52 g ch gatecap
x53 g ch gatecap
x54 g ch gatecap
x55 g ch gatecap
.ends am1_array
