limdc: DC points of the limiter's regulating and start-up clamps, from transients

* ------------------------------------------------------------------------------
* limdc.sp  limiter DC points with READY low and high
* ------------------------------------------------------------------------------
.include ../cells/iref.spice
.include ../cells/limiter.spice

* ---- voltage-forced copy --------------------------------------------------------
* VOUT held at 1.25 V with READY low, then at 1.45 V once READY is high and the
* start-up clamp has let go.
VFV   fv    0    PWL(0 0  1u 1.25  12u 1.25  13u 1.45)
VMEAS fv    fvl  0
BRDV  rdv   0    V = v(fv)*min(max((time - 12u)/50n, 0), 1)
RRDV  rdv   rdyv 1k
Xirv  fv  vrefv irepv icmpv ilimv 0 iref
Xlimv fvl vrefv ilimv rdyv 0 limiter
XLRV  irepv irepv 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLCV  icmpv icmpv 0 0 sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- current-forced copy --------------------------------------------------------
* 200 uA into the storage capacitance: VOUT settles where the limiter sinks it,
* on the start-up clamp first and on the regulating clamp once READY is high.
IFI   0     fi   PWL(0 0  1u 200u)
CFI   fi    0    4p
BRDI  rdi   0    V = v(fi)*min(max((time - 12u)/50n, 0), 1)
RRDI  rdi   rdyi 1k
Xiri  fi  vrefi irepi icmpi ilimi 0 iref
Xlimi fi  vrefi ilimi rdyi 0 limiter
XLRI  irepi irepi 0 0 sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XLCI  icmpi icmpi 0 0 sky130_fd_pr__nfet_01v8_lvt w=1  l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- wire loads -----------------------------------------------------------------
* wire load
CWV vrefv 0 10f
* wire load
CWI vrefi 0 10f

.control
set num_threads=1
save fv fi i(VMEAS)
tran 10n 40u
let i_ua = i(VMEAS)*1e6
meas tran su_i_125_ua  find i_ua  at=11.9u
meas tran su_v_200ua_v find v(fi) at=11.9u
meas tran i_145_ua     find i_ua  at=39.9u
meas tran v_200ua_v    find v(fi) at=39.9u
meas tran vmax_v       max  v(fi) from=12u to=40u
.endc
.end
