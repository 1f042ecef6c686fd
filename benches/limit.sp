limit: whole macro at 0 dBm from zero state, and a step to 0 dBm once settled

.include ../cells/intwake.spice
.include rfsource.spice

* ---- 0 dBm from zero state, no external load ---------------------------------------
XDUTA   RFA VOUTA WAKEA 0 0 0 0 0 0 intwake
XSRCA   RFA 0 rfsource dbm=0 ton=100n toff=1
XINVA   WAKEA 0 0 VOUTA VOUTA WAKEBA sky130_fd_sc_hd__inv_1
CWAKEA  WAKEA 0 20f
CWAKEBA WAKEBA 0 2f

* ---- -10 dBm into 2 uA, stepped to 0 dBm at 3.5 us -----------------------------------
XDUTB   RFB VOUTB WAKEB 0 0 0 0 0 0 intwake
XSRCB   RFB 0 rfsource dbm=-10 ton=100n toff=1 dbm2=0 tstep=3.5u
XINVB   WAKEB 0 0 VOUTB VOUTB WAKEBB sky130_fd_sc_hd__inv_1
CWAKEB  WAKEB 0 20f
CWAKEBB WAKEBB 0 2f
BLOADB  VOUTB 0 I = 2u*tanh(v(VOUTB)/0.05)

.save v(VOUTA) v(VOUTB) v(xdutb.ready) v(xduta.xrect.p1) v(xduta.xrect.g1) v(xduta.xrect.s1)
+ v(xduta.xrect.p2) v(xduta.xrect.s2) v(xduta.xrect.p3) v(xdutb.xrect.p1) v(xdutb.xrect.s1)
+ v(xdutb.xrect.p2) v(xdutb.xrect.s2) v(xdutb.xrect.p3)
.tran 0.1n 4.5u 0 0.05n uic
.control
run
meas tran vout_max_v max v(VOUTA)
meas tran pump_min_v min v(xduta.xrect.p1)
meas tran ready_at_step find v(xdutb.ready) at=3.49u
meas tran vout_at_step find v(VOUTB) at=3.49u
meas tran step_vout_max_v max v(VOUTB) from=3.5u to=4.5u

* settled stage-1 minimum, 0 dBm with READY high
meas tran pump_min_settled_v min v(xdutb.xrect.p1) from=4.0u to=4.5u

* p-wells of stages 2 and 3 against the deep n-well on VOUT, forward positive
let fwd_a = max(v(xduta.xrect.p3) - v(VOUTA), v(xduta.xrect.p2) - v(VOUTA))
let fwd_a = max(fwd_a, max(v(xduta.xrect.s1) - v(VOUTA), v(xduta.xrect.s2) - v(VOUTA)))
let fwd_b = max(v(xdutb.xrect.p3) - v(VOUTB), v(xdutb.xrect.p2) - v(VOUTB))
let fwd_b = max(fwd_b, max(v(xdutb.xrect.s1) - v(VOUTB), v(xdutb.xrect.s2) - v(VOUTB)))
let p3_fwd_a = v(xduta.xrect.p3) - v(VOUTA)
let p3_fwd_b = v(xdutb.xrect.p3) - v(VOUTB)
meas tran pwell_fwd_0dbm_v max fwd_a
meas tran pwell_fwd_m10dbm_v max fwd_b from=0 to=3.5u
meas tran p3_fwd_0dbm_v max p3_fwd_a
meas tran p3_fwd_m10dbm_v max p3_fwd_b from=0 to=3.5u

* rectifier junctions, gates and the deep n-well, each as a magnitude
let p1 = v(xduta.xrect.p1)
let g1 = v(xduta.xrect.g1)
let s1 = v(xduta.xrect.s1)
let p2 = v(xduta.xrect.p2)
let s2 = v(xduta.xrect.s2)
let p3 = v(xduta.xrect.p3)
let vo = v(VOUTA)
let vdev_max_v = vecmax(abs(p1))
let vdev_max_v = max(vdev_max_v, vecmax(abs(g1 - p1)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(p1 - s1)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(p2 - s1)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(s2 - p2)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(p3 - s2)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(vo - p3)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(vo - s1)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(vo - p2)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(vo - s2)))
let vdev_max_v = max(vdev_max_v, vecmax(abs(vo)))
print vdev_max_v
.endc
.end
