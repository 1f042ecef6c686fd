* ------------------------------------------------------------------------------
* rect.spice  three-stage Dickson rectifier with compensated shunt
* ------------------------------------------------------------------------------
.subckt rect RF VB VOUT VSS

* Drawn in layout/core.tcl, whose extraction replaces the estimated wire loads. Magic
* does not extract the p-well and deep n-well junctions, so they are left out here too.

* ---- stage 1, on the substrate ---------------------------------------------------
* The shunt gate is held just below threshold from VB through RG and CG. XMS1 is
* W/L 100 at 2.25 um2, for the 0 dBm peak and for matching against the replica.
* The diodes are 8 um at L 0.35 um, because the lvt model's reverse short-channel
* effect gives twice the current of L 0.15 um at 0.45 V (four times at ss_cold),
* and W 8 gave the most current at -15 dBm of W 3, 5, 8 and 12. The 0.5 pF
* coupling and storage capacitors sit where 0.25 to 0.7 pF moved start-up by
* less than 5%.
XMS1  P1   G1  VSS  VSS   sky130_fd_pr__nfet_01v8_lvt  w=15  l=0.15  nf=6  ad=2.17  as=2.9   pd=16.7  ps=22.3
XMD1  P1   P1  S1   VSS   sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XC1   P1   RF     sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
XCS1  S1   VSS    sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* ---- stages 2 and 3, deep n-well on VOUT, body on anode --------------------------
* The cathode takes the shared middle diffusion, since the anode junction is shorted.
XMS2  P2   S1  S1   S1    sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XMD2  S2   P2  P2   P2    sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XC2   P2   RF     sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66
XCS2  S2   VSS    sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

XMS3  P3   S2  S2   S2    sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XMD3  VOUT P3  P3   P3    sky130_fd_pr__nfet_01v8_lvt  w=8   l=0.35  nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XC3   P3   RF     sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

* ---- shunt gate filter -----------------------------------------------------------
* About 49 kohm and 0.5 pF. With the follower's output resistance the time constant
* is 0.25 us at tt; CG against the shunt's own Cgs keeps the RF on G1 near 20 mV
* at 0 dBm.
XRG   VB   G1  VSS    sky130_fd_pr__res_xhigh_po   w=0.35  l=6.7
XCG   G1   VSS    sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66

.ends rect
