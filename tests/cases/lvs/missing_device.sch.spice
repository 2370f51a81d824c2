* Planted LVS fault: the pull-down nfet is missing.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_inv_1 A VGND VNB VPB VPWR Y
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
