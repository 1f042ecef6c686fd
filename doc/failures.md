# intwake design failures

Each design failure met while building the macro is kept here with its cause and its fix. Open
ones say so and stand in signoff/pending too.

## 1. Rectifier, replica and follower

| Failure | Cause | Fix |
|---|---|---|
| The compensation benefit is 1.09 at tt against 1.3 (`signoff sim signoff/intwake.toml benefit --corner tt`). | With a conjugate match at -15 dBm the rectifier is power-limited, so the current ratio is close to the ratio of the total drops, and one compensated device of six can remove at most about 0.5 V of drop. Three sets of attempts gave 1.075 to 1.13: series devices at L 0.15 to 1.0 um and W 1 to 20 um, capacitors from 0.15 to 1.5 pF, and shunt and replica widths from 15/10 to 60/40 um with VB swept from 0 to 0.4 V. | Open. |
| The stage-1 pump node reaches -0.63 to -0.71 V at 0 dBm against the -0.3 V of the architecture. | During start-up VB is still 0 V until VOUT powers the follower, so the shunt device is a plain diode and the node clamps near its threshold and on its substrate junction. A shunt four times wider reaches only -0.30 to -0.35 V settled and raises the gate ripple to 57 to 74 mV. | Open. W/L stays at 100. |
| The kit's pw2dn and ps2dn junction models, and pw2nd with its default series resistance, stalled the transient (time step too small, or a hang). | Their series resistance is nearly zero. | pd2nw_05v5 with rs_int=0 stands in at the drawn areas, which overstates the well capacitance two to three times; the rectifier's file says so. |
| The lvt diodes at L 0.15 um gave half the current of L 0.35 um at 0.45 V (a quarter at ss_cold). | The lvt model's reverse short-channel effect. | Series devices at L 0.35 um. |
| The gate RC time constant with the follower's output resistance was 0.45 us at ss_cold against 0.3 us. | The follower's output resistance at 145 nA of tail current. | Two tail devices in place of one. The time constant is 0.27 us at ss_cold (`signoff sim signoff/intwake.toml stab --corner ss_cold`, fol_tau_us, commit e11d9a7), and own current rises from 0.75 to 0.88 uA there. |
| Stage 3's p-well, which sits on its anode P3, is forward-biased into the deep n-well by up to 0.72 V at 0 dBm and 0.65 V at -10 dBm at tt (`signoff sim signoff/intwake.toml limit --corner tt`, commit e11d9a7). | P3 rises above VOUT by a diode drop while XMD3 conducts, and the body-to-anode tie puts that on the p-well junction, which can inject through the vertical pnp into the substrate. | Open. The limit bench prints the figure at every corner. |
| The stage-1 pump node settles at -0.38 V at 0 dBm with READY high at tt, against -0.3 V (same run). | The 0 dBm swing on the pump node against a shunt device biased just below threshold. | Open, with pump_node_min. |
| DRC capm.11 between the rectifier's VSS and RF capacitor groups. | CS2's VSS bottom plate was 1.18 um from C1's MIM layer, and capm.11 needs 1.34 um to unrelated met3. | 1 um more between the two groups. |
| met1.2 and met1.6 at the rectifier's series devices. | At L 0.35 um the generator contacts each gate at both ends. The unused end pads were below the 0.083 um2 minimum met1 area, and a strap came 0.05 um from one of them. | Each end's strap covers both gate pads. |
| Without its estimated wire loads the rectifier schematic delivered 4.63 uA into 1.20 V at -10 dBm at tt, against 13.10 uA with them (`signoff sim signoff/rect.toml rect_cell --schematic`, tt). | The board L-match is high-Q and was tuned with those loads on the RF node, so the output moves by several percent per 10 fF there. | The whole-macro benches run the extracted rectifier, which gives 11.95 uA (`signoff run signoff/rect.toml`, tt). The match is not retuned. |
| The follower loop cannot be broken by an L/C break inside the cell. | The inverting input is tied to the output inside the subcircuit. | The stability bench takes the loop gain from the closed-loop response as H/(1-H), which agreed with a true break within 0.5 degrees in a scratch copy. |

## 2. Trim logic

| Failure | Cause | Fix |
|---|---|---|
| The bench monitor counted a failure every cycle. | Icarus returns 1 for `$isunknown` on a concatenation. | An XOR reduction compared against x. |
| The reset test saw no reset before the first clock edge. | `rst_n` declared with an initial 0 never falls. | Declared without a value and driven to 0 at time 0. |
| ngspice with a missing or garbled `.vvp` gave code 0 with every output at 0 V, or hung. | d_cosim does not stop when Icarus finds no file. | The tester test checks the file, loads it in `vvp` first, runs under a time-out and reads the log for the co-simulator's complaints; the bench scripts check `done`. |
| Fast-corner hold slack of 0.073 ns. | 0.25 ns clock uncertainty and the 5% derate against a 0.1 ns hold margin. | HOLD_SLACK_MARGIN of 0.3 ns, which gives 0.257 ns. |

## 3. Reference, detector and limiter

| Failure | Cause | Fix |
|---|---|---|
| The beta multiplier oscillated at start-up. | A start-up pull-up that stayed on fought a weak pull-down. | A strong pull-down, a coupling capacitor that kicks the core, and an off-biased pfet leaker. |
| `mult=8` on a kit FET changed nothing. | The kit's FET subcircuits ignore `mult`. | W is scaled instead. |
| "Formula() error" in the reference. | A parameter named `LN` clashed with ngspice's `ln()`. | Renamed. |
| pfet_01v8 mirrors at long L carried 22 nA at 0.9 V. | Its threshold is near 1 V at long L. | pfet_01v8_lvt in the mirrors. |
| VREF settled in about 1 us. | The parasitic capacitance of an 8 Mohm res_high_po. | res_xhigh_po for both resistors, whose ratio keeps the temperature coefficient out. |
| Mirrors did not follow their W ratio (W 4 against W 1 gave 1.5 times). | Narrow-width effects. | R2 retuned to the measured currents. |
| An lvt pfet at L 0.35 um leaked about 175 nA at ff_hot. | Low threshold at the fast hot corner. | Regular pfets in the logic, and L of 0.5 um or more where an lvt device must be off. |
| VOUT ran to 8 V in the limiter bench. | An on-biased pull-up reached 0.7 uA at 2 V, lifted VREF, and the limiter lost regulation. | The off-biased leaker above. |
| The limiter's pfet-input amplifier could not shut the driver off above 1.6 V. | Too little headroom for the input pair. | An nfet-input pair. |
| The clamp gate relaxed between 0.8 and 2.5 V. | Only the amplifier's 10 nA pulled it down. | A 0.5 Mohm pull-down and a two-stage driver. |
| The start-up handover overshot to 2.24 V. | The amplifier had to slew its output from the rail when READY rose. | The amplifier output is pre-biased one diode below VOUT while READY is low, and the start-up clamp is released over about 6 us. |
| At -10 dBm VOUT stalled between 0.6 and 1.1 V, and the wake time was 2.81 us at ss_cold (`signoff sim signoff/intwake.toml wake --corner ss_cold`). | While READY was low, the limiter's gate-parking devices were regular-threshold and too weak below about 0.9 V, so GA and VF lagged a start-up ramp and XMG5 and XMF drove 10 to 17 uA through XMGR and the shunt. | An lvt pfet (XMGH) parks GA at VOUT while READY is low, and XMFG became lvt. The drain fell to about 1 uA and the wake time at ss_cold to 1.50 us. |
| The limiter's fast path drew 3 to 13 uA during start-up. | The fast path saw the start-up slope as an edge. | It is held off while READY is low. |
| READY rose after 55 ns. | Gate coupling onto the timer node and the reference's start-up overshoot. | A timer capacitor, gating by VREF, and a start-up device at L 4 um (overshoot from 8 uA to 0.36 uA). |
| READY did not reset after a burst. | The timer node followed VOUT down through its own source pfet. | A separate peak-hold node in its own well. |
| WAKE rose at 1.12 V. | READY rose while VREF was still 3% low, and HYS latched the stale comparator state. | A faster VREF and a later READY. |
| The divider's tap lag was about 0.2 us at ss_cold. | Tap switches with about 0.55 V of gate drive. | 1 um switches and a smaller comparator input pair. |
| The untrimmed spread over process was wider than the trim span. | VREF moved 0.153 V per volt of VOUT, which widened the process spread to about -100/+120 mV. | A 16 mV step in place of 12 mV, and later the degenerated reference below. |
| The untrimmed threshold spread over mismatch with a sigma of about 100 mV at VOUT, and 6 of 20 samples ended the search at code 0 or 15 (`signoff sim signoff/intwake.toml trim --corner tt --samples 20`). | The lvt pfet has twice the nfet's mismatch (10.9 against 5.5 mV um), and the VREF branch was copied through 1 by 1 um lvt pfet mirrors in weak inversion, about 30% sigma each. | VREF is taken inside the core branch, the core and output mirrors are 4 by 2 um with resistive degeneration, and the comparator pair is 4 by 2 um over a degenerated 2 by 2 um load. The sigma fell to about 17 mV, and VREF's supply slope to 0.04 to 0.06 V per volt. |
| The degenerated core started more than 1 us late. | The core's large gate load charged only through R2. | A start-up path that charges it from VOUT, a larger kick capacitor and a wider start-up device. |
| Degenerating the comparator's second-stage mirror gave a 1.4 us decision. | Its large gates were slewed by about 20 nA. | Small undegenerated devices there, and a tail at twice ICMP. |
| The limiter's handover from the start-up clamp to the regulating clamp at 200 uA peaked at 1.977 V with ss transistors and low resistors and capacitors at 27 C (`make crossings`, limdc vmax_v, commit e11d9a7), against 1.83 V at ss_cold. | VREF sat 4% high there, which put the regulating clamp's trip at 1.85 V, and the slow regulating amplifier let VOUT run on while the start-up clamp was released. A release twice as slow (XCR 20 um) gave 1.931 V but dropped vout_m10dbm at ff_hot from 1.437 to 1.360 V (`signoff sim signoff/intwake.toml wake --corner ff_hot`, scratch change of commit 46734c0), so it was not kept. | The sub-bandgap reference below. The handover peaks at 1.826 V there (`signoff sim signoff/crossings/intwake.toml limdc --corner ss_passives_low`, commit 360de32), and limiter_handover is a row at every corner. |
| The untrimmed threshold at 27 C was 1.131 V at sf, 1.262 V at fs, 1.264 V at ss_passives_low and 1.138 V at ff_passives_high, codes 13, 4, 4 and 12 (`make crossings`, commit e11d9a7). A leak of the lvt hysteresis switch across XRH was tried first and did not explain it. | VREF was VGS(MN1) + I*R2, which carries the lvt nfet threshold in full, and the kit moves that threshold by -27 and +27 mV at sf and fs. In a scratch deck of iref alone at 1.20 V and 27 C, VGS(MN1) moved by -29.9 and +29.9 mV and I*R2 by -7.5 and +8.0 mV. The lvt pfet threshold, moved by -149 and +155 mV, swings PG by 270 mV and shifts the PTAT current by about 2.5%. | VREF is a sub-bandgap sum of a pnp's VEB and the PTAT current (RA, RB), fed by a third mirror branch. The codes are 9, 7, 7 and 9 (`make trim-span`, commit 360de32). |
| The untrimmed threshold spread over mismatch by about +-64 mV at 3 sigma. | MN1's offset reached VREF 4.0 times over, and the mirror's branch current reached it through R2 in full. sigma(VREF) was 12.4 mV in a 100-sample operating-point run of a scratch deck. | K = 16 (MN1 2 by 8 um, MN2 16 by 4 um), 16 um2 pfets degenerated by 0.34 V, R1 0.7 um wide. sigma(VREF) is 7.3 mV, and the untrimmed sigma at VOUT 12.9 mV over 20 samples at ss_passives_low (`make trim-span`). |
| With MN2 at 64 by 4 um, ref_startup was 2.6 us at ss_cold. | The gate load on NB and PG held the core in a slow, high-current state after the start-up path let go. | MN1 long instead of MN2 wide, and 170 nA a branch. ref_startup is 0.615 us. |
| The trimmed threshold was 1.168 V at ff_hot and 70 C. | The lvt hysteresis switch XMHS leaked across XRH and lifted TAP by 7.3 mV at ff and 70 C. | A regular pfet, which gives 1.183 V there. |
| WAKE pulsed high for 0.2 to 0.5 us with VOUT held at 1.00 V, below the window, about 0.2 us after a 2 us ramp from zero at ff_hot (27 and 70 C). It was first seen in the trim bench's start-up (one run of 69 in CI at commit 70e1d34, and 52 of 189 runs with the sub-bandgap reference, `signoff sim signoff/intwake.toml trim --corner tt,ss_cold,ff_hot --at temp=0,27,70 --samples 20` on the reference of commit 360de32, read from each run's ramp record). The bursts bench holds the case (a zero-state ramp to 1.00 V that stalls). | On a slow ramp at ff_hot the reference's start-up device MD (10 um) let go at about 40% of the core current, and the core then took about 1 us more to reach its final current, so VREF lagged VOUT. The ready timer's gate, an lvt nfet on VREF, opened at about 0.25 V of VREF there, and READY rose with VREF 0.14 V below the tap. A low VREF lowers the threshold, so a half-settled reference woke early instead of late. | MD is 5 um, so the start-up path pushes the core close to its final current, and XMRL is a regular nfet, which opens the timer at about 0.45 V of VREF at ff_hot. READY now rises with VREF 16 mV above the tap and climbing. Tried on the way, in scratch decks of the bursts and wake benches on the extracted core: a regular XMRL alone shortened the pulse to 0.26 us; a regular XMRL at L 6 um to 67 ns, but put the wake time at ss_cold over 2 us; MD at 1 um removed the pulse, but the core then overshot after a step and ref_startup at ss_cold rose to 1.35 us (limit 1 us), and 4 um gave 0.97 us. |
| With the sub-bandgap reference, the bursts bench's stall at 1.12 V after a decay from 1.10 to 0.40 V gave two WAKE pulses at ss_cold, where the first reference gave none (`signoff sim signoff/intwake.toml bursts --corner ff_hot,ss_cold`, commit fbf6e33). | VREF holds above the timer's gate down to a VOUT of about 0.72 V, so the ready timer kept charging RD during the decay, to 0.46 V. The peak-hold reset fired only once VOUT fell below about 0.38 V at ss_cold, because PK sat 0.36 V below the peak and XMQ needs a threshold more, so RD was not emptied. On the next rise READY asserted as soon as VOUT/2 passed RD, before VREF had settled. | XMPK and XMQ are 4 um wide in place of 0.42 um. PK sits 0.28 V below the peak, XMQ empties RD at the bottom of the 0.7 V fall, and READY comes 0.5 us after VREF has settled. |
| On the startup bench's 5 us ramp at ss_cold the reference current overshoots its final value by up to 5.9% while VOUT rises, and is within 5% of it only from 4.81 us, with VOUT at 1.150 V, against settling before 1.10 V (intwake architecture, section 4.6). With MD at 10 um it was within 5% from 4.46 us, at 1.068 V (`signoff sim signoff/intwake.toml startup --corner ss_cold`, in the CI run of commit 22e1463 and on commit 937d824). | The 5 um start-up device pushes the core close to its final current, and on a rising VOUT the core then runs above it. In the same deck at ss_cold with VREF recorded, VREF stands 31 mV above its final value at VOUT 1.10 V and 60 mV at the end of the ramp, and settles within 0.5 us once VOUT stops (32 mV at the end of the ramp with MD at 10 um, from below the final current). | Closed by the start-up paths of the next rows, which stop once the core conducts: the reference current on the ramp is within 5% by a VOUT of 0.97 to 1.01 V (startup bench, section 3.2 of the datasheet). |
| After the RF stopped, WAKE fell only at a VOUT of 0.83 V at tt and stayed high through a 3 us gap at ss_cold (design review, finding 18). With the reference as it was, a 140 fF feed-forward capacitor across the divider's upper string and a faster comparator, WAKE fell at 0.962 V at tt, with VREF 70 mV under its settled value (`signoff sim signoff/intwake.toml wakefall --corner tt`, on the first wakefall bench with those two changes). | On a falling VOUT the reference's mirror gate PG and the sources move with VOUT, and the charge of every capacitance from them to a still node (MN2's drain junction and overlap, the output drains) comes out of MN2's current, so the whole mirror ran about 9% low. In a scratch deck of iref alone at tt with VOUT forced, MN2's drain took 155.6 nA and R1 164.9 nA at 1.08 V on a 0.7 V/us fall, against 169.4 and 170.6 nA on a 70 mV/us fall, and VREF read 0.642 against 0.673 V. | XCC from VOUT onto NS draws charge through MN2's channel and puts it back in the mirror; MN2's drain is the shared middle of two fingers. With XCC at 20 fF VREF tracked the fall in full, but see the rows below; at 10 fF it tracks about half. WAKE then fell at 0.980, 0.985 and 0.959 V at tt, ss_cold and ff_hot (CI run of commit 5331a8b), still short of 1.00 V; the comparator's load closed the rest (row on the 2 by 2 um load below). |
| With XCC in place the reference still overshot on a rise (0.96 V on a 1.5 V/us rise in the scratch deck), because the start-up device MS held PG at VSS until NB neared its final level, and the core ran at 1.8 times its final current meanwhile. | One release signal, NB, served both start-up paths, and NB, with 0.5 pF of gate, is the last node of the core to settle. | Two start-up nodes: SY, released by MDY (80 times MN1's W/L) as soon as MN1 conducts a few percent, gates the PG pull-down; SX, released by MD at half MN1's width, gates the charge of NB from VOUT through XMSP (gate on VSS) and XMSB, a floor below NB's final level. Tried on the way, in scratch decks of iref alone: NB charged alone with no PG pull-down left the core at 3% of its current for 1 us (VREF 0.01 V at 1.2 us on the 1.5 V/us rise); with the source resistors still over the substrate, MDY at 5 or 7 um, MD at 0.6 or 0.42 um and XCC at 10 fF each seemed to break the slow ramp, which the substrate terminal did instead (row below); 0.5 pF across each source resistor slowed ref_startup to 3.0 us at tt. |
| With the new start-up, the source resistors over the substrate and 20 fF in XCC, the ff_hot corner missed three rows: WAKE pulsed once on the bursts bench's zero-state ramp that stalls at 1.00 V, VREF was 6.5% under its settled value when READY rose, and WAKE fell at a VOUT of 0.98 V after the RF stopped; at ss_cold t_wake was 2.41 us and ref_startup 1.03 us, and limiter_pm at tt 39.5 degrees (CI run of commit 0ee35cb). | Three causes. The source resistors' capacitance to the substrate drew on the output branches while VOUT rose, so IREP and ICMP lagged a ramp and READY came late at ss_cold. XCC holds the core back on a rise as it helps on a fall, so at ff_hot, where the start-up clamp holds VOUT still from 0.8 us, the core settled its last 5% after READY. And XCC puts VREF's answer to VOUT in the limiter's loop. | The resistors lie over an n-well on VOUT; XCC is 10 fF; RD's capacitor is mostly a regular nfet's gate, whose capacitance follows the threshold and so narrows the ready timer's spread over the corners. t_wake is 1.301, 1.820 and 0.949 us at tt, ss_cold and ff_hot, VREF's error at READY 0.7, 0.6 and 4.3%, ref_startup at most 0.73 us and limiter_pm at least 51.9 degrees (CI run of commit 5331a8b). Tried on the way, in the wake, wakefall and bursts benches: XCC through 4 Mohm kept the phase margin but let WAKE fall at 0.96 V at ff_hot; no XCC with a 280 fF feed-forward capacitor gave 0.99 V there; a stronger start-up (MDY at 5 um) overshot by 14% at ss_cold and left the ramp settling at 1.14 V. |
| With the new start-up and the source resistors over VOUT's n-well, the bursts bench at ff_hot gives two WAKE pulses: one on the stall at 1.12 V after a decay and one on the zero-state ramp that stalls at 1.00 V (bursts bench at ff_hot with each variant below, and the CI run of commit 5331a8b). | READY rises while VREF, which now approaches from below, is a few percent under its settled value, and the tap stands just under VREF. In a copy of the ramp deck with the comparator's nodes saved (280 fF feed-forward capacitor), READY rose with the tap at 0.602 V and VREF at 0.608 V, 5% under settled, and the tap still settling from its feed-forward step. With the resistors over the substrate, whose lag delayed READY, the stall gave no pulse (pre-release run at ff_hot on commit 0ee35cb). | Closed by holding the comparator's decision low until READY (row on the stale preamp state below). Tried first: no feed-forward capacitor removed the stall's pulse but not the ramp's, and WAKE then fell at 0.76 V at ff_hot; a 100 fF and a 280 fF feed-forward capacitor kept both pulses; 4 to 5 fF more on RD, which delays READY by 0.05 to 0.07 us at ff_hot, kept both pulses. |
| On the bursts bench at ff_hot the two WAKE pulses lasted 40 and 32 ns, at 1.18 us with VOUT at 1.03 V on the stall's first rise and at 2.28 us with VOUT at 0.99 V on the zero-state ramp (CI run of commit 5331a8b). | In a copy of the ramp deck with the comparator's nodes saved, VREF passed the tap (0.581 V) at 2.21 us, and READY rose at 2.275 us with VREF 18 mV above the tap and PA still 0.24 V above its "below" level: the preamp had stood in its "above" state while VREF rose from below, and took some 0.1 us to slew back, and READY came inside that time. | XMF ties PA to the tail node TL while READY is low, so the comparator leaves every start-up from its "below" state. Both pulses are gone at ff_hot and none appear at ss_cold, and t_wake moves by +0.010, -0.011 and +0.040 us at tt, ss_cold and ff_hot (CI run of commit f94d924, with the changes of the next row). XMF to VSS also removed the pulses, but it pulled the pair's sources down with PA, XM2's gate on VREF went into strong inversion, and at ss_cold READY came 0.09 us later and t_wake was 2.05 us. |
| WAKE fell at a VOUT of 0.959 V at ff_hot after the RF stopped (0.980 and 0.985 V at tt and ss_cold, CI run of commit 5331a8b), against 1.00 V. | In a copy of the wakefall deck at ff_hot with the comparator's nodes saved, VOUT fell at about 1 V/us (4 pF against the 2 uA load and the macro's own current). The tap crossed VREF at a VOUT of 1.067 V, 58 mV under the static falling threshold of 1.125 V, because VREF sagged from 0.699 to 0.647 V, and WAKE fell 115 ns later. PA took 95 ns of that to slew from VOUT - 0.12 V down to XM5's trip near VOUT - 0.36 V: on a falling tap only XM2's half of the signal reaches PA at once, and the mirror's half waits on PD, whose pole is the 2 Mohm degeneration against the gates of the 2 by 2 um loads. | Loads of 1 by 1 um, a quarter of the gate on PD, and a hysteresis segment of 4.4% of the string in place of 5.5%, which raises the falling threshold by some 19 mV. WAKE falls at 1.029, 1.020 and 1.026 V at tt, ss_cold and ff_hot (CI run of commit f94d924), and the hysteresis is 57.7 mV or more there. The smaller load raised the untrimmed sigma over mismatch from 10.2 to 13.0 mV, so the trim span keeps 2.6 codes to spare at 3 sigma in place of 3.1 (`make trim-span`, commit f94d924). Tried on the way at ff_hot: in the saved deck at code 8, XM5 at twice and at half its width gave 0.960 and 0.953 V, XCC at about 15 fF 0.966 V; in the wakefall bench, the shorter segment alone (with XMF to VSS) gave 0.979 V, the 1 by 1 um loads alone 1.0065 V, and loads of 1 by 2 um with the shorter segment 1.009 V; XMT at six times XMB (100 nA more) with the shorter segment gave 1.030 V, but the trim moved to code 6 and the falling threshold read 1.184 V, which was not traced further. |
| After the comparator's tail was doubled and its second-stage pfet shortened (for a faster fall), `make trim-span` needed code 3 at fs (untrimmed 1.281 V) and ran out of codes at 3 sigma. | The tail and the second stage set a systematic offset through pfet against nfet strength; each change alone moved fs to 1.239 and 1.221 V (trim at fs on copies with one change each). | XM5 as before and XM6 twice XMB, matched to the doubled tail: fs needs code 6 (1.219 V). |
| With the divider's feed-forward capacitor at 280 fF, which brought WAKE's fall above 1.00 V at every corner (1.028, 1.042 and 1.0005 V at tt, ss_cold and ff_hot), the trim at fs ended at code 8 with a rising threshold of 1.2177 V, against code 6 and 1.1871 V with 140 fF (`make trim-span` on commit ee13286, and a trim at fs on a copy with only that capacitor at 140 fF). At 200 fF WAKE fell at 1.009, 1.020 and 0.985 V, and the trim at ss_passives_low ended at code 8 with 1.2151 V, against code 7 and 1.1999 V with 140 fF (`make trim-span` and the wakefall bench on a copy of commit f81a43e with only that capacitor changed). The bursts bench at ff_hot gave two WAKE pulses with either. | Not found in full. The search kept a bit whose rising threshold lies above 1.20 V, so WAKE was read high in that trial: a feed-forward capacitor that large holds TAP away from its string share for some 0.5 us after each change of code or of HYS, and once WAKE is up the hysteresis keeps it there. The same feed-forward capacitor reads the tap high after a rise, at the stalls of the bursts bench. | The feed-forward capacitor is back at 140 fF, and WAKE's fall rests on the reference's charge share and the comparator (met since the comparator's 1 by 1 um load and 4.4% hysteresis segment, row above). |
| A capacitive share across every segment of the divider string, each capacitor in proportion to 1/R of its segment, left the tap's high-frequency share about 4% off its DC share, and the tap then crept back over about 1 us after a fall (scratch deck of the divider with VOUT forced). | The switch tree and the hysteresis segment load the taps unequally, so no set of segment capacitors matches the string at every code. | One feed-forward capacitor from VOUT to TAP (XCFF, 140 fF), which cancels the comparator's input load on TAP and leads by about 30 ns. |
| READY came early after a burst at ff_hot (timer node left at 0.29 V). | The peak-hold capacitor bled away before the timer node emptied. | A larger peak-hold capacitor. |
| An lvt XMGP in the limiter leaked 0.53 uA at 1.45 V at ff_hot. | Low threshold at the fast hot corner. | Reverted to a regular pfet. |
| After a 0.5 us burst at -10 dBm and 5 us with the RF off, WAKE came 2.24 us after the RF returned at ss_cold, against 1.81 us from zero, and 2.23 us after a 2.3 us gap (the rewake bench, `signoff sim signoff/intwake.toml rewake --corner tt,ss_cold,ff_hot` on commit c8cd593 with the bench added, gave 1.18 and 0.86 us at tt and ff_hot). | VOUT fell to near 0 V in the gap, but NB kept 0.29 V, drained only by MN1's subthreshold current, and the fall coupled SX, SY and PG below VSS. On the next rise MDY and MD took NB for a running core and drained SY and SX from the start, so MS did not pull PG down and the core crept up on its own. In a scratch deck of iref alone driven by that run's VOUT, VREF was 0.44 V 1 us after the RF returned, against 0.78 V from zero on the same VOUT. The ready timer waits for VREF, so READY came 0.45 us late. | A collapse reset in iref. NH holds VOUT's peak, an inverter powered from NH raises RZ once VOUT is near VSS, and RZ empties NB and returns SX, SY and PG to VSS until VOUT passes about 0.6 V on the next rise, so the start-up paths act as from zero (datasheet, section 3.1). |
| An nfet on NB gated by the ready reset's RG (wakecmp) woke at 1.73 us after the 5 us gap at ss_cold, but on the second burst at tt VREF overshot by 15.7% and stood 4.8% high when READY rose (rewake bench at tt and ss_cold on a copy with that device and an RG port). | RG is cleared only as VOUT passes about 0.7 V, so NB was held at VSS while MS held PG low and the mirror ran at its full current, and SX, SY and PG still started below VSS. In scratch copies of that run with behavioural switches released at a VOUT of 0.3 V, a reset of NB alone overshot by 15.6% at tt, and one that also returned SX, SY and PG to VSS overshot by 0.7% and woke at 1.30 us, as from zero. | The reset returns all four nodes and is released by VOUT itself, inside iref (row above). |
| The first collapse reset inside iref, with XMIP at 0.42 um and XMIN at 1 um (both L 0.5 um), woke at 1.73 us after the 5 us gap at ss_cold but at 2.23 us after a 2.3 us gap (rewake bench with a 2.3 us gap at ss_cold, on a copy with those sizes). | After a 0.85 V peak NH holds only about 0.5 V at ss_cold, so XMIP, with its gate on VOUT, conducted only once VOUT was within a few tens of mV of VSS. The 2.3 us gap reached that level only at its end, and RZ rose too late to empty NB. | XMIP at W 2 um and XMIN at L 2 um. RZ rises with VOUT near 0.15 V and falls only as VOUT passes about 0.6 V on the next rise, so NB is also emptied during the early rise. The wake after the 2.3 us gap came at 1.20, 1.75 and 1.06 us at tt, ss_cold and ff_hot (same bench on a copy with the cell as committed). |
| After a 0.5 us burst at -10 dBm and a gap of 1.80 to 2.15 us, WAKE came 2.008 to 2.199 us after the RF returned at ss_cold, 2.083 us after 1.9 us and 2.199 us after 2.15 us (`make rewake-sweep`, the rewake bench at ss_cold with the gap stepped from 1 to 3 us, on commit 7abc395). | After the short burst NH holds only about 0.5 V, so the collapse reset rises only with VOUT below about 0.15 V and then needs some hundreds of ns. When the RF returned sooner, NB still held about 0.33 V; MDY and MD read that as a running core and stopped both start-up paths at once, SY stayed below MS's threshold and the core crept up on its own. In scratch runs of the whole macro with VOUT replayed from the 2.15 us run, NB held at VSS and SY at VOUT while VOUT rose to 0.5 V woke within 1.30 to 1.53 us after gaps of 1, 1.6 and 2.15 us, and NB held at VSS alone woke later than without a reset after gaps of 1 and 1.6 us. | A third start-up path that does not read NB: CKA holds SA near 0.8*VOUT on any rise, XMS2 pulls PG from it, and XMDZ stops it once VREF rises; VREF holds no charge over a gap (commit 26f1a19). The same sweep on that commit gave 1.580 to 1.868 us at every gap with no early WAKE pulse, 1.806 us after 1.9 us and 1.868 us after 2.15 us. |
| Attempt: a stronger and earlier collapse reset (XMH at 40 um and XCH at 12 by 12 um for a higher held peak, XMIP at 8 um, XMIN regular, XMZN at 16 um) woke 1.787 us after a 2.15 us gap but 2.130 us after 1.9 us at ss_cold, and 1.828 us from zero (`signoff sim signoff/intwake.toml wake rewake_1u9 rewake_2u15 --corner ss_cold` on a copy of commit 7abc395 with that change). | The held peak rose by only about 20 mV, so RZ had reached about 0.19 V when the RF returned after 1.9 us. With about 0.5 V on hand at ss_cold no device empties NB in time, and the trip cannot move above about 0.15 V of VOUT. | Left out. |
| Attempt: CKY four times larger, so that SY rises against MDY on a stale NB, woke 1.538 us after a 2.15 us gap but 2.081 us after 1.9 us at ss_cold, and from zero VREF overshot by 31.3% and stood 9.0% off its settled value at READY (same runs on a copy with that change). | A larger CKY moves the stop of MS to a higher NB, which the creeping core still reached after 1.9 us, and from zero state it holds the mirror at its full current for longer. | Left out. |
| Attempt: MDY read from VREF in place of NB (W 50 um) woke 1.763 and 1.827 us after gaps of 1.9 and 2.15 us at ss_cold, but ref_startup read 1.091 us at ss_cold and vref_at_ready 9.1% at ff_hot, and t_wake from zero rose to 1.899 us at ss_cold (`signoff sim signoff/intwake.toml wake rewake_1u9 rewake_2u15 startup vref stab --corner tt,ss_cold,ff_hot` on a copy with that change). | VREF is a bandgap level while the lvt threshold moves by about 0.2 V over the corners, so a stop read from VREF came late at ss_cold and early at ff_hot. MS's stop needs MDY matched to MN1. | Left out. The added path XMS2 stops on VREF too, but is an eighth of MS's W/L, so its late stop at ss_cold moves VREF little. |
| With the collapse reset in place, vth_trimmed_mismatch read 1.1564 V at tt and 0 C against 1.16 V (CI run of commit a5f0191), where it had kept 1.8 mV. The 20 samples' trimmed thresholds had a sigma of 10.0 to 11.7 mV, near the untrimmed 13.4 to 15.0 mV, and 17 of them ended at code 8. | Two causes. Any device added to the netlist draws every sample's mismatch anew: with the reset's eight devices moved into a cell placed last, so that the older devices kept most of their draw, the same bench gave 1.1634 V (`signoff sim signoff/intwake.toml trim --corner tt --at temp=0 --samples 20` on a scratch copy; 1.1618 V on commit bca166a). Under it lay a fault of the trim. Each trial started from the previous decision, and after a passed trial the comparator stood "above" and did not flip within the 2 us reset when the next code's threshold lay a few mV above 1.20 V. The hysteresis then held WAKE, and the search kept codes up to 14 mV high: sample 8 at 27 C trimmed to code 8 with a ramp threshold of 1.2127 V, and with VOUT held at 1.208 V at that code WAKE never rose in 33 us. | XMFT holds the preamp in its "below" state while TRST is high, so each trial decides from below. Over the 20 samples the trimmed sigma is 4.6 to 5.0 mV, the codes run from 7 to 10, and vth_trimmed_mismatch is 1.1716 to 1.2070 V; the nominal ff_hot part now trims to code 7 (untrimmed 1.2037 V at 27 C) instead of 8, where wake_fall_vout reads 1.0065 V (CI run of commit 8bcfcdd). |

## 4. Benches

| Failure | Cause | Fix |
|---|---|---|
| One mismatch sample of the trim bench hung for its whole time-out. | After `reset`, d_cosim reloaded the trim logic with no ports ("mismatched XSPICE/co-simulator input counts: 4/0") and ngspice stalled. | The trim and the ramps run as two ngspice sessions on the same netlist, with only parameters changed. Samples 1 and 2 at tt gave the same thresholds as the single-session method within 0.01 mV, so both sessions draw the same sample. |
| A 0.1 ns time-step ceiling moved the wake time at tt from 1.205 to 1.308 us. | Too few points per 433 MHz cycle for the rectifier's conduction angle. | The whole-macro benches keep a 0.05 ns ceiling. |
| The stability bench's full-clamp copy of the limiter loop found a wrong operating point (VOUT pin at -0.71 V, later -1.03 V at ss_cold and -0.79 V at tt), and in the CI run of commit c645877 that voided the whole ss_cold run, follower_pm included. | The operating point of that copy depends on the rest of the deck, which changed when the follower became extracted, and Newton iteration can end far from the clamped point. A nodeset at 1.8 V fixed ss_cold and broke tt, and gmin and source stepping failed at every corner. | A nodeset of both copies' VOUT pins at 1.75 V, inside every corner's clamp level. tt, ss_cold and ff_hot then gave 1.749, 1.797 and 1.722 V (`signoff sim signoff/intwake.toml stab --corner tt,ss_cold,ff_hot`). The bench prints lim_vout_full_v beside the margins. |
| At a 50 ns step ceiling the trim bench's ramps left the forced VOUT in one mismatch sample of 180 (ff_hot, 70 C, sample 16: VOUT at 1.73 V against a ramp to 1.28 V), and WAKE gave no edge. | Too long a step for the 1 kohm force against the macro's fast nodes. The same deck at 20 ns followed the ramp. | The ramps keep the 20 ns ceiling. They now cover only the trimmed window and the untrimmed threshold that the found code implies (70 us in place of 148 us). |
| The -18 dBm run took 23 minutes for 15 us. | The whole macro costs about 1.5 minutes per microsecond of RF on a loaded machine. | The run first stopped at 10 us, where VOUT was 0.51 V and still rising by about 10 mV/us. It now starts from a preset state (VOUT at 1.10 V, every other node at 0 V, printed as preset_vout_v) and runs 4 us, in which VOUT falls to 0.61 V at tt, so -18 dBm cannot hold the output near the threshold (`signoff sim signoff/intwake.toml sens --corner tt`, commit 1e3b924). |
| The first wakefall deck ended with "v(end): no such node". | ngspice's `stop when` reads a node that is saved, and the deck saved only the recorded signals. | recorded() saves the stop node beside the signals. |
| Each ngspice run of most benches ran on two threads. | ngspice here is built with OpenMP, whose default is two threads a run, and the decks of the command benches (trim, wake, sens, bursts) and of limit, iq and pce did not set num_threads. A scratch stall deck took 7.29 s of CPU on two threads and 4.06 s on one, in the same 4.2 s. | Every deck sets num_threads=1. |
| The rewake bench as one transient of 8.6 us ran past its 15-minute limit at every corner with eight runs at once (`signoff sim signoff/intwake.toml rewake wake --corner tt,ss_cold,ff_hot` with other benches, on a copy with the collapse reset). | The 0.05 ns step ceiling that the RF needs held through the 5 us gap with the RF off, which then cost about as much per microsecond as a burst. | The gap runs as a deck of its own at a 2 ns ceiling, and each piece starts from the node voltages that the piece before wrote with wrnodev. KLU refuses an initial condition on a node with no conductance of its own, so the RF generator's source-driven nodes are left out. After a 2.3 us gap the pieces woke at 1.2036 and 1.7523 us at tt and ss_cold, against 1.2036 and 1.7527 us in one transient. |
| The bursts bench's three-burst deck ran past its 15-minute limit at ff_hot with five runs at once, and took 12.8 minutes at ss_cold (`signoff sim signoff/intwake.toml bursts --corner ss_cold,ff_hot`, on a copy with the collapse reset). | The deck needs 0.05 ns steps over 8.8 us, about 176,000 time points, and this machine ran about 83 s per microsecond. The first 3 us of the ss_cold deck took 249 s with the collapse reset and 260 s without it, 60,023 time points each, so the circuit change does not set the time. | The whole-macro decks of the wake, wakefall and bursts benches may run 25 minutes, inside the 30 minutes that signoff gives a run, so that only a hung run trips the limit. |
| The same deck ran past its 25 minutes at ss_cold in the CI run of commit 7709956, with eight runs at once, and the run of false_wake_bursts there failed with no value; the circuits and the bench were those of commit c8505ec, whose CI run passed. | With eight runs at once on this machine the deck took close to 25 minutes, so the limit tripped on a slow run and not only on a hung one. | The gaps, with the RF off, run as pieces of their own at a 2 ns step ceiling, as in the rewake bench, so the 0.05 ns ceiling holds over 6.7 us of the 8.8 us, and each piece has a 15-minute limit of its own. With two runs at once the bench took 7.2 and 7.3 minutes at ss_cold and ff_hot, its longest piece (the first burst, 2.8 us) 2.9 minutes, with no false wake, and VOUT at the second and third bursts' rise came within 4 mV of the single deck's (`signoff sim signoff/intwake.toml bursts --corner ss_cold,ff_hot -j 2`, commit a9bb3b5). |

## 5. Model

The model's failures were met on the model bench's own runs (`signoff sim signoff/intwake.toml
model --corner tt,ss_cold,ff_hot`) and on burst trains replayed from their fits, on the way to
commit 705da53.

| Failure | Cause | Fix |
|---|---|---|
| The rectifier's capacitance came out as 0.27 pF against about 5 pF. | The slope of VOUT was taken sample by sample, so the 433 MHz ripple dominated the least-squares sum. | VOUT is averaged over one RF period, and the capacitance is fitted to the charge of each 10 ns step: 4.90 pF at tt. |
| A quadratic in VOUT missed the rectifier's current by 36% at -20 dBm and 3% at -15 dBm. | Near its open-circuit voltage the current falls to zero in a knee that no quadratic follows. | Tables at eight powers and eleven levels, interpolated, with a leave-one-out residual (5.5% worst at tt, at the -17 dBm knee). |
| The tap ratios of codes 3 to 15 came out equal, and codes 0 to 2 were not settled. | The code steps were written with four significant digits, so two points of the PWL fell on one time, and 0.5 us per code was shorter than the string's settling. | Six digits and 3 us per code. |
| With one lag fitted over the whole gap record, the model's start-up at ff_hot was 20% early (0.79 against 0.99 us). | The settled stretches outweighed the reference's start-up, and the fit made VREF far too fast there. | The rise is fitted on the first start-up and on the re-arm, the fall on the decay, each with its own shift: 5.2% at ff_hot (`make model-trains` on commit f2a7043). |
| The model's VREF sat 60 mV under the fit's own curve on slow decays. | The differential equation applied the rising and the falling branch at once, where the fit applied one. | One branch at a time, as in the fit. |
| One burst train took 70 s for 1 us, and the whole replay did not end. | A tap time constant of 0.1 ns, the fit's lower bound, made the equations stiff; later, targets that switched with the state made the reference chatter. | A tap faster than 5 ns follows VOUT; the fall fades in over 5 mV and the start-up shift out over 50 mV; a stretch of more than 200,000 evaluations fails the run. |
| READY stayed high with VOUT at 0 V, and WAKE rose at once when the next burst started. | The model's timer node kept its charge, and its READY test had no supply floor. | RD follows VOUT down 30 to 55 mV above it (fitted), and READY needs 0.3 V of supply and 50 mV of margin. |
| The reset never fired after a long gap, and at ff_hot 220 of 480 bursts and gaps held a false wake. | The held peak had no leak, so a peak from an earlier burst stayed above the reset level when the latch cleared. | The peak bleeds with its fitted time constant, and the reset fires below both the held peak and the level at which RG rises (0.51 to 0.64 V). |
| At ss_cold 78 of 480 bursts and gaps held a false wake, a WAKE rise near 0.72 V on slow decays. | VREF collapsed below the tap while READY was still high, and the model's comparator decided without the reference current that biases it. | Below the timer's gate level of VREF the comparator holds its last decision. |
| The model's code at ff_hot was 7 and the transistor trim's 8 (`make model-trains` on commit f2a7043). | The ramp threshold at code 8 and 27 C is 1.2034 V at the ff corner, 3.4 mV above the trim level, which the transistor search still passed, since each trial started from the previous trial's "above" decision (section 3, the XMFT row). | XMFT holds the comparator "below" during TRST, and the transistor trim gives code 7 at ff_hot as the model does (model bench, CI run of commit 8bcfcdd). The code difference is printed at every corner. |
