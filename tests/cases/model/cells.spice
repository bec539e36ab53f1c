* assembly case: the netlist provides the unit and cref1's array, not am1's
.subckt gatecap g ch
.ends gatecap
.subckt cref1_array g ch
.ends cref1_array
