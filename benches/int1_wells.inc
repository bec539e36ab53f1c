.subckt int1_wells sump sumn refcp refcn aocp aocn dnw unit=25f
* p-well to deep n-well junctions of the first integrator's units, 25 fF a unit from the kit's
* diode at 1.6 V reverse bias; the schematic carries none, and the extracted block carries only
* Magic's 8.4 fF a unit (area rule, no sidewall), so benches of the drawn block pass the rest
cjsump sump dnw {62*unit}
cjsumn sumn dnw {62*unit}
cjrefcp refcp dnw {4*unit}
cjrefcn refcn dnw {4*unit}
cjaocp aocp dnw {7*unit}
cjaocn aocn dnw {7*unit}
.ends int1_wells
