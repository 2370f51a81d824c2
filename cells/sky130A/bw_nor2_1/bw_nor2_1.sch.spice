* bw_nor2_1 -- drive-1 two-input NOR, schematic netlist (hand-written, for LVS).
* Lengths in um (the kit's models set .option scale=1e-6).
* The kit's drive-1 NOR2 sizes (sky130_fd_sc_hd__nor2_1), one device each:
* pull-up one series stack VPWR - A - p1 - B - Y; pull-down A and B in parallel.
.subckt bw_nor2_1 A B VGND VNB VPB VPWR Y
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
