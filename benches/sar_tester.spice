* -----------------------------------------------------------------------------
* sar_tester.spice  trim tester running trim_sar through d_cosim
* -----------------------------------------------------------------------------
* The run folder must hold trim_sar.vvp (make build/trim_sar.vvp, then copy or
* link it there). ngspice lowers the case of sim_args, so the name stays lower
* case and relative. The bridges drive fixed 0 and 1.2 V levels. VHIGH only
* names the level and is held by 1 Gohm so that it never floats.

.subckt sartester WAKE TRIM3 TRIM2 TRIM1 TRIM0 TRST DONE RANGE VHIGH VSS params: tstart=2u

* ---- tester sources ----------------------------------------------------------
* Rising clock edges at 0.5 us + n us, so reset and start move half a cycle
* away from them.
vclk   clk_a   VSS  pulse(0 1.2 0.5u 10n 10n 490n 1u)
vrstn  rstn_a  VSS  pwl(0 0 1u 0 1.01u 1.2)
vstart start_a VSS  pulse(0 1.2 {tstart} 10n 10n 1u 1)
rhigh  VHIGH   VSS  1g

* ---- into the logic ----------------------------------------------------------
ain    [%vd(clk_a VSS) %vd(rstn_a VSS) %vd(start_a VSS) %vd(WAKE VSS)]
+      [clk_d rstn_d start_d wake_d] tester_in
.model tester_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n

* ---- trim_sar in Icarus ------------------------------------------------------
asar   [clk_d rstn_d start_d wake_d]
+      [trim3_d trim2_d trim1_d trim0_d trst_d done_d range_d] tester_sar
.model tester_sar d_cosim simulation="ivlng" sim_args=["./trim_sar.vvp"]

* ---- out of the logic, through 1 kohm -----------------------------------------
aout   [trim3_d trim2_d trim1_d trim0_d trst_d done_d range_d]
+      [trim3_a trim2_a trim1_a trim0_a trst_a done_a range_a] tester_out
.model tester_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=10n t_fall=10n

rtrim3 trim3_a TRIM3 1k
rtrim2 trim2_a TRIM2 1k
rtrim1 trim1_a TRIM1 1k
rtrim0 trim0_a TRIM0 1k
rtrst  trst_a  TRST  1k
rdone  done_a  DONE  1k
rrange range_a RANGE 1k

.ends sartester
