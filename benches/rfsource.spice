* ------------------------------------------------------------------------------
* rfsource.spice  50 ohm 433 MHz burst source and board L-match
* ------------------------------------------------------------------------------
.subckt rfsource RF VSS params: dbm=-10 ton=100n toff=1 ton2=10 toff2=11 ton3=12 toff3=13 dbm2=-10 tstep=1

* ---- burst generator -------------------------------------------------------------
* Open-circuit peak of 0.2 V at -10 dBm available; the envelope ramps over 10 ns
* centred on ton and toff, and likewise for a second and a third burst. The power
* steps from dbm to dbm2 over 10 ns at tstep.
.param vpeak = {0.2*pow(10, (dbm + 10)/20)}
.param vpeak2 = {0.2*pow(10, (dbm2 + 10)/20)}
VENV  ENV  VSS  pwl(0 0 {ton - 5n} 0 {ton + 5n} 1 {toff - 5n} 1 {toff + 5n} 0
+                    {ton2 - 5n} 0 {ton2 + 5n} 1 {toff2 - 5n} 1 {toff2 + 5n} 0
+                    {ton3 - 5n} 0 {ton3 + 5n} 1 {toff3 - 5n} 1 {toff3 + 5n} 0)
VAMP  AMP  VSS  pwl(0 {vpeak} {tstep - 5n} {vpeak} {tstep + 5n} {vpeak2})
BGEN  GEN  VSS  V = v(AMP)*v(ENV)*sin(2*pi*433e6*time)
XMATCH GEN  RF  VSS  lmatch

.ends rfsource

* ---- gated burst ---------------------------------------------------------------
* The envelope is the bench's GATE node (0 to 1), so a bench can end the burst on
* an event of the macro, such as WAKE having been high for a set time.
.subckt rfgated RF GATE VSS params: dbm=-10
.param vpeak = {0.2*pow(10, (dbm + 10)/20)}
BGEN  GEN  VSS  V = vpeak*v(GATE)*sin(2*pi*433e6*time)
XMATCH GEN  RF  VSS  lmatch
.ends rfgated

* ---- L-match ---------------------------------------------------------------------
* Tuned once at tt, -15 dBm, VOUT held at 1.20 V, by benches/tune_match.py, and never
* retuned. The series coil has Q = 30 at 433 MHz.
.subckt lmatch GEN RF VSS
RSRC  GEN  N1   50
LSER  N1   N2   330n
RSER  N2   RF   29.93
CSH   RF   VSS  271f
.ends lmatch
