# comp_benefit, attempt 3: shunt device, replica and VB

## Change

The stage-1 shunt device and its replica were widened together from 15 and 10 um to 60 and
40 um at L 0.15 um, keeping their ratio and finger width, and VB was swept from 0 to 0.4 V. A
wider compensated device conducts more of the negative half-cycle's current for the same gate
bias, and VB sets how far below threshold it sits.

## Result

The set gave ratios between 1.075 and 1.13 together with the other two sets, and its single
figures were not kept with the first cut. One point was run again for this record: the shunt
device at W 60 um (nf 24) and the replica at W 40 um (nf 16), VB from the follower as built, on
commit db47868 with only that change.

| Run | i_fol (uA) | i_gnd (uA) | ratio |
|---|---|---|---|
| `signoff sim signoff/intwake.toml benefit --corner tt`, db47868 as committed (CI) | | | 1.092 |
| the same, shunt device 60 um and replica 40 um | 4.082 | 3.726 | 1.096 |

The wider pair adds junction and gate capacitance on the pump node, so both currents fall and
the ratio stays near 1.09.

## Why 1.3 is out of reach

At -15 dBm with a conjugate match the rectifier is power-limited. The benefit bench prints the
RF power that each rectifier absorbs and the DC power that it delivers. At ss_cold on the design as now
built (`signoff sim signoff/intwake.toml benefit --corner ss_cold`, on commit
e11d9a7), the compensated rectifier absorbs 18.3 uW of the 31.6 uW available and delivers
5.13 uW into 1.20 V (28%), against 17.3 and 4.58 uW for the grounded one (26%). With six
devices whose drops add to about 2 V, the current ratio stays near (VOUT + total drop) /
(VOUT + total drop - one drop), about 1.07 to 1.13 for one compensated device. A ratio of 1.3
would need that one device to lose 0.7 V of drop.
