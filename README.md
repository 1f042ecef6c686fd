# intwake

intwake is an RF-harvesting wake-up macro for a battery-free sensor tag on SKY130. A 433 MHz
reader burst at -10 dBm charges a stored supply (VOUT) through a three-stage Dickson rectifier,
and a trimmed detector raises WAKE once VOUT crosses 1.20 V. The macro has no supply pin. The
first shunt device of the rectifier is threshold-compensated: a diode-connected replica sets a
gate voltage that a self-biased follower copies, through an RF-blocking RC, onto that device's
gate. The wake threshold is trimmed in production by a 4-bit successive-approximation search.

Every block is a hand-written SPICE subcircuit on the kit's devices, the trim search is
SystemVerilog, and the benches are ngspice decks and short Python scripts.

## 1. Block diagram

```
 50 ohm src -- L-match (Q 30) --RF--+------------ rect -----------+-- VOUT --+-- load
   (bench, off chip)                |  3-stage Dickson, lvt diodes |          +-- cstore 4 pF
                                    |  stage-1 shunt gate <- RC <- VB         +-- limiter <- VREF, ILIM, READY
                                    |                            ^            +-- iref -- VREF, IREP, ICMP, ILIM
                                    |   replica -- VREP -> follower           +-- divider <- TRIM[3:0], HYS
                                    |      ^ IREP (from iref)                 +-- wakecmp <- TAP, VREF, ICMP, TRST
                                    VSS                                             +--> WAKE, HYS, READY
```

The cells are listed in the table below, one file each under cells/.

| Cell | Ports | Contents |
|---|---|---|
| rect | RF VB VOUT VSS | Dickson of six diode-connected nfet_01v8_lvt, MIM coupling and storage, RC from VB to the stage-1 shunt gate |
| replica | VREP VSS | diode-connected nfet_01v8_lvt with the shunt device's length |
| follower | VOUT IN OUT VSS | self-biased PMOS-input five-transistor OTA as a unity-gain follower |
| iref | VOUT VREF IREP ICMP ILIM VSS | degenerated beta-multiplier reference with start-up, VREF near 0.69 V and three current outputs |
| limiter | VOUT VREF ILIM READY VSS | regulating clamp referred to VREF, start-up clamp while READY is low, fast path while READY is high |
| divider | VOUT TAP TRIM3 TRIM2 TRIM1 TRIM0 HYS VSS | 6 Mohm res_xhigh_po string, 16 taps through a switch tree, hysteresis segment |
| wakecmp | VOUT INP INM ICMP TRST WAKE HYS READY VSS | preamp, output stage and time-qualified READY |
| cstore | VOUT VSS | 4 pF of MIM |

cells/intwake.spice wires the leaves with their inter-block wire loads. rtl/trim_sar.sv is the
trim search.

## 2. Pins

The macro's pins are listed below. Logic levels are 0 and VOUT.

| Pin | Direction | Function |
|---|---|---|
| RF | input | RF from the L-match, referred to VSS |
| VOUT | output | stored supply, 0 to 1.95 V, forced to 1.20 V by the tester during trim |
| WAKE | output | wake flag, CMOS from VOUT |
| TRIM3..TRIM0 | input | threshold code, a higher code giving a higher threshold, strapped to VOUT or VSS in use |
| TRST | input | detector reset, high forces WAKE low and the divider to its rising state |
| VSS | ground | substrate and RF return |

## 3. Results

Every figure below comes from one run of `.ci/run` (which calls `signoff run` on each
configuration in signoff/) on a fresh clone of commit 70e1d34, with the three corners tt,
ss_cold and ff_hot. The replica and the follower are drawn, and the whole-macro benches run
their extracted netlists (section 6). Every other block is a schematic with junction areas and
estimated wire loads. The rectifier is not drawn yet, so the rows that the specification states
on the extracted core are judged with the rectifier as schematic. The table lists the worst value
over the corners and the corner where it lies.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, function_corners (WAKE rises once and stays high) | 1 | 1 | every corner | met |
| t_wake, RF on at -10 dBm to WAKE (us) | at most 2 | 1.642 | ss_cold (tt 1.426, ff_hot 1.257) | met |
| wake_clean, early WAKE pulses | 0 | 0 | every corner | met |
| vout_m10dbm, output at -10 dBm into 2 uA (V) | at least 1.35 | 1.436 | ff_hot (tt 1.556, ss_cold 1.651) | met |
| comp_benefit, compensated over grounded current | at least 1.3 | 1.092 | tt | out of reach |
| vth_trimmed, threshold after a 27 C trim (V) | 1.16 to 1.24 | 1.194 to 1.204 | corners, 0 to 70 C | met |
| vth_trimmed_mismatch, mean +- 3 sigma, 20 samples (V) | 1.16 to 1.24 | 1.185 to 1.220 | tt, 0 to 70 C | met |
| vth_untrimmed, code 8 (V, reported) | none | 1.165 to 1.233 | corners, 0 to 70 C | measured |
| vth_untrimmed_mismatch, mean +- 3 sigma (V, reported) | none | 1.146 to 1.249 | tt, 0 to 70 C | measured |
| hysteresis (mV) | at least 50 | 65.0 | ff_hot 70 C | met |
| limiter, highest output at 0 dBm (V) | at most 1.95 | 1.762 | ss_cold | met |
| own_current at 1.20 V (uA) | at most 1.8 | 1.229 | tt | met |
| model_startup (%) | at most 15 | none | tt | not built |
| follower_pm (deg) | at least 60 | 91.3 | ss_cold | met |
| ref_startup (us) | at most 1.0 | 0.951 | ss_cold | met |
| follower_startup (us) | at most 2.0 | 1.381 | ss_cold | met |
| limiter_pm (deg) | at least 45 | 57.2 | ss_cold | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0 | logic | met |
| flow_violations, slack_slow, slack_fast (ns) | 0, at least 0 | 0, 4.535, 0.257 | flow | met |
| wake_m18dbm (stretch) | 1 | 0 | tt | missed |
| pce, into 100 kohm at -10 dBm (%, stretch) | at least 20 | 13.1 | tt | missed |

The project's own rows, from the design review, are listed next.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| false_wake_bursts, WAKE edges below the trimmed window | 0 | 0 | ss_cold, ff_hot | met |
| pump_node_min, stage-1 pump node at 0 dBm (V) | at least -0.3 | -0.709 | ss_cold | missed |
| device_voltage_max, rectifier junctions and gates at 0 dBm (V) | at most 1.95 | 1.846 | ss_cold | met |
| limiter_step, -10 to 0 dBm step with READY high (V) | at most 1.95 | 1.759 | ss_cold | met |
| limiter_leak_ff, regulating clamp at 1.45 V (uA) | at most 5 | 0.530 | ff_hot | met |
| limiter_sink_ss, 200 uA point of the regulating clamp (V) | at most 1.90 | 1.797 | ss_cold | met |
| startup_clamp_leak_ff, start-up clamp at 1.25 V (uA) | at most 2 | 1.611 | ff_hot | met |
| startup_clamp_sink_ss, 200 uA point of the start-up clamp (V) | at most 1.90 | 1.824 | ss_cold | met |
| replica_voltage, extracted replica at 50 nA (V) | 0.2 to 0.5 | 0.231 | ff_hot | met |
| follower_offset, extracted follower (mV) | -10 to 10 | 1.79 | ss_cold | met |

The planted faults (the limiter sense-divider swap, the logic range-flag slip and the replica
drawn at L 0.18 um) were all caught. The run ended SIGNOFF PASS for replica and follower and
SIGNOFF OPEN for intwake, and its wall time was 1,364 s on 8 cores. The trim ramps and the sens
bench are not yet shortened, so the CPU time stays near the first cut's 140 CPU-minutes
(cpu-budget in signoff/pending).

### 3.1 Wake-time budget

The wake bench records VOUT, READY, WAKE, VREF and VB, and splits the wake time as listed below
(`signoff sim signoff/intwake.toml wake --corner CORNER`, commit e11d9a7, schematic). Times run
from the envelope's 50% point, and READY and WAKE are read as logic levels of VOUT.

| Corner | Code | VOUT at 1.20 V (us) | READY (us) | WAKE (us) | VOUT at READY (V) | VOUT at 6 us (V) | VREF (V) | VB (V) |
|---|---|---|---|---|---|---|---|---|
| tt      | 8  | 0.691 | 0.848 | 1.419 | 1.375 | 1.556 | 0.704 | 0.357 |
| ss_cold | 6  | 0.790 | 1.228 | 1.634 | 1.592 | 1.651 | 0.723 | 0.432 |
| ff_hot  | 10 | 0.626 | 0.605 | 1.252 | 1.163 | 1.436 | 0.691 | 0.255 |

WAKE follows READY by 0.4 to 0.65 us, so neither the threshold crossing nor READY alone sets the
wake time. At ff_hot VOUT is still rising at 6 us, because the start-up clamp is released slowly
after READY, so vout_m10dbm there is read on a rising output.

### 3.2 Gate RC and reference start-up

Two tail devices in the follower bring the shunt-gate time constant to 0.267 us at ss_cold
(stab, fol_tau_us), within the 0.3 us of the design, and follower_startup to 0.756 us with the
follower as schematic (1.381 us on the extracted follower at commit 70e1d34). On the
ss_cold start-up ramp the reference current is within 5% of its final value at 4.00 us, with
VOUT at 0.957 V, below the 1.10 V by which it must have settled (startup bench, both at
commit e11d9a7).

The p-well and deep n-well diodes of the rectifier move the wake bench by little. With them,
t_wake was 1.411 us and VOUT 1.559 V at tt, and without them 1.406 us and 1.552 V
(`signoff sim signoff/intwake.toml wake --corner tt` on commit db47868, once as committed and
once with the rectifier's XJ diodes removed). The schematic keeps them until the rectifier is
drawn.

### 3.3 Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges with
`make crossings` (commit e11d9a7, schematic). The corners are ss_cold, ff_hot_low (ff, 70 C,
VOUT forced to 1.10 V), ss_passives_low (ss, 27 C, resistors and capacitors low) and
ff_passives_high (ff, 27 C, resistors and capacitors high). The figures are listed below.

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ref_startup, worst of step and ramp (us) | 0.951 | 0.362 | 0.626 | 0.748 |
| VOUT when the reference is ready on the ramp (V) | 0.957 | 1.069 | 1.068 | 0.990 |
| follower_startup (us) | 0.756 | 0.467 | 0.826 | 0.673 |
| follower phase margin (deg) | 93.3 | 94.5 | 90.5 | 102.5 |
| limiter phase margin, worst (deg) | 57.2 | 88.7 | 63.4 | 67.3 |
| start-up clamp at 1.25 V (uA) | 0.366 | 1.611 | 0.541 | 0.528 |
| start-up clamp 200 uA point (V) | 1.824 | 1.557 | 1.788 | 1.632 |
| regulating clamp at 1.45 V (uA) | 0.049 | 0.530 | 0.072 | 0.136 |
| regulating clamp 200 uA point (V) | 1.797 | 1.721 | 1.846 | 1.660 |
| highest VOUT in the 200 uA handover (V) | 1.827 | 1.763 | **1.977** | 1.701 |
| own current (uA) | 0.877 | 2.024 | 1.173 | 1.411 |
| compensation ratio at -15 dBm | 1.122 | 1.050 | 1.116 | 1.066 |

The trim bench was run at 27 C at the crossings that move the untrimmed threshold most, with
the same command (mismatch samples left out). Every search ended inside the range, and the
results are listed below.

| Corner | Code | Untrimmed threshold (V) | Trimmed rising threshold (V) | Hysteresis (mV) |
|---|---|---|---|---|
| sf               | 13 | 1.131 | 1.204 | 86.9 |
| fs               | 4  | 1.262 | 1.196 | 72.2 |
| ss_passives_low  | 4  | 1.264 | 1.198 | 83.6 |
| ff_passives_high | 12 | 1.138 | 1.197 | 82.1 |
| ff_hot_low       | 10 | 1.170 | 1.200 | 77.9 |

sf and fs lie three and four codes from the ends of the range, while 3 sigma of mismatch spans
about four codes, so the span does not yet hold process skew and mismatch together (trim-span in
signoff/pending).

The handover from the start-up clamp to the regulating clamp passes 1.95 V at ss_passives_low,
and that case is open in signoff/pending. The own current exceeds 1.8 uA only at ff_hot_low, a
case outside the typical corner where the specification states it.

### 3.4 Open items

The open items are listed in signoff/pending. comp_benefit is recorded as out of reach with
three attempt records (doc/attempts), because a power-limited rectifier with one compensated
device of six cannot gain 30% in current. The benefit bench prints the absorbed and delivered
powers of both rectifiers on every run, for example 18.3 and 5.13 uW against 17.3 and 4.58 uW at
ss_cold (commit e11d9a7). The stage-1 pump node reaches -0.71 V at 0 dBm because VB is still
0 V during start-up, and settles at -0.38 V at tt with READY high. Stage 3's p-well is
forward-biased into the deep n-well by up to 0.72 V at 0 dBm and 0.65 V at -10 dBm at tt. The
trim span against process skew and mismatch, the drawn rectifier, the Python model and its
planted fault are not done yet.

## 4. Set-up

The project needs `signoff`, the sign-off command of this machine, and only its last line
SIGNOFF PASS means signed off (SIGNOFF OPEN means that every failure is on signoff/pending). It
also needs ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenROAD with its flow scripts in
$FLOW_HOME, Magic, Netgen and KLayout, the SKY130 PDK under $PDK_ROOT, and Python 3 with numpy,
scipy, pytest and matplotlib. `.ci/run` installs the Python packages and the Debian packages it uses.

The typical wake bench (a trim at 27 C, then a -10 dBm burst on the whole macro) runs and prints
its figures with:

```
make all && signoff sim signoff/intwake.toml wake --corner tt
```

The tests run with:

```
make test
```

CI (`.ci/run`) builds the trim logic and the drawn cells (`make all`, which runs `make layout`), runs `make test`, then `signoff run` on each configuration
in signoff/, and prints signoff/pending.

## 5. Verification

The benches are declared in signoff/intwake.toml. Each runs at tt, ss_cold (ss, 0 C, resistors
and capacitors high) and ff_hot (ff, 70 C, resistors and capacitors low) unless its rows name
fewer corners.

| Bench | Kind | What it runs |
|---|---|---|
| wake | command | trim at 27 C through d_cosim, then a -10 dBm burst on the whole macro from zero state |
| sens | command | the same at -18 dBm |
| bursts | command | trim, VOUT forced through an ending burst and a stall at 1.12 V, then three -10 dBm bursts with gaps |
| trim | command | trim at 27 C, then threshold ramps at 0, 27 and 70 C, with 20 mismatch samples at tt |
| benefit | deck | rect, replica, follower and iref at -15 dBm into 1.20 V, follower driving or grounded |
| limit | deck | whole macro at 0 dBm from zero state, and a step from -10 to 0 dBm once settled |
| limdc | deck | the limiter's DC points with VOUT forced |
| iq | deck | own current at 1.20 V with RF off, approached from below and above |
| stab | deck | loop gain of the follower and of the limiter's regulating loop |
| startup | deck | reference and follower from zero state, fast step and slow ramp |
| pce | deck | efficiency into 100 kohm at -10 dBm |
| logic | command | self-checking bench of the trim search and a reset test in Icarus |
| flow | command | the stock OpenROAD flow on sky130hd for the trim logic, slow and fast corners, 5% derate |
| replica_cell | deck | the extracted replica alone at 50 nA (signoff/replica.toml) |
| follower_cell | deck | the extracted follower alone with the gate filter as load (signoff/follower.toml) |

`make crossings` runs the block benches and the trim at the crossing corners of
signoff/crossings/intwake.toml, outside CI.

Design failures met on the way are kept in doc/failures.md, and the design review table in
doc/design_review.rst.

## 6. Layout

The replica and the follower are drawn by layout/core.tcl in Magic from the kit's device
generators, with the wiring as explicit rectangles and every port labelled on metal. `make
layout` writes build/layout/replica.gds and build/layout/follower.gds. The replica is one
nfet_01v8_lvt of six 2.5 um fingers at L 0.15 um, the finger width and length of the stage-1
shunt device, whose end fingers are shorted dummies. The follower's tail pair forms one
two-finger device, its input pair is interdigitated as IN IN OUT OUT OUT OUT IN IN between two
dummies, and its mirror as D M M D between two dummies. The cells are plotted below (doc/core_layout.png, drawn by doc/plot_layout.py
from `make layout` at commit 55c03ae).

![replica and follower](doc/core_layout.png)

Each drawn cell has a configuration of kind analog (signoff/replica.toml, signoff/follower.toml)
at tt, ss_cold and ff_hot, which requires zero DRC errors in the kit's KLayout deck and Magic's
rules, an LVS match, and one row of its own on the extracted cell. Their results are listed
below.

| Cell | Area (um2) | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| replica  | 19.9  | replica_voltage, VREP at 50 nA (V)            | 0.2 to 0.5   | 0.231 (0.441 at the other end) | ff_hot (ss_cold) |
| follower | 383.1 | follower_offset, OUT against IN near 0.35 V (mV) | -10 to 10 | 1.79 | ss_cold |

The planted layout fault (tests/faults/replica_length.patch) draws the replica at L 0.18 um, and
the replica's LVS refuses it. In signoff/intwake.toml the two cells carry their layouts with
parasitics "c", so every whole-macro bench runs their extracted netlists, and the schematics no
longer carry wire loads. The rectifier is not drawn yet, so the rows that the specification
states on the extracted core are judged with the rectifier as schematic.
