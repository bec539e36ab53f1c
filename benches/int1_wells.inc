* p-well to deep n-well junctions of the first integrator's arrays, estimated at 25 fF a unit
* (1.6 V reverse bias); the cell itself carries none, so the benches place them on its nets
.subckt int1_wells sump sumn refcp refcn aocp aocn dnw
cjsump sump dnw 1550f
cjsumn sumn dnw 1550f
cjrefcp refcp dnw 100f
cjrefcn refcn dnw 100f
cjaocp aocp dnw 175f
cjaocn aocn dnw 175f
.ends int1_wells
