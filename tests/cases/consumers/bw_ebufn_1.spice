.subckt bw_ebufn_1 A TE_B VGND VNB VPB VPWR Z
XMPA ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNA ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPE te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNE te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 pu ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Z TE_B pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 nd ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Z te nd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
