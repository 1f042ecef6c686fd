replica_cell: replica voltage at the bias current
* ------------------------------------------------------------------------------
* replica_cell.sp  replica alone at its nominal IREP
* ------------------------------------------------------------------------------

* ---- 50 nA from the supply, the nominal IREP --------------------------------------
VDD   vdd   0    {vdd}
IREP  vdd   vrep 50n
XREP  vrep  0    replica
CW    vrep  0    5f

.control
set num_threads=1
tran 10n 4u uic
meas tran vrep_v avg v(vrep) from=3.5u to=4u
.endc
.end
