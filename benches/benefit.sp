benefit: rectifier current at -15 dBm into 1.20 V, shunt gate driven against grounded
* ------------------------------------------------------------------------------
* benefit.sp  compensation benefit of the driven shunt gate
* ------------------------------------------------------------------------------
.include benches/rfsource.spice

* ---- compensated: follower drives the shunt gate ---------------------------------
XSRCA  RFA    0  rfsource dbm=-15 ton=20n
CWRFA  RFA    0  20f
XRECTA RFA    VBA   RECA  0  rect
VMEASA RECA   VOUTA 0
XREPA  VREPA  0  replica
XFOLA  VOUTA  VREPA VBA   0  follower
XIREFA VOUTA  VREFA VREPA ICMPA ILIMA 0  iref
XSTA   VOUTA  0  cstore
RCMPA  ICMPA  0  1meg
RLIMA  ILIMA  0  1meg
VFORCA FORCA  0  {vdd}
RFORCA FORCA  VOUTA 1k

* ---- reference: shunt gate on VSS ---------------------------------------------------
XSRCB  RFB    0  rfsource dbm=-15 ton=20n
CWRFB  RFB    0  20f
XRECTB RFB    0     RECB  0  rect
VMEASB RECB   VOUTB 0
XSTB   VOUTB  0  cstore
VFORCB FORCB  0  {vdd}
RFORCB FORCB  VOUTB 1k

* ICMP and ILIM feed their blocks' diode loads; 1 Mohm stands in for them here.

.control
set num_threads=1
save i(vmeasa) i(vmeasb) v(voutb) v(vouta) v(xrecta.p1)

* preset state from the operating point, RF on at 20 ns, last 80 cycles averaged
tran 10p 0.6u 0 20p
meas tran i_fol avg i(vmeasa) from=0.4152u to=0.6u
meas tran i_gnd avg i(vmeasb) from=0.4152u to=0.6u
meas tran i_fol_prev avg i(vmeasa) from=0.2305u to=0.4152u
let ratio = i_fol/i_gnd
let i_fol_ua = i_fol*1e6
let i_gnd_ua = i_gnd*1e6
let drift_pct = 100*abs(i_fol - i_fol_prev)/i_fol
echo "i_fol_ua = $&i_fol_ua"
echo "i_gnd_ua = $&i_gnd_ua"
echo "settle_drift_pct = $&drift_pct"
echo "ratio = $&ratio"
.endc
.end
