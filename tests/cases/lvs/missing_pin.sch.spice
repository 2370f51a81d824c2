* Planted LVS fault: output Y is not a port.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_inv_1 A VGND VNB VPB VPWR
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
