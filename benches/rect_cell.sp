rect_cell: rectifier current into 1.20 V at -10 dBm, shunt gate at a fixed bias
* ------------------------------------------------------------------------------
* rect_cell.sp  rectifier alone into a held output
* ------------------------------------------------------------------------------
.include benches/rfsource.spice

* ---- RF on at 20 ns, VB at the replica's tt voltage, VOUT held ------------------
* VB is the replica's extracted 0.35 V at tt, held at every corner, so that the row
* follows the rectifier alone and not the replica's spread over the corners.
XSRC   RF    0     rfsource dbm=-10 ton=20n
XDUT   RF    VB    VOUT  0  rect
VBIAS  VB    0     0.35
VHOLD  VOUT  0     1.2

.control
set num_threads=1
save i(vhold)

* preset state from the operating point, the last microsecond averaged
tran 0.1n 3u 0 0.05n
meas tran ihold avg i(vhold) from=2u to=3u
meas tran ihold_prev avg i(vhold) from=1u to=2u
let iout_ua = ihold*1e6
let drift_pct = 100*abs(ihold - ihold_prev)/abs(ihold)
echo "iout_ua = $&iout_ua"
echo "settle_drift_pct = $&drift_pct"
.endc
.end
