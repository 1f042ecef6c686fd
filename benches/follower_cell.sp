follower_cell: follower offset with the shunt-gate load
* ------------------------------------------------------------------------------
* follower_cell.sp  follower alone, input near the replica voltage
* ------------------------------------------------------------------------------

* ---- input through 100 kohm, output into the gate filter -------------------------
VDD   vdd   0    {vdd}
VIN   vsrc  0    0.35
RIN   vsrc  in   100k
XFOL  vdd   in   out  0  follower
RG    out   g1   49k
XCG   g1    0    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.control
set num_threads=1
tran 10n 8u uic
meas tran vin_v  avg v(in)  from=7u to=8u
meas tran vout_v avg v(out) from=7u to=8u
let offset_mv = (vout_v - vin_v)*1000
echo "offset_mv = $&offset_mv"
.endc
.end
