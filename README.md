# intwake

intwake is an RF-harvesting wake-up macro for a battery-free sensor tag on SKY130. A 433 MHz
reader burst at -10 dBm charges a stored supply (VOUT) through a three-stage Dickson rectifier,
and a trimmed detector raises WAKE once VOUT crosses 1.20 V. The macro has no supply pin. The
first shunt device of the rectifier is threshold-compensated: a diode-connected replica sets a
gate voltage that a self-biased follower copies, through an RF-blocking RC, onto that device's
gate. The wake threshold is trimmed in production by a 4-bit successive-approximation search.

Every block is a hand-written SPICE subcircuit on the kit's devices, the trim search is
SystemVerilog, and the benches are ngspice decks and short Python scripts. A Python model of
the macro, fitted at each corner to simulations of its blocks, replays start-up and burst
trains, and a Python copy of the trim search runs against it.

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
| iref | VOUT VREF IREP ICMP ILIM VSS | degenerated beta-multiplier reference with start-up and collapse reset, VREF near 0.69 V and three current outputs |
| limiter | VOUT VREF ILIM READY VSS | regulating clamp referred to VREF, start-up clamp while READY is low, fast path while READY is high |
| divider | VOUT TAP TRIM3 TRIM2 TRIM1 TRIM0 HYS VSS | 6 Mohm res_xhigh_po string, 16 taps through a switch tree, hysteresis segment |
| wakecmp | VOUT INP INM ICMP TRST WAKE HYS READY VSS | preamp held in its "below" state until READY and while TRST is high, output stage and time-qualified READY |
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
| TRST | input | detector reset, high forces WAKE low, the comparator to its "below" state and the divider to its rising state |
| VSS | ground | substrate and RF return |

## 3. Results

Every figure of a circuit below comes from one run of `.ci/run` (which calls `signoff run` on
each configuration in signoff/) on a fresh clone of commit 26f1a19 with an empty HOME, on the
machine's eight cores, with the three corners tt, ss_cold and ff_hot, unless it names another
run. The model's figures come from the model bench of the same run (section 3.9), and its burst
trains from `make model-trains` on a fresh clone of commit 8bcfcdd (section 3.10), whose
reference lacks the third start-up path of section 3.1. The core (rectifier,
replica and follower) is drawn, and every bench that holds one of its cells runs the extracted
netlist with capacitance (section 6). The reference,
limiter, divider, comparator and storage capacitor are schematics with junction areas and
estimated wire loads. "Extracted core" in the table means that mix, and "schematic" a bench of
schematics alone. The table lists the worst value over the corners and the corner where it
lies.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_typical, function_corners (WAKE rises once and stays high) | 1 | 1 | every corner | extracted core | met |
| t_wake, RF on at -10 dBm to WAKE (us) | at most 2 | 1.765 | ss_cold (tt 1.298, ff_hot 0.994) | extracted core | met |
| wake_clean, early WAKE pulses | 0 | 0 | every corner | extracted core | met |
| vout_m10dbm, output at -10 dBm into 2 uA (V) | at least 1.35 | 1.410 | ff_hot (tt 1.540, ss_cold 1.645) | extracted core | met |
| comp_benefit, compensated over grounded current | at least 1.3 | 1.128 | tt | extracted core | out of reach |
| vth_trimmed, threshold after a 27 C trim (V) | 1.16 to 1.24 | 1.179 to 1.194 | corners, 0 to 70 C | extracted core | met |
| vth_trimmed_mismatch, mean +- 3 sigma, 20 samples (V) | 1.16 to 1.24 | 1.170 to 1.207 | tt, 0 to 70 C | extracted core | met |
| vth_untrimmed, code 8 (V, reported) | none | 1.180 to 1.205 | corners, 0 to 70 C | extracted core | measured |
| vth_untrimmed_mismatch, mean +- 3 sigma (V, reported) | none | 1.134 to 1.234 | tt, 0 to 70 C | extracted core | measured |
| hysteresis (mV) | at least 50 | 58.05 | ff_hot 27 C | extracted core | met |
| limiter, highest output at 0 dBm (V) | at most 1.95 | 1.756 | ss_cold | extracted core | met |
| own_current at 1.20 V (uA) | at most 1.8 | 1.648 | tt | extracted core | met |
| model_startup, model against transistor start-up at -10 dBm (%, section 3.9) | at most 15 | 3.02 | tt (ss_cold 2.73, ff_hot 3.81) | model against extracted core | met |
| follower_pm (deg) | at least 60 | 91.6 | ss_cold | extracted follower | met |
| ref_startup (us) | at most 1.0 | 0.501 | ss_cold | extracted core | met |
| follower_startup (us) | at most 2.0 | 1.246 | ss_cold | extracted core | met |
| limiter_pm (deg) | at least 45 | 50.9 | ss_cold | schematic | met |
| logic_bench, logic_reset (failures, unknown outputs) | 0 | 0 | logic | RTL | met |
| flow_violations, slack_slow, slack_fast (ns) | 0, at least 0 | 0, 4.535, 0.257 | flow | gate netlist | met |
| wake_m18dbm (stretch, from a preset VOUT of 1.10 V) | 1 | 0 | tt | extracted core | missed |
| pce, into 100 kohm at -10 dBm (%, stretch) | at least 20 | 12.7 | tt | extracted core | missed |

The project's own rows, from the design review, are listed next.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| false_wake_bursts, WAKE edges below the trimmed window | 0 | 0 | ss_cold and ff_hot | extracted core | met |
| rewake_t_wake, RF back on at -10 dBm after a 0.5 us burst and 5 us off, to WAKE (us, section 3.1) | at most 2 | 1.716 | ss_cold (tt 1.250, ff_hot 0.868) | extracted core | met |
| rewake_clean, WAKE pulses before the second burst's wake edge | 0 | 0 | every corner | extracted core | met |
| rewake_1u9_t_wake, the same after a 1.9 us gap (us, section 3.1) | at most 2 | 1.806 | ss_cold | extracted core | met |
| rewake_1u9_clean, early WAKE pulses after a 1.9 us gap | 0 | 0 | ss_cold | extracted core | met |
| rewake_2u15_t_wake, the same after a 2.15 us gap (us, section 3.1) | at most 2 | 1.868 | ss_cold | extracted core | met |
| rewake_2u15_clean, early WAKE pulses after a 2.15 us gap | 0 | 0 | ss_cold | extracted core | met |
| wake_fall_vout, VOUT when WAKE falls after the RF stops (V) | at least 1.00 | 1.015 | ff_hot (tt 1.030, ss_cold 1.021) | extracted core | met |
| vref_at_ready, VREF's error when READY rises (%) | at most 5 | 4.5 | ff_hot (tt 1.2, ss_cold 2.3) | extracted core | met |
| pump_node_min, stage-1 pump node at 0 dBm (V) | at least -0.3 | -0.709 | ss_cold | extracted core | out of reach |
| device_voltage_max, rectifier junctions and gates at 0 dBm (V) | at most 1.95 | 1.920 | ss_cold | extracted core | met |
| limiter_step, -10 to 0 dBm step with READY high (V) | at most 1.95 | 1.753 | ss_cold | extracted core | met |
| limiter_leak_ff, regulating clamp at 1.45 V (uA) | at most 5 | 0.526 | ff_hot | schematic | met |
| limiter_sink_ss, 200 uA point of the regulating clamp (V) | at most 1.90 | 1.738 | ss_cold | schematic | met |
| limiter_handover, 200 uA handover after READY (V) | at most 1.95 | 1.828 | tt | schematic | met |
| startup_clamp_leak_ff, start-up clamp at 1.25 V (uA) | at most 2 | 1.608 | ff_hot | schematic | met |
| startup_clamp_sink_ss, 200 uA point of the start-up clamp (V) | at most 1.90 | 1.824 | ss_cold | schematic | met |
| model_fit_residual, largest RMS residual of the model's block fits (%, section 3.9) | at most 15 | 13.29 | ss_cold (tt 6.75, ff_hot 6.44) | model against extracted core | met |
| rect_current, rectifier into 1.20 V at -10 dBm (uA) | at least 10 | 11.56 | ss_cold | extracted rect | met |
| replica_voltage, replica at 50 nA (V) | 0.2 to 0.5 | 0.231 | ff_hot | extracted replica | met |
| follower_offset, follower (mV) | -10 to 10 | 1.79 | ss_cold | extracted follower | met |

The planted faults (the limiter sense-divider swap, the logic range-flag slip, the reference's
ICMP and ILIM outputs swapped at the top level, and the replica drawn at L 0.18 um) were all
caught; the swapped outputs failed model_startup with 26.1% at tt (section 3.9). The run ended
SIGNOFF PASS for rect, replica and follower and SIGNOFF OPEN for intwake, with 212 tests
passed, and its wall time was 2,810 s, with the rewake gap sweep of section 3.1 running beside
it.

vth_trimmed_mismatch keeps 9.6 mV at its low end (tt, 0 C, mean less 3 sigma of 20 samples).
The comparator's preamp is held in its "below" state while TRST is high, so each trial of the
trim search decides from below (section 3.11). Over the 20 samples the trimmed threshold's sigma
is 4.9 to 5.5 mV against 13.8 to 16.5 mV untrimmed, and the codes run from 6 to 10.

The bursts bench gives no WAKE pulse at ss_cold or ff_hot, on the stall at 1.12 V after a decay
from 1.10 to 0.40 V, on the zero-state ramp to 1.00 V that stalls, or in the burst train (section
3.8, which also reads the train's vref_ready_err_pct of 73.9% at ff_hot). The limit bench stops at 4.5 us, while VOUT is still rising on the start-up clamp's release,
so the handover at the full 0 dBm current is judged by limiter_handover in limdc, which forces
200 uA.

### 3.1 Wake-time budget

The wake bench records VOUT, READY, WAKE, VREF and VB, and splits the wake time as listed below
(same CI run, extracted core). Times run from the envelope's 50% point, and READY and WAKE are
read as logic levels of VOUT. The start-up clamp's holding level is VOUT averaged from 0.8 to
1.8 us after READY.

| Corner | Code | VOUT at 1.20 V (us) | READY (us) | WAKE (us) | VOUT at READY (V) | Start-up clamp hold (V) | VOUT at 6 us (V) | VREF (V) | VREF peak (%) | VREF error at READY (%) | VB (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 8 | 0.679 | 1.260 | 1.298 | 1.492 | 1.518 | 1.540 | 0.702 | 2.1 | 1.2 | 0.356 |
| ss_cold | 8 | 0.769 | 1.742 | 1.765 | 1.624 | 1.640 | 1.645 | 0.700 | 10.3 | 2.3 | 0.436 |
| ff_hot  | 7 | 0.598 | 0.939 | 0.994 | 1.318 | 1.352 | 1.410 | 0.702 | 0.2 | 4.5 | 0.250 |

VREF peak is VREF's largest excursion above its settled value and VREF error at READY its
distance from it when READY rises. READY sets the wake time at every corner. WAKE follows it by
38, 23 and 56 ns at tt, ss_cold and ff_hot, the comparator's decision from its held "below"
state (section 3.8); in the CI run of commit 5331a8b, with no hold, it followed within 1 ns. At
ss_cold the margin to 2 us is 0.235 us. VREF's peak at ss_cold, 10.3% above its settled value,
comes from the third start-up path, which VREF itself stops (below); it has settled to 2.3% when
READY rises. The ready timer sets these times (section 3.8). At ff_hot
VOUT is held near 1.35 V by the start-up clamp until its release after READY, so vout_m10dbm
there is read on a rising output.

The wake times above and in the t_wake row of section 3 are without mismatch. With mismatch at
ss_cold some parts wake later than 2 us, and so fail the specification's wake time. The spread
is the ready timer's, whose current is half of ICMP through small subthreshold mirrors.

VOUT, WAKE and VREF at start-up at the three corners are plotted below (doc/plot_wake.py, from
the wake bench's records in the same CI run).

![start-up at -10 dBm](doc/wake.png)

The rewake bench runs the same trim, then a 0.5 us burst at -10 dBm from zero state, 5 us with
the RF off and the RF back on at -10 dBm for 2.5 us. The first burst lifts VOUT to 0.94, 0.85 and
1.05 V at tt, ss_cold and ff_hot, too little for WAKE, and the gap brings it back to 2 mV or
less. The benches rewake_1u9 and rewake_2u15 run the same with gaps of 1.9 and 2.15 us at
ss_cold, which end with VOUT at 0.130 and 0.057 V. The second burst's figures are listed below
(same CI run, extracted core), with times from the second envelope's 50% point.

| Corner | Code | First peak (V) | VOUT at 1.20 V (us) | READY (us) | WAKE (us) | VREF peak (%) | VREF error at READY (%) |
|---|---|---|---|---|---|---|---|
| tt      | 8 | 0.944 | 0.625 | 1.212 | 1.250 | 1.4 | 0.8 |
| ss_cold | 8 | 0.851 | 0.711 | 1.693 | 1.716 | 10.2 | 2.2 |
| ff_hot  | 7 | 1.046 | 0.577 | 0.812 | 0.868 | 0.1 | 1.6 |
| ss_cold, 1.9 us gap | 8 | 0.851 | 0.614 | 1.782 | 1.806 | 8.1 | 1.3 |
| ss_cold, 2.15 us gap | 8 | 0.851 | 0.651 | 1.844 | 1.868 | 10.1 | 1.3 |

After VOUT has collapsed between bursts, the core's gate node NB can still hold about 0.33 V at
ss_cold, and the two start-up paths that stop on NB read that as a running core. A third path
starts the core whatever NB and the start-up nodes hold when VOUT rises again: a node coupled
to VOUT's rise pulls the mirror's gate until VREF rises, and VREF, loaded by its resistors,
holds no charge over a gap. iref also keeps its collapse reset: it holds VOUT's peak on a node
of its own, and an inverter powered from that node raises a reset once VOUT is near VSS, which
empties NB and returns the start-up paths' nodes to VSS until VOUT passes about 0.6 V on the
next rise.

The gap after the 0.5 us burst was stepped from 1 to 3 us by 0.05 us at ss_cold (the bench
rewake_gap of signoff/crossings/intwake.toml, `signoff sim signoff/crossings/intwake.toml
rewake_gap --corner ss_cold -D gap=...` for each gap as `make rewake-sweep` runs it, tabled by
benches/rewake_sweep.py, extracted core), on commit 26f1a19 and, before the third path, on
commit 7abc395. With the third path the second wake came 1.580 to 1.868 us after the RF
returned, the latest after a 2.15 us gap, 0.10 us after the wake from zero state (1.765 us),
where the collapse reset has begun but not finished; before it, 2.008 to 2.199 us for gaps of
1.80 to 2.15 us. No gap gave an early WAKE pulse in either sweep. Some of the gaps are listed
below.

| Gap (us) | 1.00 | 1.30 | 1.60 | 1.75 | 1.80 | 1.90 | 2.00 | 2.10 | 2.15 | 2.20 | 2.30 | 2.50 | 3.00 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VOUT when the RF returns (V) | 0.433 | 0.326 | 0.226 | 0.178 | 0.162 | 0.130 | 0.099 | 0.070 | 0.057 | 0.045 | 0.028 | 0.011 | 0.003 |
| t_wake, commit 7abc395 (us) | 1.747 | 1.838 | 1.938 | 1.990 | 2.008 | 2.083 | 2.123 | 2.183 | 2.199 | 1.924 | 1.753 | 1.735 | 1.735 |
| t_wake, commit 26f1a19 (us) | 1.580 | 1.641 | 1.703 | 1.734 | 1.746 | 1.806 | 1.830 | 1.856 | 1.868 | 1.812 | 1.727 | 1.715 | 1.716 |

The bench runs the
two bursts with the 0.05 ns step ceiling and the gap, with the RF off, as a transient of its own
with a 2 ns ceiling, started from the node voltages at the first burst's end (the source's
envelope states left out), and joins the three records. VOUT, WAKE and VREF over the sequence
are plotted below (doc/plot_wake.py, from the rewake bench's records in the same CI run).

![wake after a short burst and a gap](doc/rewake.png)

### 3.2 Gate RC and reference start-up

Two tail devices in the follower bring the shunt-gate time constant to 0.280 us at ss_cold
(stab, fol_tau_us), within the 0.3 us of the design, and follower_startup to 1.246 us on the
extracted follower. The startup bench steps VOUT to 1.20 V and ramps it from zero in 5 us. After
the step the reference current is within 5% of its final value in 0.466, 0.501 and 0.348 us at tt, ss_cold and
ff_hot. On the ramp it is within 5% before VOUT reaches 1.20 V, from a VOUT of 0.982, 1.003 and
0.968 V at tt, ss_cold and ff_hot, inside the 1.10 V by which the design wants it settled (the landed design reached
1.150 V at ss_cold). Two changes did it: the reference's start-up paths stop once the core
conducts (section 3.8), and the mirror's source resistors lie over an n-well on VOUT, so that
their capacitance moves with VOUT instead of drawing on the branches while VOUT rises. With them
over the substrate, ref_startup was 1.03 us at ss_cold and t_wake there 2.41 us (CI run of commit
0ee35cb, which failed).

The p-well and deep n-well diodes of the rectifier move the wake bench by little. With them,
t_wake was 1.411 us and VOUT 1.559 V at tt, and without them 1.406 us and 1.552 V
(`signoff sim signoff/intwake.toml wake --corner tt` on commit db47868, once as committed and
once with the rectifier's XJ diodes removed). The drawn rectifier no longer carries them, since
Magic does not extract them. The limit bench's p-well forward bias (up to 0.758 V at 0 dBm and
0.686 V at -10 dBm, at ss_cold in the CI run) is therefore read from node voltages with no
junction to clamp it. The settled stage-1 minimum at 0 dBm is -0.359 to -0.418 V.

### 3.3 Crossings

Each block's shortest bench was run once at the crossings of the specification's ranges with
`make crossings` (commit 22e1463, schematic). The corners are ss_cold, ff_hot_low (ff, 70 C,
VOUT forced to 1.10 V), ss_passives_low (ss, 27 C, resistors and capacitors low) and
ff_passives_high (ff, 27 C, resistors and capacitors high). The figures are listed below.

| Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| ref_startup, worst of step and ramp (us) | 0.895 | 0.353 | 0.636 | 0.561 |
| VOUT when the reference is ready on the ramp (V) | 1.150 | 0.943 | 1.042 | 0.934 |
| follower_startup (us) | 1.360 | 0.498 | 1.026 | 0.551 |
| follower phase margin (deg) | 91.6 | 92.8 | 88.7 | 100.8 |
| shunt-gate time constant, fol_tau_us (us) | 0.280 | 0.129 | 0.195 | 0.139 |
| limiter phase margin, worst (deg) | 55.7 | 91.5 | 57.1 | 67.9 |
| start-up clamp at 1.25 V (uA) | 0.367 | 1.608 | 0.543 | 0.526 |
| start-up clamp 200 uA point (V) | 1.824 | 1.557 | 1.788 | 1.631 |
| regulating clamp at 1.45 V (uA) | 0.050 | 0.526 | 0.073 | 0.134 |
| regulating clamp 200 uA point (V) | 1.743 | 1.762 | 1.789 | 1.724 |
| highest VOUT in the 200 uA handover (V) | 1.825 | 1.802 | 1.826 | 1.790 |
| own current (uA) | 1.120 | 2.439 | 1.550 | 1.667 |
| compensation ratio at -15 dBm | 1.161 | 1.072 | 1.157 | 1.096 |

Every block works at every crossing. The own current exceeds 1.8 uA only at ff_hot_low, a case
outside the typical corner where the specification states it. The VOUT at which the reference is
ready on the ss_cold ramp, 1.150 V, was above the 1.10 V of the design; it is now 1.005 V
(section 3.2). The same
target's trim runs at 27 C add ff_hot_low: code 7, untrimmed threshold 1.2061 V, trimmed rising
threshold 1.1900 V, hysteresis 82.1 mV.

The first reference carried the lvt nfet threshold in VREF, which put the untrimmed threshold at
1.131 V at sf and 1.262 V at fs (codes 13 and 4) and left no room for mismatch. The wake
reference is now a sub-bandgap sum of a pnp's VEB and the PTAT current, which cut VREF's corner
moves from about 37 mV to 12 mV. `make trim-span SPAN_JOBS=4` (commit 8bcfcdd, fresh clone,
schematic, 27 C) gave the codes below, with 20 mismatch samples at ff_passives_high, the crossing farthest from
1.20 V.

| Corner | Code | Untrimmed threshold (V) | Trimmed rising threshold (V) | Hysteresis (mV) | Codes to spare at 3 sigma (low, high) |
|---|---|---|---|---|---|
| sf               | 9 | 1.1777 | 1.1931 | 61.9 | 5.8, 2.8 |
| fs               | 6 | 1.2192 | 1.1869 | 58.6 | 2.8, 5.8 |
| ss_passives_low  | 7 | 1.2159 | 1.1997 | 62.4 | 3.8, 4.8 |
| ff_passives_high | 9 | 1.1765 | 1.1919 | 58.0 | 5.8, 2.8 |

Over the 20 samples the untrimmed threshold has a mean of 1.1753 V and a sigma of 11.9 mV
(2.23 codes at 3 sigma), the codes run from 8 to 11, and no search ended with range_error. The
trimmed rising threshold has a sigma of 4.4 mV and lies at 1.179 to 1.205 V at mean +- 3 sigma.
Every crossing thus keeps at least 2.8 codes to spare at each end. Which corners move the pnp's VEB is stated in
section 3.7: the passives crossings of this span move it, sf and fs do not.

### 3.4 CPU time

The figures of this section come from the CI run of commit f0a97ba unless they name another
run. Since then the reference has gained a third start-up path and CI the benches rewake_1u9 and
rewake_2u15, which run once each at ss_cold; one such run took 4.7 minutes alone (`signoff sim
signoff/crossings/intwake.toml rewake_gap --corner ss_cold -D gap=2.15u` on commit 9252b9e).
The CI run of commit 44663c7 (fresh clone, empty HOME, the eight cores to itself, the circuits
and benches of commit 26f1a19) took 1,814 s of wall time and 182.8 CPU-minutes, 18.5 more than
that of f0a97ba; the two benches account for about 10 of them, and the rest was not traced. The
rewake, rewake_1u9 and rewake_2u15 benches each run the same trim and the same first burst at
ss_cold. The CI run of commit 26f1a19 that section 3 quotes took 2,810 s and 232.5
CPU-minutes with the rewake gap sweep running beside it, so neither figure stands for CI alone.
No two-core run has been made since f0a97ba.

The CI run of commit f0a97ba (fresh clone, empty HOME, on the eight cores of this
machine, an AMD EPYC, timed with `/usr/bin/time -v`) took 1,671 s of wall time and 9,759 s of
user and 96 s of system CPU time, 164.3 CPU-minutes in all, with signoff running eight runs at
once. Every ngspice run keeps one thread (`set num_threads=1`, since ngspice's OpenMP took two
threads by default) with KLU as its solver. Architecture, section 8 plans about 130
CPU-minutes, under 120 minutes of wall time on two cores. Held to two cores of this machine
(`taskset -c 0,1` on `.ci/run`, another fresh clone of commit f0a97ba), CI took 5,061 s of wall
time, 84 minutes, and 159.5 CPU-minutes, with every figure the same as on eight cores. The
wall time is inside the plan, and the CPU time is 23 to 26% over it, so it stands in
signoff/pending (section 3.5). The same CI on the 2.0 GHz Xeon of the
earlier runs (commit 8bcfcdd) took 3,924 s and 387.7 CPU-minutes, with the bursts deck as one
transient.

The drawn cells' DRC, LVS, extraction and rows took under 30 s of wall time together (their
reports). The whole-macro RF benches keep a 0.05 ns step ceiling. At tt the wake time was 1.526,
1.426 and 1.412 us with ceilings of 0.1, 0.05 and 0.025 ns (`signoff sim signoff/intwake.toml
wake --corner tt`, commit e17fb80 with the ceiling changed), so 0.1 ns is 7% off and cannot buy
the time back. The rewake and bursts benches run their gaps, with the RF off, at a 2 ns ceiling
(section 3.1).

Bench by bench, the CI run took the times below, summed from the first to the last file of each
run folder (`python3 doc/bench_times.py` on its spec folder). Each ngspice run keeps one thread,
so a run's span is its CPU time plus what it waited for the machine. The faults check took
273 s of wall time more.

| Bench | Runs | Run time (min) |
|---|---|---|
| trim | 69 | 45.0 |
| wake | 3 | 20.4 |
| bursts | 2 | 15.1 |
| limit | 3 | 15.0 |
| model | 3 | 14.4 |
| rewake | 3 | 12.8 |
| limstep | 3 | 12.2 |
| wakefall | 3 | 10.7 |
| pce | 1 | 5.3 |
| sens | 1 | 4.2 |
| flow | 1 | 1.7 |
| benefit, iq, limdc, stab, startup, logic | 12 | 1.5 |
| total | | 158.4 |

`make model-trains TRAIN_JOBS=4` (outside CI) took 2,684 s of wall time and 6,801 s of user CPU
time on a fresh clone of commit 8bcfcdd, and `make trim-span SPAN_JOBS=4` 693 s and 2,378 s on
another, run while make model-trains ran, both on the 2.0 GHz Xeon.

### 3.5 Open items

The open items are listed in signoff/pending. comp_benefit is recorded as out of reach with
three attempt records (doc/attempts), because a power-limited rectifier with one compensated
device of six cannot gain 30% in current. The benefit bench prints the absorbed and delivered
powers of both rectifiers on every run, 14.85 and 4.34 uW compensated against 13.77 and 3.85 uW grounded at tt in the CI run (ratio 1.128).
pump_node_min is recorded as out of reach with three attempt records too: during start-up VB is
still 0 V, so the stage-1 node clamps near -0.7 V at 0 dBm, and the best attempt, a native-diode
gate pump from the pump node (-0.343 V at tt on the rectifier's schematic), stopped the rectifier
at -10 dBm, because a gate bias drawn from the RF grows at every power. Every other row of the
specification and of the project's own is met in the CI run. Also open: CI's CPU time, 182.8
CPU-minutes on eight cores in the CI run of commit 44663c7, 41% over the plan of Architecture,
section 8 (section 3.4, and a row of signoff/pending), and,
though no row reads it, the core cell that places the replica beside the rectifier is not drawn
(section 6, and a row of signoff/pending). With mismatch at ss_cold some parts wake later than 2 us
(section 3.1, and a row of signoff/pending). The two stretch rows, which gate nothing, are missed
(wake_m18dbm and pce, section 3), and each has a row of signoff/pending too.

### 3.6 Trim shares

The trim bench's tester forces VOUT through its 1 kohm and senses it at the pin, correcting its
force for the drop in the resistor (a force and sense pair as a production tester has, with a loop
gain of 20 and 0.5 V of compliance). The trim bench prints VOUT at the pin averaged over the
search, vout_trim_v, which was 1.1999 V at every trim in the CI run of section 3, and 1.1999 V at every crossing of
`make trim-span` (section 3.3). The 1.5 mV that the own current dropped in the 1 kohm therefore
leaves the error budget (Architecture, section 4.3), and the one-sided quantisation is the code
step alone: 15.4 to 16.2 mV in the trim span run of section 3.3 (untrimmed less trimmed threshold
over the codes moved), within the 17 mV of quantisation share and margin.

### 3.7 Reference as built

The specification names a diode-connected nfet as the wake reference, with VREF near 0.6 V. The
reference as built is a sub-bandgap sum of the VEB of a diode-connected pnp
(sky130_fd_pr__pnp_05v5_W0p68L0p68) and the PTAT current of the beta multiplier, with VREF at
0.70 V (0.700 to 0.702 V settled in the wake bench of the CI run). The reason was measured on the first
cut, which had the nfet: VREF carried the lvt nfet threshold in full, which the kit moves by
about 27 mV at sf and fs, and the untrimmed threshold was 1.131 V at sf and 1.262 V at fs, codes 13
and 4 (`make crossings`, commit e11d9a7); in a scratch deck of iref alone at 1.20 V and 27 C,
VGS(MN1) moved by -29.9 and +29.9 mV there. With 3 sigma of mismatch on top, sf parts needed code
17, past the 4-bit range. The pnp cut VREF's corner moves from about 37 mV to 12 mV. Its level was
kept near 0.70 V, where code 8 puts the rising threshold at 1.20 V with the divider as built.

In the model set that signoff loads (the kit's combined set), the pnp keeps a fixed
saturation-current factor inside its own subcircuit, so its saturation current, and with it VEB,
follows the resistor corner (through the p-diffusion sheet resistance), and its gain follows the
MOS process corner; sf and fs leave the pnp typical. The passives crossings of the trim span
(ss_passives_low, ff_passives_high) and the corners ss_cold and ff_hot, which set the resistor
corner, therefore move VEB, while sf and fs move VREF only through the PTAT current.

VREF of the reference alone with VOUT held at 1.20 V over 0 to 70 C is plotted below (benches/vref.sp,
`signoff sim signoff/intwake.toml vref --corner tt,ss_cold,ff_hot` on a fresh clone of commit
f2a7043, drawn by doc/plot_vref.py). It moves by 3.2 to 4.0 mV over the range at each corner and
peaks near 27 C. ngspice drops the temperature coefficient of res_xhigh_po, so the curve holds
the devices' temperature behaviour with temperature-flat resistors.

![VREF against temperature](doc/vref.png)

### 3.8 WAKE fall and reference tracking

The wakefall bench trims at 27 C, applies -10 dBm from zero state until WAKE has been high for
1 us, stops the RF and records VOUT, WAKE, READY, VREF and TAP until WAKE falls or VOUT is below
0.7 V. Its figures from the CI run of section 3 are listed below; the fall delay runs from VOUT
crossing the trimmed falling threshold (vth_fall_v, from slow ramps) to the WAKE edge.

| Corner | Code | Falling threshold (V) | VOUT when the RF stops (V) | VOUT when WAKE falls (V) | Fall delay (us) | VREF at the fall (V) | TAP at the fall (V) |
|---|---|---|---|---|---|---|---|
| tt      | 8 | 1.133 | 1.517 | 1.030 | 0.146 | 0.634 | 0.608 |
| ss_cold | 8 | 1.117 | 1.636 | 1.021 | 0.175 | 0.613 | 0.590 |
| ff_hot  | 7 | 1.125 | 1.351 | 1.015 | 0.112 | 0.631 | 0.612 |

The nominal ff_hot part trims to code 7 (section 3.11), whose falling threshold lies 19 mV
below code 8's, so WAKE falls there at 1.015 V; at code 8 it fell at 1.026 V (CI run of commit
a5f0191, before the trim reset of section 3.11).

The landed design let WAKE fall at 0.818 V at tt and 0.761 V at ff_hot, and at ss_cold not at all
before VOUT reached 0.70 V (the wakefall bench on the circuits of commit 6def2f0). After the RF
stops VOUT falls at about 1 V/us (4 pF against the 2 uA load and the macro's own current), so
WAKE has some 0.12 us from the falling threshold to 1.00 V. Five changes bring the fall above
1.00 V at every corner:

- The reference's mirror gate and sources move with VOUT, and the charge of every capacitance
  from them to a still node came out of MN2's current, so on a 0.7 V/us fall the mirror ran
  about 9% low. XCC, about 10 fF from VOUT onto NS, draws charge through MN2's channel and puts
  about half of it back.
- A 140 fF feed-forward capacitor from VOUT to TAP cancels the comparator's input load on the tap.
- The comparator's tail is four times ICMP.
- The comparator's load pfets are 1 by 1 um instead of 2 by 2 um. On a falling tap only XM2's
  half of the signal reaches PA at once, and the mirror's half waits on PD, whose pole is the
  2 Mohm degeneration against the loads' gates. With the larger load, in a copy of the wakefall
  deck at ff_hot with the comparator's nodes saved (commit e5f7198), the tap crossed VREF at a
  VOUT of 1.067 V, 58 mV under the falling threshold as VREF sagged, and WAKE fell 115 ns later,
  95 ns of it in PA's slew to the second stage's trip.
- The hysteresis segment is 4.4% of the string instead of 5.5%, which raises the falling
  threshold by some 19 mV; the hysteresis is 58.05 mV or more (section 3).

Tried on the way and recorded in the design failures list: 20 fF in XCC let WAKE fall at 1.007
and 1.032 V at tt and ss_cold but left VREF 6.7% low at READY at ff_hot and the limiter's
light-clamp margin at 46 degrees at tt; a 280 fF feed-forward capacitor gave 1.000 V or more at
every corner but broke the trim at fs (code 8 at a threshold of 1.218 V) and read the tap high
after rises; 200 fF gave 1.009, 1.020 and 0.985 V and broke the trim at ss_passives_low
(`signoff sim` runs of the wakefall and wake benches and `make trim-span` on commit ee13286 and
f81a43e and on copies of them with one change each). The 1 by 1 um load alone gave 1.0065 V at
ff_hot, and with the shorter segment 1.026 V (wakefall bench on copies of commit e5f7198).

The reference's two start-up paths stop once the core conducts: the mirror's gate is pulled
down only until MN1 carries a few percent of its current, and NB is charged from VOUT to a floor
below its final level, from which the loop settles the rest. VREF's largest excursion from its
settled value on the RF start-up is at most 5.9%, at ss_cold and 0.6 us before READY (it reached 0.89 V at tt and 0.96 V at ss_cold
before, design review, finding 19), and its error when READY rises is within 5% at every corner
(section 3.1). The ready timer's capacitor is mostly a regular nfet's gate, whose capacitance
follows the threshold, so READY comes earlier at ss_cold and a little later at ff_hot than with
a MIM.

Because VREF now approaches its settled value from below, the comparator's preamp stood in its
"above" state during each start-up until VREF passed the tap, and took some 0.1 us to slew back.
At ff_hot READY rose inside that time on the bursts bench's two stalls, and WAKE pulsed for 30 to
40 ns at a VOUT of 1.00 to 1.03 V (CI run of commit 5331a8b). While READY is low the preamp's
output PA is now tied to its tail node, the "below" state, so the comparator leaves every
start-up with WAKE low and decides "above" only once READY is up: the bursts bench gives no
WAKE pulse at ss_cold or ff_hot, and WAKE follows READY by 23 to 56 ns (section 3.1). In the burst
train at ff_hot VOUT falls to 0.12 V in the last gap. READY falls to 0.05 V when the ready reset
empties the timer, but once VOUT is below about 0.3 V its pull-down, whose gate is driven from
VOUT, is nearly off, and the limiter's release capacitor XCR, still at 0.64 V, drives 20 to 40 nA
through XRR into READY and lifts it to 0.36 V above a VOUT of 0.16 V. The limiter's own inverter
reads this as READY high from 6.8 us until the third burst, and the bench takes READY's crossing
of 0.3 V at 6.70 us as a READY rise with VREF 74.6% short (vref_ready_err_pct); READY's rise on
the third burst's timer comes at 7.72 us with VREF 4.2% short. No WAKE edge follows, since the
comparator's preamp stays in its "below" state while the timer is empty, and the train gives no
false wake (CI run of commit 8246220, and a copy of its ff_hot bursts deck with SW, the timer
and both ready inverters saved). An lvt XMSP of 0.42 or 1 um, which empties XCR faster, lowered
READY's peak to 0.35 and 0.28 V but left it above VOUT (same deck), so it was not kept: below
about 0.3 V of VOUT no gate of the macro holds a node, and a few nA move READY.

### 3.9 Model

model/intwake_model.py integrates the equations below with scipy's LSODA, between events that
flip its logic states. Every parameter is fitted at the corner being modelled, by the model
bench from runs of the blocks alone (benches/model_decks.py), and none from a run of the whole
macro; only a few values are fixed and named in the files (READY's 50 mV and 0.3 V, the bands
over which the reference's branches fade, the 90% knee, and the 10 ns in which the reset
empties RD). The states and what sets them are listed below.

| State | Equation | Fitted from |
|---|---|---|
| VOUT | Ceff dVOUT/dt = Irect(VOUT, Pin, VB) - Iload - Iown(VOUT) - Ilim(VOUT, READY, SW) | the rectifier alone with VOUT stepped at eight powers from -20 to 0 dBm and VB held settled, once more with VB at 0 V; Ceff from the rectifier charging cstore from zero, plus the other blocks' charge on a start-up ramp; Iown from a 0.1 V/us ramp, Ilim from the limiter alone on ramps of 0.1 V/us with READY held low and 0.05 V/us with READY held high |
| VB | lag toward its level on the slow ramp, rising and falling time constants | the blocks on a start-up ramp with a gap (below: the gap ramp) |
| VREF | lag toward VREF_ss(VOUT - shift), the shift fading out once VREF is within 10% of its level; its own shift and time constant falling | the gap ramp: the first start-up and the re-arm for the rise, the decay for the fall |
| TAP | two shares of VOUT: a fast one through the feed-forward capacitor and the DC share behind a lag | the gap ramp, divided by the rising or falling ratio as HYS stands |
| RD | charges toward VOUT once VREF passes the timer's gate level; follows VOUT down from just above it; emptied while the reset latch is set | the gap ramp's timer node |
| PK | charges toward VOUT less a drop, bleeds with its own time constant | the gap ramp's peak node |
| SW | charges toward VOUT while READY is high; the start-up clamp lets go once VOUT - SW falls below a fitted level | the gap ramp and the limiter alone with READY held high |
| READY, reset latch | READY while RD exceeds a share of VOUT by 50 mV and VOUT is above 0.3 V; the latch sets below both the held peak and the level at which RG rises, and clears above the level at which XMG empties RG | the gap ramp's READY, RD and RG |
| WAKE | comparator against VREF-scaled rising and falling thresholds at the code, with the noise drawn per decision; held while VREF is below the timer's gate level, since the comparator's bias comes from the reference; WAKE follows a decision after the rising or falling delay, or the READY delay | thresholds at code 8 from 10 mV/us ramps, at the corner's temperature and at 27 C; every code's tap ratio with VOUT held at 1.20 V; delays from ramps at 1.5 V/us and 0.7 V/us |

The detector's noise enters as an input-referred voltage at VOUT drawn once per decision with a
fixed seed. It is an estimate from .noise (benches/noise.py): the comparator, divider and
reference at code 8 balanced at the trip point, the output noise integrated from 1 kHz to
1 GHz and referred to VOUT. ngspice gives the kit's res_xhigh_po bodies almost no noise (2.5e-4
of 4kTR), so the noise deck puts back a plain resistor of the same value beside each body with a
noiseless current that cancels its bias, and the bench fails unless the divider's, the loads'
and the reference's resistors come within a factor of 3 of 4kTR. The reference makes about 90%
of the noise.

The model bench then runs the Python trim at 27 C against the model (section 3.11), the model's
start-up at -10 dBm with its own code, and the whole macro's start-up on the extracted core after
its own transistor trim, and prints startup_err_pct. Its figures from the CI run of section 3
are listed below.

| Corner | t_wake transistors (us) | t_wake model (us) | startup_err_pct | Code transistors / model | Largest fit residual (%) | Noise at VOUT (uV rms) | Ceff (pF) |
|---|---|---|---|---|---|---|---|
| tt      | 1.298 | 1.258 | 3.02 | 8 / 8 | 6.75 (VB's lag) | 785 | 6.17 |
| ss_cold | 1.765 | 1.717 | 2.73 | 8 / 8 | 13.29 (blocks' capacitance) | 808 | 6.82 |
| ff_hot  | 0.994 | 0.957 | 3.81 | 7 / 7 | 6.44 (VB's lag) | 858 | 5.29 |

The residuals are RMS errors of each fit against its own run, in percent of the fitted
quantity's scale, and the leave-one-out error of the rectifier's tables. The largest, 13.3% at
ss_cold, is the blocks' capacitance: the limiter draws a 2.5 uA pulse for about 0.1 us at a VOUT
near 0.7 V while its gate drive parks, which no capacitance follows, and which delays VOUT by
about 20 ns. The model's start-up lies 0.04 to 0.05 us before the transistors' at every corner.

![model start-up against the transistors](doc/model_startup.png)

The rectifier's tables at tt, simulated (dots) and as the model interpolates them (lines), are
plotted below.

![rectifier fits](doc/model_rect.png)

The planted fault tests/faults/iref_outputs_swapped.patch swaps the reference's ICMP and ILIM
outputs at the top level, a slip of port order that no block run sees. The ready timer then runs
on the limiter's smaller current: in the CI run of section 3 the patched transistors woke at
1.703 us at tt against the model's 1.258 us, a startup_err_pct of 26.1, and model_startup
failed.

### 3.10 Burst trains and wake against power

`make model-trains` (`TRAIN_JOBS=4`, fresh clone of commit 8bcfcdd) replays 40 fixed-seed trains
of six bursts through the model at each corner (seed 1; on times 0.3 to 6 us, off times 0.5 to 10 us, powers -18 to -10 dBm, the
sensitivity edge to the -10 dBm row). A false wake is a WAKE rise below 1.16 V or WAKE high below
1.00 V, counted once per burst or gap, and a missed wake is a burst of 2 us or longer that passes
1.24 V and ends with WAKE low (model/rates.py). The detector's noise in these rates is the .noise
estimate of section 3.9, drawn per decision. The rates and the shortest -10 dBm bursts that wake
are listed below.

| Corner | Model code | False wakes (bursts and gaps) | Missed wakes (eligible bursts) | Shortest waking burst from zero (us) | after a 3 us burst and a 3 us gap (us) | Noise (uV rms, estimate) |
|---|---|---|---|---|---|---|
| tt      | 8 | 0 of 480 | 0 of 60 | 0.93 | 0.88 | 801 |
| ss_cold | 8 | 2 of 480 | 5 of 60 | 1.09 | 0.92 | 824 |
| ff_hot  | 7 | 1 of 480 | 0 of 49 | 0.80 | 0.77 | 875 |

The five misses at ss_cold are bursts of 2.1 to 3.4 us at -12.3 to -13.2 dBm, which end with
VOUT at 1.29 to 1.45 V while READY's timer is still running: at ss_cold the model's wake time is
2.00 us at -11 dBm and 2.47 us at -12 dBm, below which the specification asks for none. The two
false wakes at ss_cold come as READY rises with VREF still 20 to 28% below its settled value,
which lowers the model's thresholds: after a 1.3 us burst at -11.4 dBm from zero, WAKE rises in
the gap at a VOUT of 0.94 V, and after a 4.4 us burst at -13.5 dBm it rises 0.07 us before the RF
stops and stays high while VOUT falls to 0.62 V. The one at ff_hot is a rise at 1.117 V at the
start of a burst after a 0.9 us gap, with VREF still low from the gap while READY had not been
reset, the case of finding 18. None was run on the transistors, so they stand as the model's
estimate. A burst shorter than the ready timer can still wake, since VOUT stays above the
threshold after the RF stops while the timer runs: 0.80 to 1.09 us of -10 dBm wakes the macro
from zero.

t_wake against the available power, from the model at each corner and from the wake bench on the
extracted core at tt at -15, -10 and -5 dBm (same run), is plotted below.

![t_wake against RF power](doc/model_power.png)

The model's t_wake at -10 dBm is 1.264, 1.746 and 0.944 us at tt, ss_cold and ff_hot, and at
-5 dBm 0.942, 1.209 and 0.737 us. The transistors at tt give 1.316 us at -10 dBm and 1.050 us at
-5 dBm, 4% and 11% later than the model, and at -15 dBm no wake within 8 us (VOUT settles at
1.147 V), where the model gives none either. Within 6 us the model gives no wake at -14 dBm and
below at tt and ss_cold, and at -13 dBm and below at ff_hot.

One transistor burst train at tt (benches/train.py: 2.5 us and 1 us at -10 dBm, then 3 us at
-13 dBm, with gaps of 2 and 3 us, after the transistor trim) and the model on the same train are
plotted below.

![burst train, model against transistors](doc/model_train.png)

WAKE rose at 1.416, 5.474 and 10.313 us on the transistors and at 1.363, 5.633 and 10.873 us in
the model, and fell at 3.161, 6.123 and 12.111 against 3.098, 6.103 and 11.908 us. Both count no
false and no missed wake on the train. The 1 us burst after the 2 us gap wakes both, 0.87 us
after it starts on the transistors. The model charges the third burst, at -13 dBm,
more slowly than the transistors (1.30 against 1.44 V at its end) and wakes 0.56 us later. Its
rectifier current at -13 dBm is interpolated between the fitted powers of -14 and -12 dBm, and
the cause of the difference is not traced further, so the model's figures near the sensitivity
edge are on the slow side.

### 3.11 Trim procedure

trim/procedure.py runs the search of rtl/trim_sar.sv against any detector given as a function of
the code: a detector reset before each trial, four trials from TRIM3 down with a failed bit
cleared as the next is set, a fifth trial at the final code, and range_error from that trial
alone (code 0 with WAKE low, or code 15 with WAKE high). tests/test_procedure.py runs it and
the RTL in Icarus with the logic bench's behavioural detector on the same thresholds, 29 cases
in range and beyond both ends, and requires the same code, flag and order of trials. A search
that ends at code 15 always raises range_error there with a steady detector, since the
confirming trial repeats a passed trial; only a detector that changes before that trial gives
code 15 without the flag, and the test holds one such case in both.

While TRST is high the comparator's preamp is held in its "below" state, as it is before READY
(section 3.8), so each trial decides from below, whatever the trial before it decided. The
transistor trim and the model's trim give the same code at every corner, 8 at tt and ss_cold
and 7 at ff_hot (table of section 3.9).

The tester clocks trim_sar at 1 MHz (benches/sar_tester.spice, and the clock period of
flow/trim_sar.sdc). The detector decides slowly after a code step, so a faster clock can end the
search at a wrong code.

The rising and falling thresholds of the trim bench over temperature at each corner are plotted
below (doc/plot_thresholds.py, from the trim bench's runs in the CI run of section 3).

![thresholds against temperature](doc/thresholds.png)

### 3.12 Release run

`signoff run signoff/intwake.toml --release` on a fresh clone of commit 623f9f9 (the circuits,
benches and model of commit f2a7043, with the open items updated), outside CI,
with eight runs at once on the machine's eight cores (make model-trains shared the machine for
its first nine minutes), ended SIGNOFF OPEN: 31 of 33 spec items passed, and the two that failed
are comp_benefit (1.128 at tt) and pump_node_min (-0.709 V at ss_cold), both recorded out of
reach with three attempts each, which may stand at a release. All three planted faults of the
configuration were caught (logic_bench, limiter_leak_ff and model_startup). model_startup was
3.87% at tt and model_fit_residual 12.11% worst. The run took 1,497 s of wall time and 8,216 s
of user and 55 s of system CPU time, 137.9 CPU-minutes, on the machine of the earlier runs. It
has not been run again since the reference's collapse reset and the comparator's hold during
TRST (commits a5f0191 and 8bcfcdd); the CI run of section 3 holds the same rows and faults.

### 3.13 Design review

The design review (doc/design_review.rst) lists every finding with its failing case, severity,
fix and the bench that covers it. Their state is summarised below.

| No. | Finding | State |
|---|---|---|
| 1 | a limiter of threshold drops cannot fit the window over the corners | fixed: regulating and start-up clamps (limiter rows) |
| 2 | READY at 80% of the reference current lets WAKE through low | fixed: time-qualified READY (bursts) |
| 3 | benches at code 8 hid the trimmed threshold | fixed: trim at 27 C before every timing bench |
| 4 | the shunt gate's RC was 2.4 us | fixed: 0.28 us at ss_cold (stab) |
| 5 | the wake-time budget left out the tap lag and the comparator | fixed: budget as measured (section 3.1) |
| 6 | replica mismatch against a minimum shunt device | fixed: 1.4 um2 or more each |
| 7 | pump node and stage-3 anode at 0 dBm | open: device voltages met, pump_node_min out of reach |
| 8 | a static model misses 23 to 30% of the start-up | fixed: the model of section 3.9 |
| 9 | slow VB made CI long | fixed: faster gate RC, preset states |
| 10 | arithmetic slips in the budgets | fixed |
| R2-1 | 0 dBm step with READY high | fixed: fast path (limstep) |
| R2-2 | READY and WAKE stuck after a collapse | fixed: ready reset with no bias (bursts) |
| 11 | process skew and mismatch saturate the trim | fixed: pnp sub-bandgap reference (trim span) |
| 12 | WAKE waits for READY | fixed: READY as model states (section 3.9) |
| 13 | replica against the stage-1 rings | fixed in the cells; the placing cell is not drawn (25) |
| 14 | CI time table incomplete | fixed: section 3.4 |
| 15 | comp_benefit at 1.09 | open: out of reach, three attempts |
| 16 | stage-1 injection at start-up | fixed in layout: closed rings; no bench can confirm |
| 17 | bias nodes loaded by 1 Mohm in benches | fixed |
| 18 | WAKE high far below the window after the RF stops | fixed: wake_fall_vout 1.015 V worst |
| 19 | VREF overshoot at start-up | fixed: vref_at_ready 4.5% worst |
| 20 | rate rules count normal operation | fixed: rules of section 3.10 (model/rates.py) |
| 21 | thresholds from the start-up ramp | fixed: slow ramps; the same code at every corner (section 3.11) |
| 22 | READY as one delay, no VREF state | fixed: model_startup 3.8% worst |
| 23 | trim shares do not close | fixed: force and sense tester (section 3.6) |
| 24 | reference deviation undeclared | fixed: section 3.7 |
| 25 | nothing places the replica by the rectifier | open: the core cell is not drawn |
| M1 | WAKE pulse on a stalled ramp at ff_hot | fixed (bursts) |
| M2 | a 0.1 ns step ceiling costs 7% | kept at 0.05 ns |
| M3 | reference current 5.9% high on the ss_cold ramp | fixed with 19 |
| M4 | slow wake after a short burst and a gap | fixed: collapse reset and a start-up path stopped by VREF in iref (rewake, rewake_1u9, rewake_2u15) |
| M5 | trim trials started from the last decision | fixed: comparator held "below" during TRST (trim) |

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
| sens | command | the same at -18 dBm, from a preset state (VOUT at 1.10 V, every other node at 0 V, printed as preset_vout_v) for 4 us |
| rewake | command | trim at 27 C, then a 0.5 us burst at -10 dBm from zero state, 5 us with the RF off and the RF back on at -10 dBm for 2.5 us, the gap run as a piece of its own (section 3.1) |
| rewake_1u9, rewake_2u15 | command | the same with gaps of 1.9 and 2.15 us, at ss_cold only (section 3.1) |
| bursts | command | trim, VOUT forced through an ending burst and a stall at 1.12 V, a zero-state ramp that stalls at 1.00 V, then three -10 dBm bursts with gaps |
| wakefall | command | trim at 27 C, then -10 dBm from zero state until WAKE has been high for 1 us, then the RF off, recorded until WAKE falls or VOUT is below 0.7 V |
| trim | command | trim at 27 C, then threshold ramps at 0, 27 and 70 C across the trimmed window and the untrimmed threshold that the found code implies, with 20 mismatch samples at tt |
| benefit | deck | rect, replica, follower and iref at -15 dBm into 1.20 V, follower driving or grounded |
| limit | deck | whole macro at 0 dBm from zero state |
| limstep | deck | whole macro settled at -10 dBm into 2 uA, then stepped to 0 dBm, judged only with READY high |
| limdc | deck | the limiter's DC points with VOUT forced |
| iq | deck | own current at 1.20 V with RF off, approached from below and above |
| stab | deck | loop gain of the follower and of the limiter's regulating loop |
| startup | deck | reference and follower from zero state, fast step and slow ramp |
| pce | deck | efficiency into 100 kohm at -10 dBm |
| model | command | block runs and fits, the detector's noise, the Python trim, the model's start-up, the transistor trim and start-up (section 3.9) |
| noise | command | the detector's input-referred noise at VOUT from .noise, with the resistor check; no row reads it, so only `signoff sim` runs it, and the model bench runs the same measurement |
| vref | deck | iref alone at VOUT = 1.20 V from 0 to 70 C; no row reads it, so only `signoff sim` runs it (section 3.7) |
| logic | command | self-checking bench of the trim search and a reset test in Icarus |
| flow | command | the stock OpenROAD flow on sky130hd for the trim logic, slow and fast corners, 5% derate |
| rect_cell | deck | the extracted rectifier alone into 1.20 V at -10 dBm (signoff/rect.toml) |
| replica_cell | deck | the extracted replica alone at 50 nA (signoff/replica.toml) |
| follower_cell | deck | the extracted follower alone with the gate filter as load (signoff/follower.toml) |

`make crossings` runs the block benches and the trim at the crossing corners of
signoff/crossings/intwake.toml, outside CI. `make model-trains`, also outside CI, runs the model
bench at the three corners, the wake bench at -15, -10 and -5 dBm and one transistor burst train
at tt (benches train, wake_m15 and wake_m5 of the same file), replays the model's burst trains
and draws the model's curves (sections 3.9 and 3.10). `make trim-span` runs the trim at the four crossings
that move the untrimmed threshold most, then 20 mismatch samples at the one farthest from
1.20 V, and fails unless every crossing keeps a code to spare at each end at 3 sigma.
`make rewake-sweep` runs the rewake bench at ss_cold with the gap stepped from 1 to 3 us by
0.05 us (bench rewake_gap of the same file, `SWEEP_JOBS` runs at once) and prints one table of
the second burst's figures (benches/rewake_sweep.py).

Design failures met on the way are kept in doc/failures.md, and the design review table in
doc/design_review.rst.

## 6. Layout

The core is drawn by layout/core.tcl in Magic from the kit's device generators, as three cells
(rect, replica and follower), with the wiring as explicit rectangles and vias and every port
labelled on metal. `make layout` writes build/layout/rect.gds, replica.gds and follower.gds.

The rectifier's stage-1 devices (the shunt XMS1 and the series device XMD1) sit inside a closed
p+ ring on VSS and a closed n-well ring on VOUT. XMS1 is eight 2.5 um fingers at L 0.15 um, in
the replica's orientation, with a shorted dummy at each end. Stages 2 and 3 sit in four p-wells
inside one deep n-well on VOUT, each p-well's tap tied to its device's anode. The six MIM
capacitors form one row beside the devices, and G1's wiring stays west of the RF plates, so that
extraction finds no capacitance from RF to G1. The rings are kept tight on the south side, where
the replica is to be placed, but the replica and the rectifier are separate cells and the top
level that places them is not drawn. With the replica's own guard ring the two would be about
3.3 um apart, against about 2 um in the plan.

The replica is one nfet_01v8_lvt of six 2.5 um fingers at L 0.15 um, the finger width and length
of the shunt device, whose end fingers are shorted dummies. The follower's tail pair forms one
two-finger device, its input pair is interdigitated as IN IN OUT OUT OUT OUT IN IN between two
dummies, and its mirror as D M M D between two dummies. The cells are plotted below
(doc/core_layout.png, drawn by doc/plot_layout.py from `make layout` at commit 46734c0).

![rectifier, replica and follower](doc/core_layout.png)

Each drawn cell has a configuration of kind analog (signoff/rect.toml, signoff/replica.toml,
signoff/follower.toml) at tt, ss_cold and ff_hot, which requires zero DRC errors in the kit's
KLayout deck and Magic's rules, an LVS match, and one row of its own on the extracted cell. Their
results from the CI run of section 3 are listed below.

| Cell | Area (um2) | Row | Limit | Worst | Where |
|---|---|---|---|---|---|
| rect     | 3204  | rect_current, into 1.20 V at -10 dBm, VB held at 0.35 V (uA) | at least 10 | 11.56 | ss_cold |
| replica  | 19.9  | replica_voltage, VREP at 50 nA (V)            | 0.2 to 0.5   | 0.231 | ff_hot |
| follower | 383.1 | follower_offset, OUT against IN near 0.35 V (mV) | -10 to 10 | 1.79 | ss_cold |

The rect_current limit sits about 20% below the 12.6 uA that the schematic with its estimated
wire loads gave at its worst corner (ff_hot). The board L-match is high-Q, so the rectifier's
current moves by several percent for every 10 fF on RF, and the schematic without wire loads
gives only 4.63 uA at tt (`signoff sim signoff/rect.toml rect_cell --schematic`).

The planted layout fault (tests/faults/replica_length.patch) draws the replica at L 0.18 um, and
the replica's LVS refuses it. In signoff/intwake.toml the three cells carry their layouts with
parasitics "c", so every whole-macro bench runs their extracted netlists, and their schematics
carry neither wire loads nor well junctions, which Magic does not extract.
