* ------------------------------------------------------------------------------
* wakecmp.spice  wake comparator with time-qualified ready
* ------------------------------------------------------------------------------
.subckt wakecmp VOUT INP INM ICMP TRST WAKE HYS READY VSS

* ---- bias -----------------------------------------------------------------------
XMB  ICMP ICMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- preamp ---------------------------------------------------------------------
* The pair's 8 um2 each puts its offset near 2 mV (1 sigma, from the kit's Avt).
* The lvt pfet load has twice that Avt, and each load device drops about 0.2 V on
* its own 2 Mohm, which divides its threshold mismatch by about 1 + gm*R. At 1 by
* 1 um it still adds to the offset: over 20 mismatch samples the untrimmed
* threshold's sigma at VOUT is 13.0 mV, against 10.2 mV with 2 by 2 um loads
* (make trim-span at ff_passives_high). The load is that small for speed: on a falling tap only XM2's half of the signal reaches PA at once,
* and the mirror's half waits on PD, whose pole is the 2 Mohm against the loads'
* gates. With 2 by 2 um loads WAKE fell 0.115 us after the tap crossed VREF at
* ff_hot, and at a VOUT of 0.96 V, after the RF stopped. XMT is four times XMB,
* because on a slow input the decision waits on PA slewing on a current that
* grows with the overdrive. At twice XMB WAKE fell 0.12 to 0.18 us after the tap
* crossed VREF on a 0.7 V/us decay, which is 0.1 V of VOUT.
XMT  TL   ICMP VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1  PD   INP  TL  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2  PA   INM  TL  VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL3 VOUT SL3  VSS       sky130_fd_pr__res_xhigh_po  w=0.35 l=271
XRL4 VOUT SL4  VSS       sky130_fd_pr__res_xhigh_po  w=0.35 l=271
XM3  PD   PD   SL3 SL3  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4  PA   PD   SL4 SL4  sky130_fd_pr__pfet_01v8_lvt w=1    l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- gain stage -----------------------------------------------------------------
* XM5 is small and bare to keep PA light; its offset is divided by the preamp's gain.
* XM6 is twice XMB, as XMT is four times XMB: each load device then carries the
* current that XM5 is sized for at PA's balanced level, which holds the systematic
* offset that pfet against nfet strength sets. The untrimmed threshold at fs is
* 1.219 V against 1.209 V with XMT at twice XMB; with XMT doubled and XM6 not it
* was 1.239 V, and with XM5 also at 0.42 by 0.5 um 1.281 V (code 3).
XM5  SO   PA   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1    ad=0.24 as=0.24 pd=2.52 ps=2.52
XM6  SO   ICMP VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- current-starved inverter ---------------------------------------------------
* Both rails are limited to mirror currents, so SO resting mid-rail (VOUT held at
* the threshold during trim) draws nA, not the uA of a plain inverter.
XM7  WS   PD   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XM8  WK   SO   WS   VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9  WK   SO   WN   VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 WN   ICMP VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- ready timer ----------------------------------------------------------------
* About ICMP/2 charges RD to VOUT/2 in some 0.8 us at the ss_cold current;
* a slower reference only delays it. XMRL passes the timer current only once VREF
* (INM) is above about 0.45 V at ff_hot, so the start-up overshoot of the
* reference current cannot rush RD. It is a regular nfet, because an lvt one
* opened at 0.25 V at ff_hot, with VREF still 1 us from settling.
XMR1 RL   ICMP VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.7  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRL RP   INM  RL  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMR2 RP   RP   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1   l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 RD   RP   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1   l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
* RD's capacitor is mostly the gate of a regular nfet, whose capacitance rises once
* RD passes its threshold. A high threshold (ss_cold) leaves less of it below the
* trip point and a low one (ff_hot) more, which narrows the timer's spread over the
* corners, where ICMP, VOUT/2 and the MIM corner all slow ss_cold. With a 3 um MIM
* READY came at 0.92, 1.31 and 1.94 us at ff_hot, tt and ss_cold, and with the nfet
* alone at 0.90, 1.19 and 1.61 us, with VREF 5.0% short of settled at READY at
* ff_hot. XCRM adds a little fixed capacitance to move ff_hot later. A 2 um nfet
* gave 2.10 us at ss_cold with an earlier reference start-up, so a change of these
* sizes needs the wake bench at every corner.
XCRD VSS  RD   VSS VSS  sky130_fd_pr__nfet_01v8     w=1.85 l=1.85 ad=0.54 as=0.54 pd=4.28 ps=4.28
XCRM RD   VSS  sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4

* ---- ready reset ----------------------------------------------------------------
* Needs no bias. PK holds the peak of VOUT (XMPK has its well on PK, so PK does
* not follow VOUT down). When VOUT falls more than a threshold below PK, XMQ
* dumps PK's charge onto RG and XMK empties RD. XMG, long and weak, clears RG
* only once VOUT is back above about 0.7 V. XCPK is large because XMG still
* conducts while VOUT falls through 0.8 V, and a small PK bled away through XMQ
* and XMG at ff_hot before RD was empty.
* XMPK and XMQ are wide, so PK sits about 0.3 V below the peak and a fall from
* 1.10 V to 0.40 V empties RD at ss_cold; at minimum width it did not.
XMPK PK   PK   VOUT PK  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XCPK PK   VSS  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XMQ  RG   VOUT PK  PK   sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK  RD   RG   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG  RG   VOUT VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=8    ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- decision held low until READY and during TRST -------------------------------
* While READY is low, RB ties PA to the tail node TL, which is the preamp's
* "below" state, so the comparator leaves every start-up with WAKE low and decides
* "above" only once READY is up. With a reference that rises from below, PA
* otherwise stood high (the tap above a short VREF) until VREF passed the tap,
* and READY, rising within the 0.1 us that PA took to slew back, let a WAKE pulse
* of 30 to 40 ns through at a VOUT of 1.00 to 1.03 V at ff_hot. XMF goes to TL,
* not VSS: at VSS the pair's sources fell with it, XM2's gate on VREF went into
* strong inversion, and at ss_cold READY came 0.09 us later and WAKE at 2.05 us.
* XMFT does the same while TRST is high, so each trim trial decides from "below":
* from "above", a threshold a few mV over the forced 1.20 V is too small an
* overdrive to flip the preamp within the reset, and the hysteresis holds WAKE.
* XMFT has XMF's size, since it holds the same node against the same load current.
XMF  PA   RB   TL  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFT PA   TRST TL  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- ready buffer ---------------------------------------------------------------
XMA1 RB   RD   VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA2 RB   RD   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMA3 READY RB  VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
XMA4 READY RB  VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- reset input ----------------------------------------------------------------
XMC1 TB   TRST VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMC2 TB   TRST VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- output gating --------------------------------------------------------------
* NW = NAND(WK, READY, TB)
XMN1 NW   WK    VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN2 NW   READY VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 NW   TB    VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 NW   WK    NS1  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
XMN5 NS1  READY NS2  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
XMN6 NS2  TB    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52

* ---- outputs --------------------------------------------------------------------
* WAKE drives one inv_1 and 20 fF; HYS has its own inverter to keep that load off NW.
XMW1 WAKE NW    VOUT VOUT sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMW2 WAKE NW    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.52 ps=2.52
XMH1 HYS  NW    VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 HYS  NW    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 PA   VSS 1f
* wire load
CW2 SO   VSS 1f
* wire load
CW3 RD   VSS 2f
* wire load
CW4 NW   VSS 1f

.ends wakecmp
