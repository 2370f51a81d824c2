* bw_ebufn_1: a copy of the cell's hand-written schematic, for the consumers' sample library.
* Lengths in um (the kit's models set .option scale=1e-6).
.subckt bw_ebufn_1 A TE_B VGND VNB VPB VPWR Z
XMP0 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN0 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 teb te VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN4 teb te VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 pu ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Z teb pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN2 nd ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Z te nd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
