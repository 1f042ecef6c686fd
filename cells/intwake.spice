* ------------------------------------------------------------------------------
* intwake.spice  top level, leaf blocks and inter-block wires
* ------------------------------------------------------------------------------
.subckt intwake RF VOUT WAKE TRIM3 TRIM2 TRIM1 TRIM0 TRST VSS

* ---- signal path ---------------------------------------------------------------
XRECT  RF VB VOUT VSS                rect
XREP   VREP VSS                      replica
XFOL   VOUT VREP VB VSS              follower
XSTORE VOUT VSS                      cstore

* ---- bias, limiter and detector ------------------------------------------------
XIREF  VOUT VREF VREP ICMP ILIM VSS  iref
XLIM   VOUT VREF ILIM READY VSS      limiter
XDIV   VOUT TAP TRIM3 TRIM2 TRIM1 TRIM0 HYS VSS          divider
XCMP   VOUT TAP VREF ICMP TRST WAKE HYS READY VSS        wakecmp

* ---- inter-block wire loads ----------------------------------------------------
* Estimated from a 150 um by 120 um floorplan at about 0.1 fF/um of M2.
CWRF    RF    VSS  20f
CWVOUT  VOUT  VSS  40f
CWVB    VB    VSS  3f
CWVREP  VREP  VSS  5f
CWVREF  VREF  VSS  10f
CWICMP  ICMP  VSS  5f
CWILIM  ILIM  VSS  8f
CWTAP   TAP   VSS  4f
CWHYS   HYS   VSS  6f
CWREADY READY VSS  8f
CWWAKE  WAKE  VSS  10f
CWTRIM3 TRIM3 VSS  3f
CWTRIM2 TRIM2 VSS  3f
CWTRIM1 TRIM1 VSS  3f
CWTRIM0 TRIM0 VSS  3f
CWTRST  TRST  VSS  5f

.ends intwake
