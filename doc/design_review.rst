=====================
intwake design review
=====================

1. Scope
========

The plan was read against the specification before design work, and the faults below were shown
on worked cases. A second reading of the plan added the cases R2-1 and R2-2. The first cut was
then measured at its corners and at the crossings of the ranges, and a third reading of the
plan for the drawn core added the cases 11 to 17, and runs on the drawn core added M1 to M3.
The design with its drawn core was then measured at its corners and outside them (the RF
stopped after WAKE, short burst trains, sf, fs, ss at 70 C and ff at 0 C), and a reading of the
plan for the model added the cases 18 to 25. The model then closed 20 to 22. A run of a short
burst followed by a gap added M4, and a mismatch run of the trim after it added M5. Each row gives the failing case, its severity, the
fix in the design and the bench or run that covers it. Figures and their runs are in the
datasheet (README, section 3).

2. Findings
===========

The findings are listed in order of severity.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A limiter built from threshold drops moves 0.45 to 1 V from ss_cold to ff_hot, more than the
       window between 5 uA at 1.45 V and 200 uA at 1.90 V, and a 10 ns gate lag at 50 V/us
       overshoots by 0.5 V.
     - blocks limiter, vout_m10dbm
     - Regulating clamp referred to VREF, plus a start-up clamp armed while READY is low.
     - limit, stab (limiter_pm), limdc rows at ss_cold and ff_hot
   * - 2
     - With READY at 80% of the final reference current, VREF is 68 to 80 mV low, so a burst that
       leaves VOUT at 1.12 V wakes the tag.
     - blocks wake_clean
     - READY is time-qualified, and WAKE and HYS stay in the rising state until READY.
     - wake (wake_clean), bursts (false_wake_bursts) at ss_cold and ff_hot
   * - 3
     - Normal-mode benches ran at code 8, so ss and ff material would wake near 1.25 and 1.14 V,
       and a saturated search passed silently.
     - blocks the trimmed threshold in use
     - TRIM straps valid from VOUT = 0. The wake, sens and trim benches trim at 27 C first. The
       search has a confirming trial and range_error.
     - wake, sens, trim, logic (range cases)
   * - 4
     - 2 Mohm with 1 pF and the follower's output resistance gave a 2.4 us gate time constant, so
       the gate was 10% settled at the wake edge.
     - blocks follower_startup
     - Gate RC of 0.3 us or less with at least 0.5 pF.
     - startup (follower_startup), stab (follower_pm)
   * - 5
     - The wake-time budget left out the divider lag, the comparator delay and the untrimmed
       threshold, about 1.86 us at ss_cold before extraction.
     - costs t_wake margin
     - Budget with tap lag, comparator share, extraction share and the trimmed code.
     - wake (t_wake) at every corner
   * - 6
     - 3 sigma mismatch of a 0.42 by 0.15 um shunt device against its replica is 92 mV, which
       makes the compensated rectifier worse than the grounded one.
     - costs the compensation benefit
     - Shunt device and replica W times L of 1.4 um2 or more.
     - A scratch run outside CI at tt gave a 3 sigma VB error of 18.8 mV over 50
       samples and a benefit ratio of 1.083 to 1.100 over 20 samples. comp_benefit itself is
       still missed (signoff/pending).
   * - 7
     - A minimum shunt device lets the stage-1 pump node clamp near -0.55 V, and the stage-3 anode
       reaches about 2.6 V to the substrate at 0 dBm.
     - costs margin, latch-up hazard
     - Stage-1 shunt sized for the 0 dBm peak, stages 2 and 3 in deep n-well with body to anode.
     - limit (pump_node_min, device_voltage_max). pump_node_min is still missed, because
       VB is 0 V during start-up (signoff/pending).
   * - 8
     - A static model misses the detector delay, the rectifier's own charge and the VB lag, 23 to
       30% of the start-up time.
     - blocks model_startup
     - Model with Ceff, a fitted detector delay and a VB state.
     - model_startup and model_fit_residual (model bench, every corner)
   * - 9
     - Settling to a slow VB made a whole-macro run about 5.8 min, and CI missed its 30 min aim.
     - costs CI time
     - Faster gate RC, preset states for settled figures, every run under 10 min.
     - CI wall time in the datasheet
   * - 10
     - The current margin and the trim span had arithmetic slips.
     - minor
     - Corrected in the budgets.
     - none needed
   * - R2-1
     - READY high and VOUT at 1.5 V, then a step to 0 dBm. The start-up clamp is released and the
       regulating amplifier at 30 nA needs hundreds of ns to lift the shunt gate, so VOUT passes
       1.95 V.
     - blocks limiter in use
     - A fast path in the limiter that stays armed while READY is high.
     - limit (limiter_step) at every corner
   * - R2-2
     - After a burst, VOUT falls below the reference's working range in about 0.35 us while READY
       and WAKE may stay stored high, so a second burst starting at 0.4 V wakes early.
     - blocks wake_clean in use
     - READY falls, and its delay resets, with no bias current once VOUT leaves the working range.
     - bursts (false_wake_bursts): decay to 0.4 V and second rise
   * - 11
     - At 27 C sf needs code 13, fs code 4, ff with high passives code 12 and ss with low
       passives code 4, and 3 sigma of mismatch adds about four codes, so such parts end the
       search at code 0 or 15.
     - blocks vth_trimmed_mismatch in production
     - VREF carried the lvt nfet threshold in full. It is now a sub-bandgap sum of a pnp's VEB
       and the PTAT current, with a K = 16 core, which cut the corner moves of VREF from about
       37 mV to 12 mV and its mismatch sigma from 12.4 to 7.3 mV. The crossings trim to codes
       9, 7, 7 and 9, and 3 sigma adds about 2.4 codes.
     - make trim-span (the four crossings at 27 C and 20 samples at the farthest), recorded in
       the datasheet.
   * - 12
     - WAKE waits for READY after VOUT passes 1.20 V, so a model without a READY state misses the
       start-up time by more than 15%.
     - blocks model_startup
     - The wake bench records READY, VREF and VB and prints the wake-time budget.
     - wake (t_vout_us, t_ready_us, t_wake_edge_us) at every corner; the model carries READY
       through its timer, held peak and reset (finding 22), model_startup.
   * - 13
     - The replica cannot abut the shunt device inside closed stage-1 rings, and an opened ring
       leaves the replica as the nearest collector of the pump node's start-up injection.
     - costs margin, not visible in simulation
     - Closed rings, the replica just outside them with the same orientation, finger width and
       dummies.
     - signoff/replica.toml and signoff/rect.toml (DRC, LVS, replica_voltage, rect_current) and
       the planted replica-length fault. The replica and the rectifier are separate cells, and
       the top-level placement of the replica outside the rings is not drawn.
   * - 14
     - The CI time table left out the trim ramps, the model corners and the extracted core.
     - minor
     - Table rebuilt with every item. The trim ramps cover only the trimmed window and the
       implied untrimmed threshold, sens starts from a preset state, every ngspice run keeps one
       thread and KLU is the solver. 64.4 CPU-minutes and 1,996 s of wall time on two cores.
     - The CPU table in the datasheet, from the CI run of commit 7c2f6e2 held to two cores.
   * - 15
     - comp_benefit at 1.09 against 1.3, with the rectifier power-limited at -15 dBm.
     - blocks comp_benefit for this architecture
     - Recorded out of reach with three attempt records. The benefit bench prints absorbed and
       delivered power of both rectifiers.
     - benefit (p_rf_fol_uw, p_dc_fol_uw, p_rf_gnd_uw, p_dc_gnd_uw, ratio)
   * - 16
     - The stage-1 pump node reaches -0.71 V during start-up at 0 dBm, and stage 3's p-well can
       forward-bias into the deep n-well.
     - costs margin, injection hazard
     - Closed p+ and n-well rings around stage 1 in the drawn core. The limit bench prints the
       settled minimum and the p-well forward bias.
     - limit (pump_min_v, pump_min_settled_v, pwell_fwd_0dbm_v, pwell_fwd_m10dbm_v) and the
       drawn rectifier (closed rings in signoff/rect.toml). No bench can confirm the rings.
   * - 17
     - The benefit, start-up and stability benches loaded ICMP and ILIM with 1 Mohm instead of
       the next stage's input.
     - minor
     - Each is loaded by a copy of its bias diode in wakecmp and limiter.
     - benefit, startup, stab
   * - 18
     - WAKE stays high far below the window after the RF stops: VREF falls with VOUT at about
       0.17 V/V and the tap lags the string's RC, so WAKE fell at a VOUT of 0.83 V at tt and not
       at all at ss_cold during a 3 us gap.
     - blocks a clean WAKE in use
     - A charge share of about 10 fF from VOUT onto the reference's NS node puts back half the
       charge that the mirror's gate and sources take on an edge; a 140 fF feed-forward capacitor
       across the divider's upper string; a faster comparator fall, with a tail of four times
       ICMP and a 1 by 1 um load whose mirror pole no longer holds the decision back; a
       hysteresis segment of 4.4% of the string, which raises the falling threshold. WAKE now
       falls at 1.026, 1.017 and 1.007 V at tt, ss_cold and ff_hot. More share cost VREF's settling at READY
       and the limiter's phase margin, and a 280 fF feed-forward capacitor broke the trim at fs.
     - wakefall (wake_fall_vout, own row, every corner)
   * - 19
     - VREF overshoots on the RF start-up (0.89 V at tt, 0.96 V at ss_cold against 0.70 V) and
       is 17% high at READY at tt.
     - costs t_wake margin
     - Two start-up paths that each stop once the core conducts: the mirror's gate is pulled
       only until MN1 carries a few percent of its current, and NB is charged to a floor below
       its final level. The source resistors lie over an n-well on VOUT, and the ready timer's
       capacitor is mostly a gate. While READY is low the comparator's preamp is held in its
       "below" state, so a reference that rises from below leaves no stale "above" decision
       for READY to let through. VREF's error at READY is now 0.6, 1.3 and 3.7% at tt, ss_cold and ff_hot,
       t_wake 1.316, 1.813 and 0.994 us, and the bursts bench's stalls give no WAKE pulse.
     - wake (vref_peak_pct, vref_ready_err_pct, vref_at_ready, own row), bursts, startup
   * - 20
     - The model's rate rules count normal operation as failures.
     - wrong figures in a report
     - A false wake is a WAKE rise below 1.16 V or WAKE high below 1.00 V, counted once per
       burst or gap; a missed wake is a burst of 2 us or longer that passes 1.24 V and ends with
       WAKE low, and a burst that starts with WAKE high is no miss (model/rates.py).
     - tests/test_rates.py on hand-made records with the edge levels in both orders; the same
       count gives 0 false wakes on the transistor burst trains of the bursts bench
   * - 21
     - Thresholds fitted on the start-up ramp read the tap lag as 60 to 180 mV of threshold.
     - wrong trim code from the model
     - The model's thresholds come from 10 mV/us ramps and its delays from ramps at 1.5 and
       0.7 V/us, with the tap as two shares of VOUT. The model's code matches the transistor
       trim at every corner.
     - tests/test_procedure.py (the Python search against the RTL in Icarus, same codes, flags
       and trials in range and beyond both ends); the model bench's code_difference
   * - 22
     - A model with READY as one fitted delay and no VREF state cannot follow a reset and gives
       WAKE at READY.
     - blocks model_startup
     - VREF is a state with a fitted lag, a start-up shift and its own fall; READY runs through
       the timer node RD (gated by VREF), the held peak PK with its leak, the reset latch and
       the start-up clamp's release node SW. The model's start-up is within 3 to 6% of the
       transistors' at the three corners.
     - model_startup and model_fit_residual (model bench); the model against one transistor
       burst train (make model-trains)
   * - 23
     - The trim shares do not close: a code step of up to 16.5 mV plus 1.5 mV in the tester's
       1 kohm against 17 mV.
     - costs margin on vth_trimmed
     - The trim bench's tester forces VOUT through its 1 kohm and senses it at the pin, so its
       drop leaves the budget.
     - trim (vout_trim_v), datasheet section 3.6
   * - 24
     - The datasheet does not say that the reference is a pnp sub-bandgap at 0.70 V instead of
       the specification's nfet near 0.6 V, and says wrongly that the skew leaves out VEB.
     - deviation undeclared
     - The datasheet states the deviation, its measured reason and which corners move VEB.
     - datasheet section 3.7
   * - 25
     - Nothing places the replica beside the rectifier, so their distance is not drawn.
     - costs matching on real dies
     - Not built yet: a core cell placing the three.
     - LVS and DRC of that cell, not drawn yet
   * - M1
     - With VOUT ramped from zero to 1.00 V and held, READY rises while VREF is still settling,
       and WAKE pulses for 0.2 to 0.5 us below the window at ff_hot. After a fall from 1.10 to
       0.40 V the timer keeps its charge, and READY rises early at ss_cold.
     - blocks wake_clean in use at the fast hot corner
     - The start-up path holds on until the core is near its final current (MD 5 um), and the
       ready timer's gate is a regular nfet. A fall of 0.7 V now empties the timer, because
       the peak-hold devices are 4 um wide.
     - bursts (stall_false_wakes, start_stall_false_wakes, false_wake_bursts), startup
       (ref_startup)
   * - M2
     - A 0.1 ns step ceiling moved the wake time at tt by 7% (1.526 against 1.426 us), so the
       RF benches cannot be made cheaper that way.
     - minor
     - The RF benches keep 0.05 ns, which is within 1% of 0.025 ns (1.412 us).
     - wake at tt with the three ceilings, recorded in the datasheet
   * - M3
     - On the ss_cold start-up ramp the reference current runs up to 5.9% above its final value
       while VOUT rises, and is within 5% of it only from a VOUT of 1.150 V, against settling
       before 1.10 V. A start-up device of 10 um settles it by 1.068 V but brings back case M1.
       On the RF start-up at ff_hot VREF overshoots to 0.787 V and WAKE comes 0.37 us after
       READY, at 1.158 us.
     - minor, since a high VREF raises the threshold and can only delay WAKE
     - Closed with finding 19: on the ramp the reference current is within 5% by a VOUT of
       0.97 to 1.01 V.
     - startup (ref_ready_ramp_us, vout_ref_ready_v), bursts (start_stall_false_wakes)
   * - M4
     - After a 0.5 us burst and a gap, NB stays charged at ss_cold; WAKE came up to 2.24 us
       after the RF returned.
     - blocks t_wake in use
     - Collapse reset; a start-up path stopped by VREF, not NB.
     - rewake, rewake_1u9, rewake_2u15
   * - M5
     - Each trim trial started from the previous decision; from "above", a threshold a few mV
       over 1.20 V did not flip the preamp within the reset, and codes ended up to 14 mV high.
     - costs margin on vth_trimmed_mismatch
     - XMFT holds the preamp "below" while TRST is high.
     - trim (vth_trimmed_mismatch)
