* Synthetic tri-state cells whose disable delays are known in closed form (benchwire disable-check tests).
* Ports as bw_ebufn_1. The "driver" is a behavioural current 1e-4 S * (VPWR - TE_B): it falls linearly
* with the enable ramp, so the current reaches f of its on-value when TE_B = (1 - f) VPWR, i.e. (0.5 - f)
* of the full-swing ramp time after TE_B crosses VPWR / 2. With A = 0 it pulls Z down (out of the source
* holding Z), with A = VPWR it pushes current into Z.
.subckt synth_ramp A TE_B VGND VNB VPB VPWR Z
B1 Z VGND I = 1e-4 * (V(VPWR) - V(TE_B)) * (1 - 2 * V(A) / V(VPWR))
.ends
* As synth_ramp, plus a kick of half the on-current against the drive from 300 ps to 400 ps (1 ps edges):
* the magnitude of the current falls through 0.1 of its on-value for the last time at 400.8 ps.
.subckt synth_kick A TE_B VGND VNB VPB VPWR Z
B1 Z VGND I = 1e-4 * (V(VPWR) - V(TE_B)) * (1 - 2 * V(A) / V(VPWR))
Bk Z VGND I = -0.9e-4 * V(k) * (1 - 2 * V(A) / V(VPWR))
Vk k 0 pwl(0 0 300p 0 301p 1 400p 1 401p 0)
.ends
* As synth_ramp, but the drive comes back at 500 ps to half its on-value and stays: never released.
.subckt synth_return A TE_B VGND VNB VPB VPWR Z
B1 Z VGND I = 1e-4 * (V(VPWR) - V(TE_B)) * (1 - 2 * V(A) / V(VPWR))
Br Z VGND I = 0.9e-4 * V(r) * (1 - 2 * V(A) / V(VPWR))
Vr r 0 pwl(0 0 500p 0 501p 1)
.ends
* A driver that the enable does not turn off: no crossing at all.
.subckt synth_stuck A TE_B VGND VNB VPB VPWR Z
B1 Z VGND I = 1e-4 * V(VPWR) * (1 - 2 * V(A) / V(VPWR))
.ends
* A cell with a port that is neither a pin of the disable arc nor a supply.
.subckt synth_extra A TE_B EXTRA VGND VNB VPB VPWR Z
R1 Z VGND 1k
.ends
