* ------------------------------------------------------------------------------
* follower.spice  unity-gain buffer from the replica to the shunt gate
* ------------------------------------------------------------------------------
.subckt follower VOUT IN OUT VSS

* ---- tail ------------------------------------------------------------------------
* Gate on VSS, so the tail conducts from the first few hundred millivolts of VOUT and
* the amplifier has no zero-current state. The long lvt device keeps the overdrive large,
* which holds the tail current within about 3x over process and temperature. Two
* devices take the gate RC from 0.45 to 0.27 us at ss_cold.
XMT1  TAIL  VSS   VOUT  VOUT  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42
XMT2  TAIL  VSS   VOUT  VOUT  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=20  nf=1  ad=0.122  as=0.122  pd=1.42  ps=1.42

* ---- input pair, output tied to the inverting input -----------------------------
XMI   X     IN    TAIL  VOUT  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2  nf=4  ad=2.32  as=3.48  pd=17.2  ps=25.7
XMF   OUT   OUT   TAIL  VOUT  sky130_fd_pr__pfet_01v8_lvt  w=16  l=2  nf=4  ad=2.32  as=3.48  pd=17.2  ps=25.7

* ---- mirror load -----------------------------------------------------------------
* lvt devices put X near the replica voltage, so both halves see the same drain bias.
XMD   X     X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XMM   OUT   X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt  w=8   l=2  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2

* ---- layout ----------------------------------------------------------------------
* Drawn in layout/core.tcl, so this file carries no wire loads. The pair's dummies sit on
* TAIL and the mirror's on X, and extraction gives those nets their capacitance.

.ends follower
