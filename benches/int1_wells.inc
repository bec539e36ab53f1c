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

* the same junctions on the drawn block: its extraction carries Magic's area term, 8.4 fF a unit
* (519 fF on each summing node), so only the rest of the 25 fF is added here; the cmfb's sense node
* has two units and each of its refresh channels one
.subckt int1_wells_drawn sump sumn refcp refcn aocp aocn sense crcp crcn dnw
cjsump sump dnw 1031f
cjsumn sumn dnw 1031f
cjrefcp refcp dnw 66f
cjrefcn refcn dnw 66f
cjaocp aocp dnw 115f
cjaocn aocn dnw 115f
cjsense sense dnw 33f
cjcrcp crcp dnw 17f
cjcrcn crcn dnw 17f
.ends int1_wells_drawn

* the second integrator's junctions on its drawn block, 25 fF a unit less the 8.4 fF of Magic's area
* term that its extraction carries (the same unit and island as the first integrator's): 12 units on
* each summing node, one on each cref2 channel, four on the cmfb's sense node (its two sense units and
* the two load units) and one on each of its refresh channels
.subckt int2_wells_drawn sump sumn refcp refcn sense crcp crcn dnw
cjsump sump dnw 199f
cjsumn sumn dnw 199f
cjrefcp refcp dnw 17f
cjrefcn refcn dnw 17f
cjsense sense dnw 66f
cjcrcp crcp dnw 17f
cjcrcn crcn dnw 17f
.ends int2_wells_drawn
