* bw_nand2_1 -- drive-1 two-input NAND, schematic netlist (hand-written, for LVS).
* Lengths in um (the kit's models set .option scale=1e-6).
* The kit's drive-1 NAND2 sizes (sky130_fd_sc_hd__nand2_1), one device each:
* pull-down one series stack Y - A - n1 - B - VGND; pull-up A and B in parallel.
.subckt bw_nand2_1 A B VGND VNB VPB VPWR Y
XMP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
