.subckt bw_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XP0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XN1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0N a0b sb m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT0P a0b S m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XT1N a1b S m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1P a1b sb m VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XPO X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XNO X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
