* Planted LVS fault: bw_nor2_1 with its pull-up stack made parallel (each pfet
* between VPWR and Y, no middle node); same devices and widths otherwise.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_nor2_1 A B VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
