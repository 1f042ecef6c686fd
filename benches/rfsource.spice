* ------------------------------------------------------------------------------
* rfsource.spice  50 ohm 433 MHz burst source and board L-match
* ------------------------------------------------------------------------------
.subckt rfsource RF VSS params: dbm=-10 ton=100n toff=1

* ---- burst generator -------------------------------------------------------------
* Open-circuit peak of 0.2 V at -10 dBm available; the envelope ramps over 10 ns
* centred on ton and toff.
.param vpeak = {0.2*pow(10, (dbm + 10)/20)}
VENV  ENV  VSS  pwl(0 0 {ton - 5n} 0 {ton + 5n} 1 {toff - 5n} 1 {toff + 5n} 0)
BGEN  GEN  VSS  V = {vpeak}*v(ENV)*sin(2*pi*433e6*time)
RSRC  GEN  N1   50

* ---- L-match ---------------------------------------------------------------------
* Tuned once at tt, -15 dBm, VOUT held at 1.20 V, by benches/tune_match.py, and never
* retuned. The series coil has Q = 30 at 433 MHz.
LSER  N1   N2   330n
RSER  N2   RF   29.93
CSH   RF   VSS  271f

.ends rfsource
