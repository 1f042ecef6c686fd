* ------------------------------------------------------------------------------
* iref.spice  beta-multiplier current reference and wake reference
* ------------------------------------------------------------------------------
.subckt iref VOUT VREF IREP ICMP ILIM VSS

* ---- degenerated pfet mirror ---------------------------------------------------
* About 105 nA a branch. Each pfet drops about 0.19 V on its own 1.8 Mohm, which
* cuts the mirror's mismatch about sixfold against a bare weak-inversion mirror
* and raises its output resistance, which takes most of the supply slope out of
* VREF. The lvt pfet has twice the nfet's Avt (10.9 mV um), so the pair is 8 um2
* each. The bodies sit on their sources to keep the headroom at 1.0 V.
XRS1 VOUT SP1  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=244
XRS2 VOUT SP2  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=244
XMP1 PG   PG   SP1 SP1  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58
XMP2 VREF PG   SP2 SP2  sky130_fd_pr__pfet_01v8_lvt w=4    l=2   ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- beta multiplier core and wake reference -----------------------------------
* K = 8 at L = 4 um puts about 70 mV across R1. VREF = VGS(MN1) + I*R2 is taken
* in the core branch itself, so no further mirror ratio enters it. Any offset of
* MN1 reaches VREF about five times over (once in VGS, four times through the
* PTAT current), which sets its 8 um2; MN2 enters four times at 64 um2. Larger
* devices slow NB past the start-up budget at ss_cold. R2 against R1 sets the
* temperature balance, and both are the same material, so the resistor tempco
* cancels in I*R2.
XMN2 PG   NB   NS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=4   ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1  NS   VSS  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=105
XR2  VREF NB   VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=330
XMN1 NB   NB   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=4   ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- current outputs ------------------------------------------------------------
* Degenerated like the core, at L = 1 um to keep PG light. Their mismatch does not
* reach VREF. Nominal IREP and ICMP 50 nA, ILIM 30 nA.
XRS4 VOUT SP4  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=622
XMP4 IREP PG   SP4 SP4  sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1   ad=0.23 as=0.23 pd=2.14  ps=2.14
XRS5 VOUT SP5  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=622
XMP5 ICMP PG   SP5 SP5  sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1   ad=0.23 as=0.23 pd=2.14  ps=2.14
XRS6 VOUT SP6  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=1030
XMP6 ILIM PG   SP6 SP6  sky130_fd_pr__pfet_01v8_lvt w=0.46 l=1   ad=0.13 as=0.13 pd=1.62  ps=1.62

* ---- start-up -------------------------------------------------------------------
* From all nodes discharged, CK holds SX near 0.8*VOUT on any ramp and the
* off-biased XMU keeps it there with pA. MS then pulls PG down, and XMSP with
* XMSB charges NB straight from VOUT, because through R2 alone the core's gate
* load would take over 1 us. MD, wide so that it beats CK's displacement current
* on the ramp, drains SX once NB nears its final level, which opens both paths.
XMS  PG   SX  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD  SX   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMU  SX   VOUT VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP SQ   PG  VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB SQ   SX  NB   VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCK  VOUT SX  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 PG   VSS 3f
* wire load
CW2 NB   VSS 2f
* wire load
CW3 VREF VSS 5f

.ends iref
