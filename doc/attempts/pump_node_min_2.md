# pump_node_min, attempt 2: gate pump from P1 onto the shunt gate

## Change

A diode doubler from the pump node P1 onto the shunt gate G1 (commit 210d982, reverted in
32caa6b): a 0.2 pF MIM capacitor XCP from P1 to a node NP, a diode-connected lvt device
XDP1 from VSS to NP and a second, XDP2, from NP to G1, with a diode-connected device XDC from
G1 to VSS to hold G1 near a threshold at the 0 dBm pump current (about 10 nA at VB when
settled). P1 swings with the RF before VOUT is up, so the doubler was meant to lift G1 before
the follower runs.

## Result

Runs as in attempt 1 (`signoff sim signoff/intwake.toml limit --corner C`, rect's schematic).

| Run | pump_min_v, tt (V) | pump_min_v, ss_cold (V) |
|---|---|---|
| 6def2f0, schematic of rect | -0.674 | -0.702 |
| 210d982, schematic of rect | -0.632 | -0.672 |

The node rose by 30 to 40 mV. By analysis, the lvt diodes need 0.3 to 0.4 V of forward drop each, so the
doubler gives G1 little until P1 swings well over a volt, which at 0 dBm happens only after
the node has already clamped on the first negative half-cycles; and the 0.5 pF of CG, which
keeps the RF off G1, takes the pump's charge a cycle at a time.
