* ------------------------------------------------------------------------------
* divider.spice  trimmed wake divider with hysteresis segment
* ------------------------------------------------------------------------------
.subckt divider VOUT TAP TRIM3 TRIM2 TRIM1 TRIM0 HYS VSS

* ---- resistor string ------------------------------------------------------------
* res_xhigh_po at 0.35 um, 7.38 kohm/um. 6.0 Mohm in all, 200 nA at 1.20 V.
* Tap T(c) sits where VREF + 7 mV equals its share of VOUT at a threshold of
* 1.204 + 0.016*(c - 8) V, with VREF taken as 0.6895 V + 0.05*(VOUT - 1.20) from
* the reference's own supply slope; the 7 mV is the comparator's trip offset on
* the trim ramp. The slope is the first reference's; with the sub-bandgap
* reference the codes measure 15.5 to 16.3 mV at the trim crossings. One
* code is 16 mV at VOUT, not 12, so that the 3 sigma
* mismatch spread and the process spread fit inside the trim span together.
XRH  VOUT NH   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=35.79
XRT1 NH   NT1  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=127.90
XRT2 NT1  T0   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=127.90
XRS0  T0   T1   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=7.05
XRS1  T1   T2   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.85
XRS2  T2   T3   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.65
XRS3  T3   T4   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.47
XRS4  T4   T5   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.29
XRS5  T5   T6   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=6.11
XRS6  T6   T7   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.95
XRS7  T7   T8   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.79
XRS8  T8   T9   VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.64
XRS9  T9   T10  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.49
XRS10 T10  T11  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.35
XRS11 T11  T12  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.22
XRS12 T12  T13  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=5.09
XRS13 T13  T14  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.96
XRS14 T14  T15  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=4.84
XRB1 T15  NB1  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=144.70
XRB2 NB1  NB2  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=144.70
XRB3 NB2  VSS  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=144.70

* ---- hysteresis ----------------------------------------------------------------
* HYS high shorts XRH (4.4% of the string), which lowers the threshold by about
* 55 mV at VOUT, and with the comparator's own share some 60 mV. It is no larger,
* because WAKE has to fall before VOUT is below 1.00 V after the RF stops, and the
* falling threshold is the start of that budget: with 5.5% (74 mV or more) WAKE
* fell at 1.006 V at ff_hot, and with 4.4% at 1.026 V. The switch carries the
* string current, so it is sized wide.
* It is a regular pfet, because an lvt switch here leaked enough across XRH at
* ff and 70 C to lift TAP by 7 mV and pull the threshold 13 mV low.
XMHP HB   HYS  VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHN HB   HYS  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHS NH   HB   VOUT VOUT sky130_fd_pr__pfet_01v8     w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- trim complements ------------------------------------------------------------
XMI0P S0B TRIM0 VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI0N S0B TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P S1B TRIM1 VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1N S1B TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P S2B TRIM2 VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2N S2B TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P S3B TRIM3 VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3N S3B TRIM3 VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- tap tree -------------------------------------------------------------------
* Each 2:1 selector is a pair of transmission gates; only a gate hangs on TAP,
* so no switch carries DC current and on-resistance sets the lag alone. Near
* the threshold the taps sit about 0.6 V below VOUT, where the lvt pfets carry
* most of the signal at ss_cold, so they are 1 um wide at 0.35 um.
* The selectors below are typed out by divider_tree.py; the rest of this file is hand-written.
* TRIM0, inputs T0 T1
XM00AN T0 S0B A0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM00AP T0 TRIM0 A0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM00BN T1 TRIM0 A0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM00BP T1 S0B A0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T2 T3
XM01AN T2 S0B A1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM01AP T2 TRIM0 A1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM01BN T3 TRIM0 A1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM01BP T3 S0B A1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T4 T5
XM02AN T4 S0B A2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM02AP T4 TRIM0 A2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM02BN T5 TRIM0 A2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM02BP T5 S0B A2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T6 T7
XM03AN T6 S0B A3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM03AP T6 TRIM0 A3 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM03BN T7 TRIM0 A3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM03BP T7 S0B A3 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T8 T9
XM04AN T8 S0B A4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM04AP T8 TRIM0 A4 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM04BN T9 TRIM0 A4 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM04BP T9 S0B A4 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T10 T11
XM05AN T10 S0B A5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM05AP T10 TRIM0 A5 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM05BN T11 TRIM0 A5 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM05BP T11 S0B A5 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T12 T13
XM06AN T12 S0B A6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM06AP T12 TRIM0 A6 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM06BN T13 TRIM0 A6 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM06BP T13 S0B A6 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM0, inputs T14 T15
XM07AN T14 S0B A7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM07AP T14 TRIM0 A7 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM07BN T15 TRIM0 A7 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM07BP T15 S0B A7 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM1, inputs A0 A1
XM10AN A0 S1B B0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10AP A0 TRIM1 B0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10BN A1 TRIM1 B0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10BP A1 S1B B0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM1, inputs A2 A3
XM11AN A2 S1B B1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11AP A2 TRIM1 B1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11BN A3 TRIM1 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11BP A3 S1B B1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM1, inputs A4 A5
XM12AN A4 S1B B2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12AP A4 TRIM1 B2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12BN A5 TRIM1 B2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12BP A5 S1B B2 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM1, inputs A6 A7
XM13AN A6 S1B B3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13AP A6 TRIM1 B3 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13BN A7 TRIM1 B3 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13BP A7 S1B B3 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM2, inputs B0 B1
XM20AN B0 S2B C0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20AP B0 TRIM2 C0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20BN B1 TRIM2 C0 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20BP B1 S2B C0 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM2, inputs B2 B3
XM21AN B2 S2B C1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21AP B2 TRIM2 C1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21BN B3 TRIM2 C1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21BP B3 S2B C1 VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* TRIM3, inputs C0 C1
XM30AN C0 S3B TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30AP C0 TRIM3 TAP VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30BN C1 TRIM3 TAP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30BP C1 S3B TAP VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- tap feed-forward -------------------------------------------------------------
* The comparator's input pair loads TAP with some 60 fF, which against the string's
* 1.5 Mohm made the tap lag a 0.7 V/us decay by about 0.12 us. XCFF from VOUT
* cancels that load and puts the tap about 30 ns ahead, a little of the comparator's own delay
* on the fall. At 280 fF the feed-forward brought WAKE's fall forward by about 50 mV of VOUT,
* but the trim at fs then ended at code 8 with a rising threshold of 1.218 V, where
* code 6 gives 1.187 V, and at 200 fF the trim at ss_passives_low ended at code 8
* with 1.215 V, where code 7 gives 1.200 V. After a rise the tap also reads high for
* some 0.5 us while it settles on the string.
XCFF VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 TAP VSS 3f
* wire load
CW2 NH  VSS 1f

.ends divider
