* bw_mux2_1 -- drive-1 two-input multiplexer with transmission gates, schematic netlist
* (hand-written, for LVS). Lengths in um (the kit's models set .option scale=1e-6).
* X = S ? A1 : A0. Input inverters A0 -> a0b, A1 -> a1b, S -> sb; transmission gate TG0
* (nfet gate sb, pfet gate S) a0b - m, TG1 (nfet gate S, pfet gate sb) a1b - m; output
* inverter m -> X with bw_inv_1's devices.
.subckt bw_mux2_1 A0 A1 S VGND VNB VPB VPWR X
XMPA0 a0b A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNA0 a0b A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 a1b A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNA1 a1b A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNS sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT0 m S a0b VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNT0 m sb a0b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPT1 m sb a1b VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMNT1 m S a1b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPX X m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMNX X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
