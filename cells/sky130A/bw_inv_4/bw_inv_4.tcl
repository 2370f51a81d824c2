# bw_inv_4 -- drive-4 inverter, benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_inv_4, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 5 unithd sites (2.30 um) wide.
#
# Four fingers, S - G - D - G - S - G - D - G - S: three sources, two drains (Y):
#   nfet_01v8      4 x W = 0.65 um  L = 0.15 um  (scnmos)     total W 2.60 um
#   pfet_01v8_hvt  4 x W = 1.00 um  L = 0.15 um  (scpmoshvt)  total W 4.00 um
# Contact columns at a 0.43 um pitch (contact to gate 0.055 um). Every shape
# keeps half the same-layer spacing from the left and right cell edges, so the
# cell abuts any cell of the set, itself and its mirror image included; gate
# poly ends 0.105 um inside the top and bottom edges, so rows flipped to share
# a rail keep the poly spacing (0.21 um) between their cells.

set W 2.30
set H 2.72
# left edges of the four gates, and of the five contact columns (S D S D S)
set gates {0.43 0.86 1.29 1.72}
set sources {0.205 1.065 1.925}
set drains {0.635 1.495}

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- diffusion, gates and diffusion contacts -----------------------------
bw_rect ndiff 0.165 0.235 2.135 0.885
bw_rect pdiff 0.165 1.485 2.135 2.485
foreach xg $gates {
    set xg1 [expr {$xg + 0.15}]
    bw_rect scnmos $xg 0.235 $xg1 0.885
    bw_rect scpmoshvt $xg 1.485 $xg1 2.485
    bw_rect poly $xg 0.105 $xg1 0.235
    bw_rect poly $xg 0.885 $xg1 1.485
    bw_rect poly $xg 2.485 $xg1 2.615
}
foreach xs $sources {
    set xs1 [expr {$xs + 0.17}]
    bw_rect ndiffc $xs 0.315 $xs1 0.805
    bw_rect pdiffc $xs 1.565 $xs1 2.405
    # source straps to the rails
    bw_rect locali $xs 0 $xs1 0.885
    bw_rect locali $xs 1.485 $xs1 $H
}
foreach xd $drains {
    set xd1 [expr {$xd + 0.17}]
    bw_rect ndiffc $xd 0.36 $xd1 0.805
    bw_rect pdiffc $xd 1.565 $xd1 2.345
    # drain column from the nfet to the pfet drain
    bw_rect locali $xd 0.28 $xd1 2.425
}

# --- gate poly: the four fingers joined by a bar, input contact at the left
bw_rect poly 0.12 0.995 1.87 1.325
bw_rect polycont 0.17 1.075 0.34 1.245

# --- local interconnect --------------------------------------------------
# input A
bw_rect locali 0.09 1.075 0.42 1.245
# output Y: the two drain columns joined across the middle of the cell
bw_rect locali 0.805 1.105 1.495 1.275

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# Signal pins on li1 track points (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
# A at (0.23, 1.19), Y at (1.15, 1.19). The well labels sit clear of the
# rail-wide power labels.
bw_port A     locali 0.145 1.075 0.315 1.245 1 signal input
bw_port Y     locali 1.065 1.105 1.235 1.275 6 signal output
bw_port VNB   pwell  2.02 0.95 2.19 1.02 3 ground bidirectional
bw_port VPB   nwell  2.02 1.40 2.19 1.50 4 power bidirectional
bw_port VGND  metal1 0 -0.24 $W 0.24 2 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 5 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
