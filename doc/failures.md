# intwake design failures

Each design failure met while building the macro is kept here with its cause and its fix. Open
ones say so and stand in signoff/pending too.

## 1. Trim logic

| Failure | Cause | Fix |
|---|---|---|
| The bench monitor counted a failure every cycle. | Icarus returns 1 for `$isunknown` on a concatenation. | An XOR reduction compared against x. |
| The reset test saw no reset before the first clock edge. | `rst_n` declared with an initial 0 never falls. | Declared without a value and driven to 0 at time 0. |
| ngspice with a missing or garbled `.vvp` gave code 0 with every output at 0 V, or hung. | d_cosim does not stop when Icarus finds no file. | The tester test checks the file, loads it in `vvp` first, runs under a time-out and reads the log for the co-simulator's complaints; the bench scripts check `done`. |
| Fast-corner hold slack of 0.073 ns. | 0.25 ns clock uncertainty and the 5% derate against a 0.1 ns hold margin. | HOLD_SLACK_MARGIN of 0.3 ns, which gives 0.257 ns. |

## 2. Reference, detector and limiter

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
| The untrimmed spread over process was wider than the trim span. | VREF moves 0.153 V per volt of VOUT, which widens the process spread to about -100/+120 mV. | A 16 mV step in place of 12 mV, with code 8 set 5 mV high. |
