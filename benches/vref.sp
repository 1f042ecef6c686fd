vref: settled VREF of iref alone at VOUT = 1.20 V, stepped over temperature

* ------------------------------------------------------------------------------
* vref.sp  reference level against temperature
* ------------------------------------------------------------------------------
.include ../cells/intwake.spice

* ---- forced supply ------------------------------------------------------------------
VOUT  VOUT  0  PWL(0 0 10n 0 20n 1.2)
XIREF VOUT  VREF IREP ICMP ILIM 0  iref

* ---- output loads ---------------------------------------------------------------------
* Each current output feeds a diode-connected nfet, so that its pfet stays saturated.
XLR   IREP  IREP 0 0  sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLC   ICMP  ICMP 0 0  sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XLL   ILIM  ILIM 0 0  sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- wire load ------------------------------------------------------------------------
CWVREF VREF 0 10f

.control
set num_threads=1
save v(vref)

* Every temperature starts from a zero state. The temperature is set before each
* transient and never followed by reset, which would put the corner's own back.
foreach celsius 0 10 20 27 40 50 60 70
  option temp=$celsius
  tran 5n 10u 0 5n uic
  meas tran vref_settled avg v(vref) from=9u to=10u
  echo "vref_{$celsius}c_v = $&vref_settled"
end
.endc
.end
