pce: power conversion efficiency into 100 kohm at -10 dBm

.include ../cells/intwake.spice
.include rfsource.spice

XDUT   RF VOUT WAKE 0 0 0 0 0 0 intwake
XSRC   RF 0 rfsource dbm=-10 ton=100n toff=1
XINV   WAKE 0 0 VOUT VOUT WAKEB sky130_fd_sc_hd__inv_1
CWAKE  WAKE 0 20f
CWAKEB WAKEB 0 2f
RLOAD  VOUT 0 100k

.save v(VOUT)
.tran 0.1n 5u 0 0.05n uic
.control
set num_threads=1
run
meas tran vdc avg v(VOUT) from=4.5u to=5u
* available power at -10 dBm is 100 uW
let pce_pct = 100*vdc*vdc/1e5/1e-4
print pce_pct
.endc
.end
