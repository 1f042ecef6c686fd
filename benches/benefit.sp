benefit: rectifier current at -15 dBm into 1.20 V, shunt gate driven against grounded
* ------------------------------------------------------------------------------
* benefit.sp  compensation benefit of the driven shunt gate
* ------------------------------------------------------------------------------
.include benches/rfsource.spice

* ---- compensated: follower drives the shunt gate ---------------------------------
XSRCA  RFA    0  rfsource dbm=-15 ton=20n
CWRFA  RFA    0  20f
VMRFA  RFA    RFPA  0
XRECTA RFPA   VBA   RECA  0  rect
VMEASA RECA   VOUTA 0
XREPA  VREPA  0  replica
XFOLA  VOUTA  VREPA VBA   0  follower
XIREFA VOUTA  VREFA VREPA ICMPA ILIMA 0  iref
XSTA   VOUTA  0  cstore
XCMPA  ICMPA  ICMPA 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLIMA  ILIMA  ILIMA 0  0  sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
VFORCA FORCA  0  {vdd}
RFORCA FORCA  VOUTA 1k

* ---- reference: shunt gate on VSS ---------------------------------------------------
XSRCB  RFB    0  rfsource dbm=-15 ton=20n
CWRFB  RFB    0  20f
VMRFB  RFB    RFPB  0
XRECTB RFPB   0     RECB  0  rect
VMEASB RECB   VOUTB 0
XSTB   VOUTB  0  cstore
VFORCB FORCB  0  {vdd}
RFORCB FORCB  VOUTB 1k

* ICMP and ILIM each feed a copy of the bias diode of wakecmp and limiter.

.control
set num_threads=1
save i(vmeasa) i(vmeasb) v(voutb) v(vouta) v(xrecta.p1) i(vmrfa) i(vmrfb) v(rfpa) v(rfpb)

* preset state from the operating point, RF on at 20 ns, last 80 cycles averaged
tran 10p 0.6u 0 20p
meas tran i_fol avg i(vmeasa) from=0.4152u to=0.6u
meas tran i_gnd avg i(vmeasb) from=0.4152u to=0.6u
meas tran i_fol_prev avg i(vmeasa) from=0.2305u to=0.4152u
let ratio = i_fol/i_gnd

* absorbed RF and delivered DC power of each rectifier, against 31.6 uW available
let p_rf_a = v(rfpa)*i(vmrfa)
let p_rf_b = v(rfpb)*i(vmrfb)
let p_dc_a = v(vouta)*i(vmeasa)
let p_dc_b = v(voutb)*i(vmeasb)
meas tran p_rf_fol avg p_rf_a from=0.4152u to=0.6u
meas tran p_rf_gnd avg p_rf_b from=0.4152u to=0.6u
meas tran p_dc_fol avg p_dc_a from=0.4152u to=0.6u
meas tran p_dc_gnd avg p_dc_b from=0.4152u to=0.6u
let p_rf_fol_uw = p_rf_fol*1e6
let p_rf_gnd_uw = p_rf_gnd*1e6
let p_dc_fol_uw = p_dc_fol*1e6
let p_dc_gnd_uw = p_dc_gnd*1e6
let conv_fol_pct = 100*p_dc_fol/p_rf_fol
let conv_gnd_pct = 100*p_dc_gnd/p_rf_gnd
let i_fol_ua = i_fol*1e6
let i_gnd_ua = i_gnd*1e6
let drift_pct = 100*abs(i_fol - i_fol_prev)/i_fol
echo "i_fol_ua = $&i_fol_ua"
echo "i_gnd_ua = $&i_gnd_ua"
echo "settle_drift_pct = $&drift_pct"
echo "p_rf_fol_uw = $&p_rf_fol_uw"
echo "p_rf_gnd_uw = $&p_rf_gnd_uw"
echo "p_dc_fol_uw = $&p_dc_fol_uw"
echo "p_dc_gnd_uw = $&p_dc_gnd_uw"
echo "conv_fol_pct = $&conv_fol_pct"
echo "conv_gnd_pct = $&conv_gnd_pct"
echo "ratio = $&ratio"
.endc
.end
