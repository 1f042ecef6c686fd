limstep: whole macro settled at -10 dBm into 2 uA, then stepped to 0 dBm

.include ../cells/intwake.spice
.include rfsource.spice

* ---- -10 dBm into 2 uA, stepped to 0 dBm at 3.5 us -----------------------------------
XDUTB   RFB VOUTB WAKEB 0 0 0 0 0 0 intwake
XSRCB   RFB 0 rfsource dbm=-10 ton=100n toff=1 dbm2=0 tstep=3.5u
XINVB   WAKEB 0 0 VOUTB VOUTB WAKEBB sky130_fd_sc_hd__inv_1
CWAKEB  WAKEB 0 20f
CWAKEBB WAKEBB 0 2f
BLOADB  VOUTB 0 I = 2u*tanh(v(VOUTB)/0.05)

.save v(VOUTB) v(xdutb.ready) v(xdutb.xrect.p1) v(xdutb.xrect.s1) v(xdutb.xrect.p2)
+ v(xdutb.xrect.s2) v(xdutb.xrect.p3)
.tran 0.1n 4.5u 0 0.05n uic
.control
set num_threads=1
run
meas tran ready_at_step find v(xdutb.ready) at=3.49u
meas tran vout_at_step find v(VOUTB) at=3.49u

* the step is judged only with READY high, so a late READY leaves the row without a figure
if ready_at_step > 0.5*vout_at_step
  meas tran step_vout_max_v max v(VOUTB) from=3.5u to=4.5u
else
  echo "limstep: READY is low at the step, so the step is not judged"
end

* settled stage-1 minimum, 0 dBm with READY high
meas tran pump_min_settled_v min v(xdutb.xrect.p1) from=4.0u to=4.5u

* p-wells of stages 2 and 3 against the deep n-well on VOUT, forward positive
let fwd_b = max(v(xdutb.xrect.p3) - v(VOUTB), v(xdutb.xrect.p2) - v(VOUTB))
let fwd_b = max(fwd_b, max(v(xdutb.xrect.s1) - v(VOUTB), v(xdutb.xrect.s2) - v(VOUTB)))
let p3_fwd_b = v(xdutb.xrect.p3) - v(VOUTB)
meas tran pwell_fwd_m10dbm_v max fwd_b from=0 to=3.5u
meas tran p3_fwd_m10dbm_v max p3_fwd_b from=0 to=3.5u
.endc
.end
