* bw_inv_1 with a garbage device line (line 6): ngspice's error must be reported against this file
.subckt bw_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.195 ps=1.9 w=0.65 l=0.15
C0 A VGND 0.04732f
Xjunk Y A no_such_device_model w=1 l=0.15
.ends
