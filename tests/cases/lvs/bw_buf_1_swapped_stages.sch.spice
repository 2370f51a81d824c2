* Planted LVS fault: bw_buf_1 with its two stages' sizes swapped (input stage
* 0.65/1.00, output stage 0.42/0.65); same devices and nets, wrong widths.
.subckt bw_buf_1 A VGND VNB VPB VPWR X
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
