* Tolerance edge, inside: bw_nand2_1 with its stacked B nfet at W = 0.645 um,
* 0.8 % from the drawn 0.65 um (netgen's cutoff is 1 %): must match.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_nand2_1 A B VGND VNB VPB VPWR Y
XMP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.645 l=0.15
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
