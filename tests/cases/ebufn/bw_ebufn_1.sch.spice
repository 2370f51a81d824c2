* bw_ebufn_1 -- drive-1 tri-state buffer, active-low enable; schematic netlist written from the
* cell set II plan (hand-written, for the disable-criterion study until the layout's RC netlist exists).
* Lengths in um (the kit's models set .option scale=1e-6). ab: A inverted; te: TE_B inverted.
* Output stacks: VGND - MN3(ab) - nd - MN4(te) - Z and VPWR - MP3(ab) - pu - MP4(TE_B) - Z, the enable
* devices next to Z.
.subckt bw_ebufn_1 A TE_B VGND VNB VPB VPWR Z
XMP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 te TE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMN2 te TE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 nd ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 Z te nd VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 pu ab VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMP4 Z TE_B pu VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
