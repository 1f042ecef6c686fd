* ------------------------------------------------------------------------------
* replica.spice  threshold replica of the stage-1 shunt device
* ------------------------------------------------------------------------------
.subckt replica VREP VSS

* Same finger width and length as the shunt device, W/L 2/3 of it. Drawn in
* layout/core.tcl with a dummy finger at each end, so this file carries no wire load.
XM1  VREP  VREP  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=4  ad=1.45  as=2.17  pd=11.2  ps=16.7

.ends replica
