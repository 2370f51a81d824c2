* bw_inv_4 -- drive-4 inverter, schematic netlist (hand-written, for LVS).
* Lengths in um (the kit's models set .option scale=1e-6). Four fingers per device.
.subckt bw_inv_4 A VGND VNB VPB VPWR Y
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
