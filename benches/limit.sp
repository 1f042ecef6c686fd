limit: whole macro at 0 dBm from zero state

.include ../cells/intwake.spice
.include rfsource.spice

* ---- 0 dBm from zero state, no external load ---------------------------------------
XDUTA   RFA VOUTA WAKEA 0 0 0 0 0 0 intwake
XSRCA   RFA 0 rfsource dbm=0 ton=100n toff=1
XINVA   WAKEA 0 0 VOUTA VOUTA WAKEBA sky130_fd_sc_hd__inv_1
CWAKEA  WAKEA 0 20f
CWAKEBA WAKEBA 0 2f

.save v(VOUTA) v(xduta.xrect.p1) v(xduta.xrect.g1) v(xduta.xrect.s1) v(xduta.xrect.p2)
+ v(xduta.xrect.s2) v(xduta.xrect.p3)
.tran 0.1n 4.5u 0 0.05n uic
.control
set num_threads=1
run
meas tran vout_max_v max v(VOUTA)
meas tran pump_min_v min v(xduta.xrect.p1)

* p-wells of stages 2 and 3 against the deep n-well on VOUT, forward positive
let fwd_a = max(v(xduta.xrect.p3) - v(VOUTA), v(xduta.xrect.p2) - v(VOUTA))
let fwd_a = max(fwd_a, max(v(xduta.xrect.s1) - v(VOUTA), v(xduta.xrect.s2) - v(VOUTA)))
let p3_fwd_a = v(xduta.xrect.p3) - v(VOUTA)
meas tran pwell_fwd_0dbm_v max fwd_a
meas tran p3_fwd_0dbm_v max p3_fwd_a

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
