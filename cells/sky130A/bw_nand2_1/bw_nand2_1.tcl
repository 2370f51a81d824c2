# bw_nand2_1 -- drive-1 two-input NAND, benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_nand2_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 3 unithd sites (1.38 um) wide.
#
# Device sizes are the kit's drive-1 NAND2 (sky130_fd_sc_hd__nand2_1), so that
# the kit peer compares like with like: one device per transistor, no fingers.
#
#   nfet_01v8      A, B in series  W = 0.65 um  L = 0.15 um  (scnmos)
#   pfet_01v8_hvt  A, B parallel   W = 1.00 um  L = 0.15 um  (scpmoshvt)
#
# Gate column c1 carries B, c2 carries A:
#
#   nfets:  VGND | B | n | A | Y       (A next to Y, B next to VGND)
#   pfets:  VPWR | B | Y | A | VPWR
#
# The stack's middle node n has no contact. B's poly contact sits left of c1,
# A's right of c2; Y runs down the middle between them from the pfet drain and
# crosses to the nfet drain on the right, below the A pad. Every non-rail shape
# keeps half its spacing rule from the left and right cell edges, so cells abut
# (also mirrored).
#
# Pins on the li1 routing grid (tracks x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
#   A (1.15, 1.19)   B (0.23, 1.19)   Y (0.69, 1.19)

set W 1.38
set H 2.72

# gate columns (left edges); every gate is 0.15 um long
set c1 0.405
set c2 0.825
set L 0.15

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets: VGND | B | n | A | Y, W = 0.65 ------------------------------
bw_rect ndiff 0.145 0.235 1.235 0.885
foreach c [list $c1 $c2] {
    bw_rect scnmos $c 0.235 [expr {$c + $L}] 0.885
}
bw_rect ndiffc 0.185 0.36 0.355 0.805
bw_rect ndiffc 1.025 0.36 1.195 0.805

# --- pfets: VPWR | B | Y | A | VPWR, W = 1.00 ----------------------------
bw_rect pdiff 0.145 1.485 1.235 2.485
foreach c [list $c1 $c2] {
    bw_rect scpmoshvt $c 1.485 [expr {$c + $L}] 2.485
}
bw_rect pdiffc 0.185 1.565 0.355 2.405
bw_rect pdiffc 0.605 1.565 0.775 2.305
bw_rect pdiffc 1.025 1.565 1.195 2.405

# --- poly ----------------------------------------------------------------
# each column: end cap below the nfet, the run from nfet to pfet, end cap above
foreach c [list $c1 $c2] {
    bw_rect poly $c 0.105 [expr {$c + $L}] 0.235
    bw_rect poly $c 0.885 [expr {$c + $L}] 1.485
    bw_rect poly $c 2.485 [expr {$c + $L}] 2.615
}
# B contact pad left of c1, A contact pad right of c2
bw_rect poly 0.135 0.995 [expr {$c1 + $L}] 1.325
bw_rect polycont 0.185 1.075 0.355 1.245
bw_rect poly $c2 0.995 1.245 1.325
bw_rect polycont 1.025 1.075 1.195 1.245

# --- local interconnect ----------------------------------------------------
# VGND: the nfet source down to the rail
bw_rect locali 0.185 0 0.355 0.885
# VPWR: both pfet sources up to the rail
bw_rect locali 0.185 1.485 0.355 $H
bw_rect locali 1.025 1.485 1.195 $H
# Y: pfet drain down the middle, across to the nfet drain below the A pad
bw_rect locali 0.605 0.635 0.775 2.385
bw_rect locali 0.605 0.635 1.195 0.805
bw_rect locali 1.025 0.28 1.195 0.885
# A and B: contact pads
bw_rect locali 0.945 1.075 1.275 1.245
bw_rect locali 0.105 1.075 0.435 1.245

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# 'port make' acts on the one label under the box, so the well labels sit
# clear of the rail-wide power labels.
bw_port A     locali 1.065 1.075 1.235 1.245 1 signal input
bw_port B     locali 0.145 1.075 0.315 1.245 2 signal input
bw_port VNB   pwell  0.89 0.30 1.06 0.47 4 ground bidirectional
bw_port VPB   nwell  0.89 2.00 1.06 2.17 5 power bidirectional
bw_port Y     locali 0.605 1.105 0.775 1.275 7 signal output
bw_port VGND  metal1 0 -0.24 $W 0.24 3 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
