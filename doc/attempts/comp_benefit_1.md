# comp_benefit, attempt 1: series devices

## Change

The five series and diode devices of the rectifier (XMD1, XMS2, XMD2, XMS3, XMD3) were moved
away from W 8 um at L 0.35 um. This set covered L from 0.15 to 1.0 um and W from 1 to 20 um,
with the stage-1 shunt device, its replica and the capacitors as in the first cut. A lower drop
in the series chain leaves a larger share of the total drop to the compensated shunt device,
which is what the ratio needs.

## Result

The set gave ratios between 1.075 and 1.13, the best of all three sets at 1.13. Its single
figures were not kept with the first cut, so one point was run again for this record: every
series device at L 0.15 um and W 8 um, on commit db47868 with only that change.

| Run | i_fol (uA) | i_gnd (uA) | ratio |
|---|---|---|---|
| `signoff sim signoff/intwake.toml benefit --corner tt`, db47868 as committed (CI) | | | 1.092 |
| the same, series devices at L 0.15 um | 4.251 | 3.854 | 1.103 |

L 0.15 um raises both currents by about the same share, so the ratio moves by 1%. The lvt
model's reverse short-channel effect makes the short devices weaker at 0.45 V, which is why the
first cut keeps L 0.35 um.
