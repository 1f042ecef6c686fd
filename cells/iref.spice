* ------------------------------------------------------------------------------
* iref.spice  beta-multiplier current reference and wake reference
* ------------------------------------------------------------------------------
.subckt iref VOUT VREF IREP ICMP ILIM VSS

* ---- beta multiplier ------------------------------------------------------------
* K = 8 in weak inversion, so R1 carries n*VT*ln(8), about 75 mV, at 50 nA.
* L = 1 um keeps the loop poles near 10 MHz for settling well inside 1 us.
XMP1 PG   PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1   l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMP2 NB   PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1   l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN1 NB   NB VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1   l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
XMN2 PG   NB NS   VSS  sky130_fd_pr__nfet_01v8_lvt w=8   l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1  NS   VSS VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=280

* ---- wake reference -------------------------------------------------------------
* VREF = VGS(MN3) + I3*R2, about 0.59 V at tt. XMP3 is four times MP1 in width
* but carries only about 1.5*I, because the narrow mirror devices conduct more
* per micron. R2 and R1 are the same material, so I3*R2 follows (R2/R1)*n*VT*ln(8)
* and carries no resistor tempco; its length sets the temperature balance.
* R2 in xhigh_po keeps R2 times the VREF load near 0.1 us, where high_po would
* hold VREF back by over 1 us. VREF rises about 0.15 V per volt of VOUT (channel
* length modulation of the L = 1 um core); the divider and the limiter allow
* for it.
XMP3 VREF PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XR2  VREF VD VSS       sky130_fd_pr__res_xhigh_po  w=0.35 l=380
XMN3 VD   VD VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- current outputs ------------------------------------------------------------
XMP4 IREP PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP5 ICMP PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 ILIM PG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=0.6  l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78

* ---- start-up -------------------------------------------------------------------
* From all nodes discharged, CK holds SX near 0.7*VOUT on any ramp and the
* off-biased XMU keeps it there with pA. MS then pulls PG down until MN1 carries
* current and MD drains SX. A pull-up biased on would grow with VOUT and beat MD
* above 1.4 V, which lifts VREF and lets the limiter's loop run away.
XMS  PG   SX  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD  SX   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMU  SX   VOUT VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK  VOUT SX  sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 PG   VSS 3f
* wire load
CW2 NB   VSS 2f
* wire load
CW3 VREF VSS 5f

.ends iref
