iq: own current of the whole macro at 1.20 V on the test pin, RF off

.include ../cells/intwake.spice
.include rfsource.spice

* ---- approached from below --------------------------------------------------------
XDUTL   RFL VOUTL WAKEL 0 0 0 0 0 0 intwake
XSRCL   RFL 0 rfsource dbm=-60 ton=1 toff=2
XINVL   WAKEL 0 0 VOUTL VOUTL WAKEBL sky130_fd_sc_hd__inv_1
CWAKEL  WAKEL 0 20f
CWAKEBL WAKEBL 0 2f
VTESTL  TESTL 0 PWL(0 0 5u 1.2)
RTESTL  TESTL VOUTL 1k

* ---- approached from above --------------------------------------------------------
XDUTH   RFH VOUTH WAKEH 0 0 0 0 0 0 intwake
XSRCH   RFH 0 rfsource dbm=-60 ton=1 toff=2
XINVH   WAKEH 0 0 VOUTH VOUTH WAKEBH sky130_fd_sc_hd__inv_1
CWAKEH  WAKEH 0 20f
CWAKEBH WAKEBH 0 2f
VTESTH  TESTH 0 PWL(0 0 5u 1.5 10u 1.5 12u 1.2)
RTESTH  TESTH VOUTH 1k

.save i(VTESTL) i(VTESTH) v(VOUTL) v(VOUTH)
.tran 20n 40u uic
.control
set num_threads=1
run
meas tran il avg i(VTESTL) from=30u to=40u
meas tran ih avg i(VTESTH) from=30u to=40u
let i_own_ua = -il*1e6
print i_own_ua
let i_own_ua = -ih*1e6
print i_own_ua
.endc
.end
