# pump_node_min, attempt 1: start-up bias of the shunt gate from S1

## Change

A 1 Mohm resistor (res_xhigh_po, W 0.35 um, L 137 um) from the stage-1 output S1 to the
shunt gate G1 (commit 70a6723, reverted in 9039047). Until VOUT powers the follower, VB is 0 V
and G1 sits at 0 V through RG, so the shunt device conducts only once the pump node P1 falls a
threshold below VSS, and the node then clamps on the device and on its drain junction near
-0.7 V (Architecture, section 4.7). S1 charges on the first RF cycles, so the resistor was
meant to lift G1 toward a threshold before the follower runs.

## Result

Each run is `signoff sim signoff/intwake.toml limit --corner C` on the named commit, with the
rect entry taken out of the copy's [[cell]] list, so that rect's schematic is simulated: the
change is not drawn, and the base is run the same way.

| Run | pump_min_v, tt (V) | pump_min_v, ss_cold (V) |
|---|---|---|
| 6def2f0, schematic of rect | -0.674 | -0.702 |
| 70a6723, schematic of rect | -0.674 | -0.702 |

The node did not move. By analysis, RG (49 kohm) to VB, which the unpowered follower holds near 0 V, and
CG (0.5 pF) divide the resistor's current down: 1 Mohm against 49 kohm lifts G1 by under 5%
of S1, some 20 to 40 mV while the envelope rises, far below a threshold.
