* ------------------------------------------------------------------------------
* iref.spice  beta-multiplier current reference and bandgap wake reference
* ------------------------------------------------------------------------------
.subckt iref VOUT VREF IREP ICMP ILIM VSS

* ---- degenerated pfet mirror ---------------------------------------------------
* About 170 nA a branch. Each pfet drops about 0.34 V on its own 1.95 Mohm, so a
* 1 mV offset moves its branch current by only about 0.3%. The VREF branch
* current reaches VREF in full through RA, which sets the 16 um2 of each pfet.
* The bodies sit on their sources for headroom. The source resistors lie over an
* n-well on VOUT, their substrate terminal, so that their capacitance moves with
* VOUT: over the substrate, the output branches lagged the startup bench's 5 us
* ramp, IREP was still 5% off 1.03 us after the ramp ended at ss_cold (ref_startup
* over its 1 us), and ICMP's lag put READY, and t_wake at ss_cold, at 2.41 us.
XRS1 VOUT SP1  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=264
XRS2 VOUT SP2  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=264
XRS3 VOUT SP3  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=264
XMP1 PG   PG   SP1 SP1  sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 NB   PG   SP2 SP2  sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 VREF PG   SP3 SP3  sky130_fd_pr__pfet_01v8_lvt w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- PTAT core -----------------------------------------------------------------
* K = 16 puts about 107 mV across R1. An offset of MN1 or MN2 reaches VREF about
* 3.4 times over through the PTAT current, which sets their 16 and 64 um2. MN1
* is long rather than MN2 wide, because more gate on NB slows the start-up past
* its budget at ss_cold. R1 is 0.7 um wide to keep its mismatch below MN1's.
* MN2 has two fingers with PG on the shared middle drain, which halves the
* junction that PG, moving with VOUT, has to charge.
XMN2 PG   NB   NS  VSS  sky130_fd_pr__nfet_01v8_lvt w=16   l=4   nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XR1  NS   VSS  VSS      sky130_fd_pr__res_xhigh_po  w=0.7  l=200
XMN1 NB   NB   VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=2    l=8   ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- wake reference ------------------------------------------------------------
* VREF = RB/(RA + RB) * (VEB + I*RA), a sub-bandgap sum of the pnp's VEB and the
* PTAT current. The MOS thresholds, which the kit moves by 27 mV between tt and
* sf or fs, no longer enter VREF directly. RA and RB set the level and the
* temperature balance, and with R1 of the same material the resistor corners
* and tempco cancel. The smallest pnp gives the highest VEB, which leaves the
* PTAT term, and with it the core's mismatch, the smallest share.
XRA  VREF QE   VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=485.9
XRB  VREF VSS  VSS      sky130_fd_pr__res_xhigh_po  w=0.35 l=602.3
XQ1  VSS  VSS  QE       sky130_fd_pr__pnp_05v5_W0p68L0p68

* ---- current outputs ------------------------------------------------------------
* Degenerated like the core, at L = 1 um to keep PG light. Their mismatch does not
* reach VREF. Nominal IREP and ICMP 50 nA, ILIM 30 nA.
XRS4 VOUT SP4  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=1060
XMP4 IREP PG   SP4 SP4  sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1   ad=0.23 as=0.23 pd=2.14  ps=2.14
XRS5 VOUT SP5  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=1060
XMP5 ICMP PG   SP5 SP5  sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1   ad=0.23 as=0.23 pd=2.14  ps=2.14
XRS6 VOUT SP6  VOUT      sky130_fd_pr__res_xhigh_po  w=0.35 l=1780
XMP6 ILIM PG   SP6 SP6  sky130_fd_pr__pfet_01v8_lvt w=0.46 l=1   ad=0.13 as=0.13 pd=1.62  ps=1.62

* ---- start-up -------------------------------------------------------------------
* From all nodes discharged, CKY and CK hold SY and SX near 0.8*VOUT on any ramp,
* and the off-biased XMUY and XMU keep them there with pA. Two paths start the
* core, and each stops on its own once the core conducts:
* - MS pulls PG down, which charges the 0.4 pF of mirror gate that MN2 alone would
*   take over 1 us to pull. MDY, 80 times MN1's W/L, drains SY as soon as MN1
*   carries a few percent of its final current, so the mirror is not held at its
*   full (VOUT - VSG)/RS while NB charges. With MS held until NB neared its final
*   level, the core ran at 1.8 times its current and VREF overshot to 0.96 V.
* - XMSP (gate on VSS) with the follower XMSB charges NB, the 0.5 pF of MN1 and
*   MN2 gate, from VOUT. MD has MN1's length and half its width, so it drains SX
*   when MN1's current reaches about twice CK's charging current, near half the
*   final current on a 1.5 V/us rise and less on slower ones: NB is brought up
*   to a floor below its final level and the loop settles the rest from below.
*   XMSP no longer takes PG, so this path does not push the mirror.
* Both paths stop on NB, which after VOUT has collapsed between bursts can still hold
* about 0.33 V at ss_cold before the collapse reset below has emptied it. On the next
* rise MDY and MD then stop both paths at once, SY never reaches MS's threshold, and
* the core creeps up on its own. A third path does not read NB:
* - CKA, the size of CKY, couples SA to VOUT, and XMS2 pulls PG from it. XMS2's
*   gate is most of SA's load, so SA follows about 0.65*VOUT, on the rise and on
*   the fall alike, and XMS2 pulls PG only from a VOUT of about 1.2 V at ss_cold, after
*   MS has acted on a rise from zero. XMDZ stops it once VREF rises, and VREF
*   follows the core's current through RA and RB within about 0.1 us, so it holds
*   no charge over a gap.
* - XMS2 is regular and 16 um long, an eighth of MS's W/L on a higher threshold,
*   because the stop on VREF comes late at ss_cold, where at L 8 um VREF stood up
*   to 5.2% high when READY rose. XMDZ's 4 um set the stop between that and an early
*   one at ff_hot, where a wider XMDZ left VREF low at READY. XMUA keeps SA up with
*   pA like XMUY.
XMS  PG   SY  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDY SY   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=10   l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMUY SY   VOUT VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKY VOUT SY  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMD  SX   NB  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU  SX   VOUT VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP SQ   VSS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSB SQ   SX  NB   VSS  sky130_fd_pr__nfet_01v8_lvt w=3    l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCK  VOUT SX  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMS2 PG   SA  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=16  ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDZ SA   VREF VSS VSS  sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUA SA   VOUT VOUT VOUT sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKA VOUT SA  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- collapse reset -------------------------------------------------------------
* Once VOUT has collapsed between bursts, NB would keep about 0.3 V at ss_cold,
* drained only by MN1's subthreshold current, and the fall couples SX, SY and PG
* below VSS. On the next rise MDY and MD would then take the core for running and
* drain SY and SX at once, and the core would creep up on its own. NH holds VOUT's
* peak, and XMIP, powered from it, raises RZ once VOUT is near VSS. RZ empties NB and
* returns SX, SY and PG to VSS, and holds them until XMIN pulls it down as VOUT
* passes about 0.6 V on the next rise. After a short burst NH is only about 0.45 V
* at ss_cold, so RZ rises only with VOUT below about 0.15 V and NB empties over some
* hundreds of ns; when the RF returns sooner, XMS2 above starts the core. The low NH
* sets the sizes:
* - XMIP is wide and XMIN long, so RZ rises with VOUT still near 0.15 V.
* - NB's device is lvt and wide, to empty 0.5 pF at that gate drive.
* - The other three are regular and long. They pull a node up from below VSS but
*   barely hold one against CK and CKY on a rise.
XMH  NH   NH   VOUT NH  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCH  NH   VSS  sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XMIP RZ   VOUT NH   NH  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN RZ   VOUT VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZN NB   RZ   VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMZP PG   RZ   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZX SX   RZ   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZY SY   RZ   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- tracking of VOUT edges -------------------------------------------------------
* PG and the sources move with VOUT, and the charge of every capacitance from them to
* a still node (MN2's drain junction and overlap, the output drains) comes out of
* MN2's current, so on a falling VOUT the mirror ran about 9% low and VREF read
* 31 mV under its static value at 1.08 V on a 0.7 V/us fall. CC from VOUT onto NS
* draws charge through MN2's channel, which puts it back in the mirror; the loop
* leaves a residue of about 1/ln(K). It works the same way on a rise, where it
* holds the core back. At about 20 fF it cancelled the fall in full, but VREF was
* then 6.7% low at READY at ff_hot, and with VREF answering VOUT in the limiter's
* loop the light clamp's phase margin at tt fell to 46 degrees. At about 10 fF it
* cancels about half of the fall, with the phase margin back at 55 degrees.
XCC  NS   VOUT sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* ---- wire loads -----------------------------------------------------------------
* wire load
CW1 PG   VSS 3f
* wire load
CW2 NB   VSS 2f
* wire load
CW3 VREF VSS 5f

.ends iref
