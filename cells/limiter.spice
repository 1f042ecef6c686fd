* ------------------------------------------------------------------------------
* limiter.spice  regulating and start-up shunt clamps of VOUT
* ------------------------------------------------------------------------------
.subckt limiter VOUT VREF ILIM READY VSS

* ---- sense divider --------------------------------------------------------------
* VS = 0.405*VOUT. The light clamp of bench stab settles at 1.75 V at tt, 1.80 V
* at ss_cold and 1.70 V at ff_hot (signoff sim, stab, each corner). 45 Mohm of
* xhigh_po draws 27 nA at 1.20 V. XCA and XCB hold the ratio above the string's
* own RC corner, so VS follows a fast VOUT edge at once. XCA is a little large on
* purpose, so VS settles from above and the clamp errs early.
XRA1 VOUT SA1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1815
XRA2 SA1  VS  VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1815
XRB1 VS   SB1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1236
XRB2 SB1  VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1236
XCA  VOUT VS  sky130_fd_pr__cap_mim_m3_1 w=11.9 l=11.9
XCB  VS   VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ---- regulating amplifier ------------------------------------------------------
* An nfet pair, so GA can swing up to VOUT and shut XMG5 off at any VOUT. ILIM
* (about 30 nA) is mirrored 1:1 into the tail.
XMB  ILIM ILIM VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT  TL   ILIM VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 GA   VS   TL   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 DA   VREF TL   VSS  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 DA   DA   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 GA   DA   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GA is the dominant pole. Its capacitor goes to VSS, not VOUT, so a fast rise of
* VOUT lands straight on the VSG of XMG5.
XCA2 GA   VSS  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- gate driver ----------------------------------------------------------------
* XMG5 sources current that grows exponentially with overdrive. XRG (0.5 Mohm)
* empties GR within about 50 ns when VOUT falls back and draws nothing while GR
* is low. XCFF puts a VOUT edge straight onto GR and adds the phase advance that
* keeps the loop above 45 degrees at full clamp current.
XMG5 GR   GA   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRG  GR   VSS  VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=68
XCFF VOUT GR   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* ---- regulating shunt ----------------------------------------------------------
* lvt, so GR needs under 0.7 V for 200 uA at ss_cold; at GR = 0 it leaks nA.
XMSR VOUT GR   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- fast path ------------------------------------------------------------------
* XCF holds VF while VOUT jumps, so XMF sources about 19 times the charging
* current of XCF into GR on an edge. It idles at a few nA. XMFG parks VF at VOUT
* while READY is low; otherwise the start-up ramp (1.4 V/us) would pour some
* 3 uA through XMF into XMGR. A larger XCF catches the 0 dBm step better at
* ss_cold but lifts GR on the slow rise after wake. XMFG is lvt because a
* standard pfet stays off below about 0.8 V at ss_cold, where the unparked fast
* path lifted GR and the shunt held VOUT near 0.7 V on the way up (signoff sim,
* wake, ss_cold).
XMFG VF   READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFD VF   VF   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCF  VF   VSS  sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMF  GR   VF   VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- ready gating ---------------------------------------------------------------
* While READY is low GR is held at VSS and GA near VOUT, by XMGH and by the
* diode XMGD (a copy of XMG5 at ILIM) through XMGP. XMI1 and XMGR are lvt so
* that GR is held from VOUT of about 0.5 V at ss_cold.
XMI1 RB   READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2 RB   READY VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGR GR   RB    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGD GD   GD    VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP GA   READY GD   VOUT sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMGH parks GA at VOUT while READY is low. Below about 0.9 V the diode path
* cannot follow a start-up ramp, and XMG5 then drove 10 to 17 uA through XMGR at
* ss_cold. lvt at L 1 um, so it still switches at 0.5 V and leaks little.
XMGH GA   READY VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGT GD   RB    GK   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGK GK   ILIM  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=2    ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- start-up clamp -------------------------------------------------------------
* A pfet threshold into 0.74 Mohm sets the gate of XMSS, so it conducts on the way
* up with no bias. Sized for at most 2 uA at 1.25 V at ff_hot and 200 uA at
* 1.82 V at ss_cold. Once READY is high, XMSW opens and XMSE adds a second
* threshold, which leaves the path armed as a backstop above the regulated level.
XMSE NS   NS   VOUT VOUT sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSW NS   SW   VOUT VOUT sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSD GS   GS   NS   VOUT sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS  GS   VSS  VSS       sky130_fd_pr__res_xhigh_po w=0.35 l=100
XMSS VOUT GS   VSS  VSS  sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* ---- start-up release -----------------------------------------------------------
* SW is pulled low at once while READY is low and climbs to READY through about
* 15 Mohm and 0.4 pF once READY is high, so XMSW lets go of XMSE over about 2 us
* near the end of a 6 us ramp. A faster release outruns the amplifier at ss_cold.
XMSP SW   RB    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRR  READY SW   VSS      sky130_fd_pr__res_xhigh_po w=0.35 l=2040
XCR  SW   VSS  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 GR   VSS 2f
* wire load
CW2 VS   VSS 2f
* wire load
CW3 GS   VSS 1f

.ends limiter
