* Planted LVS fault: bw_nor2_1 with the A and B gates swapped in the series
* stack (B next to VPWR, A next to Y); the pull-down is unchanged.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_nor2_1 A B VGND VNB VPB VPWR Y
XMP0 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
