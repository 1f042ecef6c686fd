* ------------------------------------------------------------------------------
* cstore.spice  output storage capacitor, 4 pF MIM
* ------------------------------------------------------------------------------
.subckt cstore VOUT VSS

* four 1 pF units, 22.2 um square at 2 fF/um2 (0.15 um edge growth included)
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* wire load, M3 bottom plates to substrate
CW1 VOUT VSS 40f

.ends cstore
