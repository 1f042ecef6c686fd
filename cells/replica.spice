* ------------------------------------------------------------------------------
* replica.spice  threshold replica of the stage-1 shunt device
* ------------------------------------------------------------------------------
.subckt replica VREP VSS

* same finger width and length as the shunt device, W/L 2/3 of it
XM1  VREP  VREP  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=10  l=0.15  nf=4  ad=1.45  as=2.17  pd=11.2  ps=16.7

CWREP  VREP  VSS  2f

.ends replica
