# bw_inv_2 -- drive-2 inverter, benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_inv_2, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 3 unithd sites (1.38 um) wide.
#
# Two fingers, source - gate - drain - gate - source, sharing the drain (Y):
#   nfet_01v8      2 x W = 0.65 um  L = 0.15 um  (scnmos)     total W 1.30 um
#   pfet_01v8_hvt  2 x W = 1.00 um  L = 0.15 um  (scpmoshvt)  total W 2.00 um
# Contact columns at a 0.43 um pitch (contact to gate 0.055 um). Every shape
# keeps half the same-layer spacing from the left and right cell edges, so the
# cell abuts any cell of the set, itself and its mirror image included; gate
# poly ends 0.105 um inside the top and bottom edges, so rows flipped to share
# a rail keep the poly spacing (0.21 um) between their cells.

set W 1.38
set H 2.72

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets: sources at both ends (VGND), shared drain in the middle (Y) --
bw_rect ndiff 0.135 0.235 1.245 0.885
bw_rect scnmos 0.40 0.235 0.55 0.885
bw_rect scnmos 0.83 0.235 0.98 0.885
bw_rect ndiffc 0.175 0.315 0.345 0.805
bw_rect ndiffc 0.605 0.36 0.775 0.805
bw_rect ndiffc 1.035 0.315 1.205 0.805

# --- pfets: sources at both ends (VPWR), shared drain in the middle (Y) --
bw_rect pdiff 0.135 1.485 1.245 2.485
bw_rect scpmoshvt 0.40 1.485 0.55 2.485
bw_rect scpmoshvt 0.83 1.485 0.98 2.485
bw_rect pdiffc 0.175 1.565 0.345 2.405
bw_rect pdiffc 0.605 1.565 0.775 2.345
bw_rect pdiffc 1.035 1.565 1.205 2.405

# --- gate poly: both fingers joined by a bar, input contact at the left --
bw_rect poly 0.40 0.105 0.55 0.235
bw_rect poly 0.83 0.105 0.98 0.235
bw_rect poly 0.40 0.885 0.55 1.485
bw_rect poly 0.83 0.885 0.98 1.485
bw_rect poly 0.40 2.485 0.55 2.615
bw_rect poly 0.83 2.485 0.98 2.615
bw_rect poly 0.12 0.995 0.98 1.325
bw_rect polycont 0.17 1.075 0.34 1.245

# --- local interconnect --------------------------------------------------
# source straps to the rails
bw_rect locali 0.175 0 0.345 0.885
bw_rect locali 1.035 0 1.205 0.885
bw_rect locali 0.175 1.485 0.345 $H
bw_rect locali 1.035 1.485 1.205 $H
# input A
bw_rect locali 0.09 1.075 0.42 1.245
# output Y: the shared drains, joined through the middle of the cell
bw_rect locali 0.605 0.28 0.775 2.425

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# Signal pins on li1 track points (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
# A at (0.23, 1.19), Y at (0.69, 1.19). The well labels sit clear of the
# rail-wide power labels.
bw_port A     locali 0.145 1.075 0.315 1.245 1 signal input
bw_port Y     locali 0.605 1.105 0.775 1.275 6 signal output
bw_port VNB   pwell  1.10 0.95 1.27 1.02 3 ground bidirectional
bw_port VPB   nwell  1.10 1.40 1.27 1.50 4 power bidirectional
bw_port VGND  metal1 0 -0.24 $W 0.24 2 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 5 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
