stab: loop gain of the follower and of the limiter's regulating loop

* ---- follower loop ------------------------------------------------------------
* The follower's inverting input is tied to its output inside the cell, so the loop
* cannot be opened at a pin. VFLA injects in series with IN, and the loop gain is
* recovered from the closed-loop gain H as T = H/(1 - H), exact for a unity-feedback
* loop. The load is the real one, rect's RC and shunt gate, with RF quiet.
.include benches/rfsource.spice

VFLD   fol_v    0         {vdd}
XFLI   fol_v    fol_ref   fol_rep  fol_cmp  fol_lim  0  iref
XFLC   fol_cmp  fol_cmp   0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFLL   fol_lim  fol_lim   0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFLR   fol_rep  0         replica
VFLA   fol_in   fol_rep   DC 0 AC 1
XFLF   fol_v    fol_in    fol_vb   0  follower
XFLT   fol_rf   fol_vb    fol_v    0  rect
XFLS   fol_rf   0         rfsource dbm=-60 ton=1 toff=1.5
CFLW   fol_rf   0         20f
* ---- end follower loop --------------------------------------------------------

* ---- limiter loop -------------------------------------------------------------
* Each copy feeds the limiter's VOUT pin at DC through LLB* and drives it for AC
* through CLB*. FLR* copies the pin's AC current into a replica of the real VOUT
* load (cstore and the rectifier's 300 kohm), whose voltage is the returned
* signal. The reference sits on the pin too, so VREF's supply slope is in the
* loop. Light: 8 uA in, about 2.5 uA clamped. Full: 206 uA in, about 200 uA.
.include ../cells/iref.spice
.include ../cells/limiter.spice
.include ../cells/cstore.spice

* light clamp current
ILDL  0       lim_el  8u
RLRL  lim_el  0       300k
XLSL  lim_el  0       cstore
LLBL  lim_el  lim_pl  1e9
CLBL  lim_al  lim_pl  1
VLAL  lim_sl  0       DC 0 AC 1
VLSL  lim_sl  lim_al  0
BLDL  lim_dl  0       V = v(lim_pl)
RLDL  lim_dl  lim_rl  1k
XLIL  lim_pl  lim_vl  lim_nl  lim_cl  lim_il  0  iref
XLML  lim_pl  lim_vl  lim_il  lim_rl  0  limiter
XLNL  lim_nl  lim_nl  0  0  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLCL  lim_cl  lim_cl  0  0  sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
FLRL  0       lim_tl  VLSL  1
RLTL  lim_tl  0       300k
XLTL  lim_tl  0       cstore

* full clamp current
ILDF  0       lim_ef  206u
RLRF  lim_ef  0       300k
XLSF  lim_ef  0       cstore
LLBF  lim_ef  lim_pf  1e9
CLBF  lim_af  lim_pf  1
VLAF  lim_sf  0       DC 0 AC 1
VLSF  lim_sf  lim_af  0
BLDF  lim_df  0       V = v(lim_pf)
RLDF  lim_df  lim_rf  1k
XLIF  lim_pf  lim_vf  lim_nf  lim_cf  lim_if  0  iref
XLMF  lim_pf  lim_vf  lim_if  lim_rf  0  limiter
XLNF  lim_nf  lim_nf  0  0  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLCF  lim_cf  lim_cf  0  0  sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
FLRF  0       lim_tf  VLSF  1
RLTF  lim_tf  0       300k
XLTF  lim_tf  0       cstore

* Both copies start their operating point near the clamp level. Without a guess the
* full copy sometimes settled with its VOUT pin near -1 V, where the loop is dead,
* and a guess of 1.8 V still failed at tt.
.nodeset v(lim_el)=1.75 v(lim_pl)=1.75 v(lim_ef)=1.75 v(lim_pf)=1.75
.nodeset v(lim_vl)=0.7 v(lim_vf)=0.7 v(xlil.nb)=0.46 v(xlif.nb)=0.46 v(xlil.sx)=0 v(xlif.sx)=0 v(xlil.sy)=0 v(xlif.sy)=0
* ---- end limiter loop ---------------------------------------------------------

.control
set num_threads=1
* ---- follower analysis ----
op
let fol_vb_mv = v(fol_vb)*1e3
let fol_offset_mv = (v(fol_vb) - v(fol_rep))*1e3
echo "fol_vb_mv = $&fol_vb_mv"
echo "fol_offset_mv = $&fol_offset_mv"
ac dec 40 1k 1g
let fol_h    = v(fol_vb)/v(fol_in)
let fol_t    = fol_h/(1 - fol_h)
let fol_db   = db(fol_t)
let fol_ph   = 180/pi*cph(fol_t)
let fol_gate = db(v(xflt.g1)/v(fol_in))
meas ac fol_dc_db find fol_db at=1k
meas ac fol_ugf   when fol_db=0
meas ac fol_phu   find fol_ph at=fol_ugf
meas ac fol_f3db  when fol_gate=-3
let pm_deg = 180 + fol_phu
let fol_tau_us = 1e6/(2*pi*fol_f3db)
echo "pm_deg = $&pm_deg"
echo "fol_tau_us = $&fol_tau_us"
* ---- end follower analysis ----
* ---- limiter analysis ----
* The operating point is printed so that a wrong one (reference off, clamp idle)
* shows up beside the margins.
op
let lim_vout_light_v = v(lim_pl)
let lim_vout_full_v  = v(lim_pf)
print lim_vout_light_v lim_vout_full_v
ac dec 20 100 1g
let lim_gain_l = v(lim_tl)/v(lim_pl)
let lim_gain_f = v(lim_tf)/v(lim_pf)
let lim_db_l   = db(lim_gain_l)
let lim_db_f   = db(lim_gain_f)
let lim_ph_l   = 180/pi*cph(lim_gain_l)
let lim_ph_f   = 180/pi*cph(lim_gain_f)
meas ac lim_dc_db_light find lim_db_l at=100
meas ac lim_dc_db_full  find lim_db_f at=100
meas ac lim_ugf_light   when lim_db_l=0
meas ac lim_ugf_full    when lim_db_f=0
meas ac lim_phu_light   find lim_ph_l at=lim_ugf_light
meas ac lim_phu_full    find lim_ph_f at=lim_ugf_full
let lim_pm_light = 180 + lim_phu_light
let lim_pm_full  = 180 + lim_phu_full
echo "lim_pm_deg = $&lim_pm_light"
echo "lim_pm_deg = $&lim_pm_full"
* ---- end limiter analysis ----
.endc
.end
