startup: reference and shunt-gate settling from zero state, VOUT stepped and ramped
* ------------------------------------------------------------------------------
* startup.sp  start-up of iref, replica, follower and rect
* ------------------------------------------------------------------------------
.include benches/rfsource.spice

.param tstep_end = 20n
.param tramp_end = 5.01u

* ---- fast step: 0 to VOUT in 10 ns -------------------------------------------------
VDRVS  DRVS   0  pwl(0 0 10n 0 {tstep_end} {vdd})
RFORS  DRVS   VOUTS 1k
XIREFS VOUTS  VREFS IREPS ICMPS ILIMS 0  iref
VIRS   IREPS  VREPS 0
XREPS  VREPS  0  replica
XFOLS  VOUTS  VREPS VBS   0  follower
XRECS  RFS    VBS   VOUTS 0  rect
XSRCS  RFS    0  rfsource dbm=-60 ton=1 toff=1.5
CWRFS  RFS    0  20f
XCMPS  ICMPS  ICMPS 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIMS  ILIMS  ILIMS 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- slow ramp: 0 to VOUT in 5 us --------------------------------------------------
VDRVR  DRVR   0  pwl(0 0 10n 0 {tramp_end} {vdd})
RFORR  DRVR   VOUTR 1k
XIREFR VOUTR  VREFR IREPR ICMPR ILIMR 0  iref
VIRR   IREPR  VREPR 0
XREPR  VREPR  0  replica
XFOLR  VOUTR  VREPR VBR   0  follower
XRECR  RFR    VBR   VOUTR 0  rect
XSRCR  RFR    0  rfsource dbm=-60 ton=1 toff=1.5
CWRFR  RFR    0  20f
XCMPR  ICMPR  ICMPR 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIMR  ILIMR  ILIMR 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ICMP and ILIM each feed a copy of the bias diode of wakecmp and limiter.

.control
set num_threads=1
save i(virs) i(virr) v(xrecs.g1) v(xrecr.g1) v(vouts) v(voutr)

* every node starts discharged
tran 2n 9u 0 5n uic

* final values over the last 200 ns
meas tran irep_s_end avg i(virs) from=8.8u to=9u
meas tran irep_r_end avg i(virr) from=8.8u to=9u
meas tran gate_s_end avg v(xrecs.g1) from=8.8u to=9u
meas tran gate_r_end avg v(xrecr.g1) from=8.8u to=9u

* last time outside the band, less the time the drive reaches VOUT
let out_s = time*(abs(i(virs)/irep_s_end - 1) gt 0.05)
let out_r = time*(abs(i(virr)/irep_r_end - 1) gt 0.05)
let ref_s = vecmax(out_s) - 20n
let ref_r = vecmax(out_r) - 5.01u
let ref_t_us_step = (ref_s gt 0)*abs(ref_s)*1e6
let ref_t_us_ramp = (ref_r gt 0)*abs(ref_r)*1e6

let off_s = time*(abs(v(xrecs.g1) - gate_s_end) gt 5m)
let off_r = time*(abs(v(xrecr.g1) - gate_r_end) gt 5m)
let fol_s = vecmax(off_s) - 20n
let fol_r = vecmax(off_r) - 5.01u
let fol_t_us_step = (fol_s gt 0)*abs(fol_s)*1e6
let fol_t_us_ramp = (fol_r gt 0)*abs(fol_r)*1e6

* reference ready on the ramp, and VOUT at that time
let ref_ready_ramp = vecmax(out_r)
meas tran vout_ref_ready_v find v(voutr) at=$&ref_ready_ramp
let ref_ready_ramp_us = ref_ready_ramp*1e6

let irep_na = irep_s_end*1e9
let gate_mv = gate_s_end*1e3
echo "irep_na = $&irep_na"
echo "gate_mv = $&gate_mv"
echo "ref_t_us = $&ref_t_us_step"
echo "ref_t_us = $&ref_t_us_ramp"
echo "ref_ready_ramp_us = $&ref_ready_ramp_us"
echo "vout_ref_ready_v = $&vout_ref_ready_v"
echo "fol_t_us = $&fol_t_us_step"
echo "fol_t_us = $&fol_t_us_ramp"
.endc
.end
