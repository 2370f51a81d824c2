# bw_nor2_1 -- drive-1 two-input NOR, benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_nor2_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 5 unithd sites (2.30 um) wide.
#
# Pull-up: two parallel series stacks, each VPWR - A - p - B - Y (A next to
# VPWR, B next to Y), folded about the shared VPWR contact in the middle:
#
#   Y | B | p1 | A | VPWR | A | p2 | B | Y          gate columns c1..c4
#
#   pfet_01v8_hvt  4 fingers  W = 1.00 um  L = 0.15 um  (scpmoshvt)
#                  (A: 2 x 1.00 = 2.00 um, B: 2 x 1.00 = 2.00 um)
#   nfet_01v8      A, B       W = 0.65 um  L = 0.15 um  (scnmos)
#
# Pull-down: VGND | B | Y | A | VGND on columns c1 and c2. The A fingers (c2,
# c3) are joined by a poly bar with the A contact below the pfet VPWR contact;
# the B fingers (c1, c4) each have a poly contact, joined by a li1 bar. Y runs
# down both cell edges from the pfet drains and joins the nfet drain with a bar
# over the nfets. Every non-rail shape keeps half its spacing rule from the
# left and right cell edges, so cells abut (also mirrored).
#
# Pins on the li1 routing grid (tracks x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
#   A (1.15, 1.19)   B (0.69, 1.53)   Y (2.07, 1.19)

set W 2.30
set H 2.72

# gate columns (left edges); every gate is 0.15 um long
set c1 0.445
set c2 0.865
set c3 1.285
set c4 1.705
set L 0.15

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets: VGND | B | Y | A | VGND, W = 0.65 -----------------------------
bw_rect ndiff 0.185 0.235 1.275 0.885
foreach c [list $c1 $c2] {
    bw_rect scnmos $c 0.235 [expr {$c + $L}] 0.885
}
bw_rect ndiffc 0.225 0.295 0.395 0.465
bw_rect ndiffc 0.645 0.375 0.815 0.725
bw_rect ndiffc 1.065 0.295 1.235 0.465

# --- pfets: Y | B | p1 | A | VPWR | A | p2 | B | Y, W = 1.00 ----------------
bw_rect pdiff 0.185 1.485 2.115 2.485
foreach c [list $c1 $c2 $c3 $c4] {
    bw_rect scpmoshvt $c 1.485 [expr {$c + $L}] 2.485
}
bw_rect pdiffc 0.225 1.755 0.395 2.425
bw_rect pdiffc 1.065 1.755 1.235 2.425
bw_rect pdiffc 1.905 1.755 2.075 2.425

# --- poly ----------------------------------------------------------------
# end caps below the nfets and above the pfets
foreach c [list $c1 $c2] {
    bw_rect poly $c 0.105 [expr {$c + $L}] 0.235
}
foreach c [list $c1 $c2 $c3 $c4] {
    bw_rect poly $c 2.485 [expr {$c + $L}] 2.615
}
# c1 (B) and c2 (A) run from the nfets to the pfets
bw_rect poly $c1 0.885 [expr {$c1 + $L}] 1.485
bw_rect poly $c2 0.885 [expr {$c2 + $L}] 1.485
# c3 (A) joins c2 through a bar carrying the A contact
bw_rect poly $c3 0.995 [expr {$c3 + $L}] 1.485
bw_rect poly $c2 0.995 [expr {$c3 + $L}] 1.325
bw_rect polycont 1.065 1.075 1.235 1.245
# c4 (B) starts at its own contact pad; so does c1
bw_rect poly $c4 0.995 [expr {$c4 + $L}] 1.485
bw_rect poly 1.645 0.995 1.915 1.325
bw_rect polycont 1.695 1.075 1.865 1.245
bw_rect poly 0.385 0.995 0.655 1.325
bw_rect polycont 0.435 1.075 0.605 1.245

# --- local interconnect ----------------------------------------------------
# VGND: both nfet sources down to the rail
bw_rect locali 0.145 0 0.475 0.465
bw_rect locali 0.985 0 1.315 0.465
# VPWR: the shared pfet source up to the rail
bw_rect locali 0.985 1.755 1.315 $H
# Y: both pfet drains down the cell edges, joined by a bar over the nfet drain
bw_rect locali 0.145 1.755 0.475 2.425
bw_rect locali 1.825 1.755 2.155 2.425
bw_rect locali 0.085 0.635 0.255 2.425
bw_rect locali 2.045 0.635 2.215 2.425
bw_rect locali 0.085 0.635 2.215 0.805
bw_rect locali 0.645 0.295 0.815 0.805
# A: contact pad
bw_rect locali 0.985 0.975 1.315 1.245
# B: both pads and the bar joining them
bw_rect locali 0.435 0.995 0.605 1.585
bw_rect locali 1.695 0.995 1.865 1.585
bw_rect locali 0.435 1.415 1.865 1.585

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# 'port make' acts on the one label under the box, so the well labels sit
# clear of the rail-wide power labels.
bw_port A     locali 1.065 1.075 1.235 1.245 1 signal input
bw_port B     locali 0.605 1.415 0.775 1.585 2 signal input
bw_port VNB   pwell  1.55 0.30 1.72 0.47 4 ground bidirectional
bw_port VPB   nwell  1.55 1.31 1.72 1.48 5 power bidirectional
bw_port Y     locali 2.045 1.105 2.215 1.275 7 signal output
bw_port VGND  metal1 0 -0.24 $W 0.24 3 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
