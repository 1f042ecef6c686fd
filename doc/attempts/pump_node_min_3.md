# pump_node_min, attempt 3: native-diode gate pump and a smaller gate filter

## Change

Attempt 2 with native (nvt, 3.3 V) devices as the doubler's diodes, W 10 um at L 0.6 um,
whose thresholds near zero let the pump act from the first RF cycles, a 0.8 pF XCP, and CG
cut from 0.5 to 0.13 pF so that the pump can charge it in time (commit 61476a6, reverted in
cd8ca25).

## Result

Runs as in attempt 1 (`signoff sim signoff/intwake.toml limit --corner C` and `signoff sim
signoff/intwake.toml wake --corner tt`, rect's schematic).

| Run | pump_min_v, tt (V) | pump_min_v, ss_cold (V) | wake at -10 dBm, tt |
|---|---|---|---|
| 6def2f0, schematic of rect | -0.674 | -0.702 | t_wake 1.610 us, VOUT 1.490 V |
| 61476a6, schematic of rect | -0.343 | -0.374 | no WAKE, VOUT 0.561 V |

This is the best figure of the three attempts, -0.343 V at tt, still short of -0.3 V, and it
costs the function: at -10 dBm VOUT stops at 0.561 V and WAKE never rises. The pump lifts G1
at -10 dBm as well, and a shunt device biased nearer its threshold conducts on the positive
half-cycles too (the node voltages of that run were not recorded; this is the analysis).

## Why -0.3 V during start-up is out of reach

The specification's part is the settled node: with VB settled, the node stays above -0.3 V
(-0.359 to -0.418 V with READY high, in the CI run of d41c17d, which is the figure that the
row's start-up minimum hides). During start-up VB is 0 V because nothing is biased before VOUT
powers the follower (Architecture, section 4.7). A gate bias that appears before VOUT can only
come from the RF itself, and it then grows with the RF at every power: at 0 dBm it must lift
G1 by some 0.3 V within the first cycles, while at -10 dBm, where the pump node swings about
three times less, the same bias must stay well below the shunt's threshold or the shunt
device eats the rectified current. A pump that rises with the RF amplitude cannot give both,
and attempt 3 shows the trade at both ends: -0.343 V at 0 dBm with no WAKE at -10 dBm. The
stage-1 devices sit inside a p+ ring to VSS and an n-well ring on VOUT that collect the charge
injected while the node clamps (Architecture, section 4.7), and the clamp lasts only the first
microsecond of a 0 dBm start.
