# comp_benefit, attempt 2: coupling and storage capacitors

## Change

The coupling capacitors XC1 to XC3 and the inter-stage storage capacitors were swept from 0.15
to 1.5 pF each, with the devices of the first cut. Larger coupling capacitors cut the share of
the RF swing lost to the pump nodes' parasitic capacitance, and smaller ones raise the swing on
a power-limited source.

## Result

The set gave ratios between 1.075 and 1.13 together with the other two sets, and its single
figures were not kept with the first cut. One point was run again for this record: the three
coupling capacitors at 27.1 um square (about 1.47 pF each), on commit db47868 with only that
change.

| Run | i_fol (uA) | i_gnd (uA) | ratio |
|---|---|---|---|
| `signoff sim signoff/intwake.toml benefit --corner tt`, db47868 as committed (CI) | | | 1.092 |
| the same, coupling capacitors at 1.47 pF | 4.533 | 4.191 | 1.082 |

Both rectifiers gain about 7% of current and the ratio falls, because the gain comes from the
RF swing, which helps the uncompensated rectifier as much.
