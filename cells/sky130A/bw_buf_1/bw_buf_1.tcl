# bw_buf_1 -- drive-1 buffer (two inverters), benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_buf_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 4 unithd sites (1.84 um) wide.
#
# Input stage A -> n1 (left gate), output stage n1 -> X (right gate); the two
# stages share their source diffusion (VGND below, VPWR above):
#   n1 drain - gate1 - shared source - gate2 - X drain
#   input stage   nfet_01v8 W = 0.42 um, pfet_01v8_hvt W = 0.65 um, L = 0.15 um
#   output stage  nfet_01v8 W = 0.65 um, pfet_01v8_hvt W = 1.00 um, L = 0.15 um
# The narrower input devices make the shared diffusion step in height; the step
# sits 0.075 um or more from gate1's poly and 0.25 um or more from gate2.
# Every shape keeps half the same-layer spacing from the left and right cell
# edges, so the cell abuts any cell of the set, itself and its mirror image
# included; gate poly ends 0.105 um inside the top and bottom edges, so rows
# flipped to share a rail keep the poly spacing (0.21 um) between their cells.

set W 1.84
set H 2.72

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets: n1 drain | gate1 (W 0.42) | VGND | gate2 (W 0.65) | X drain ----
bw_rect ndiff 0.135 0.235 0.72 0.655
bw_rect ndiff 0.72 0.235 1.67 0.885
bw_rect scnmos 0.405 0.235 0.555 0.655
bw_rect scnmos 1.25 0.235 1.40 0.885
bw_rect ndiffc 0.175 0.36 0.345 0.575
bw_rect ndiffc 0.76 0.315 0.93 0.745
bw_rect ndiffc 1.46 0.36 1.63 0.805

# --- pfets: n1 drain | gate1 (W 0.65) | VPWR | gate2 (W 1.00) | X drain ----
bw_rect pdiff 0.135 1.835 1.00 2.485
bw_rect pdiff 1.00 1.485 1.67 2.485
bw_rect scpmoshvt 0.405 1.835 0.555 2.485
bw_rect scpmoshvt 1.25 1.485 1.40 2.485
bw_rect pdiffc 0.175 1.915 0.345 2.345
bw_rect pdiffc 0.80 1.915 0.97 2.405
bw_rect pdiffc 1.46 1.565 1.63 2.345

# --- gate poly and contacts ------------------------------------------------
# gate1, with the input contact (A) on a pad to its right
bw_rect poly 0.405 0.105 0.555 0.235
bw_rect poly 0.405 0.655 0.555 1.835
bw_rect poly 0.405 2.485 0.555 2.615
bw_rect poly 0.405 1.335 0.815 1.665
bw_rect polycont 0.595 1.415 0.765 1.585
# gate2, with the n1 contact on a pad to its left
bw_rect poly 1.25 0.105 1.40 0.235
bw_rect poly 1.25 0.885 1.40 1.485
bw_rect poly 1.25 2.485 1.40 2.615
bw_rect poly 1.025 0.995 1.40 1.325
bw_rect polycont 1.075 1.075 1.245 1.245

# --- local interconnect --------------------------------------------------
# shared source straps to the rails
bw_rect locali 0.76 0 0.93 0.825
bw_rect locali 0.80 1.835 0.97 $H
# input A
bw_rect locali 0.515 1.415 0.845 1.585
# n1: both input-stage drains, then across over gate1 to gate2's contact
bw_rect locali 0.175 0.28 0.345 2.425
bw_rect locali 0.345 1.075 1.245 1.245
bw_rect locali 1.075 0.995 1.245 1.325
# output X: both output-stage drains
bw_rect locali 1.46 0.28 1.63 2.425

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# Signal pins on li1 track points (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
# A at (0.69, 1.53), X at (1.61, 1.19). The well labels sit clear of the
# rail-wide power labels.
bw_port A     locali 0.605 1.415 0.775 1.585 1 signal input
bw_port X     locali 1.46 1.105 1.63 1.275 6 signal output
bw_port VNB   pwell  0.10 0.95 0.27 1.02 3 ground bidirectional
bw_port VPB   nwell  0.10 1.40 0.27 1.50 4 power bidirectional
bw_port VGND  metal1 0 -0.24 $W 0.24 2 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 5 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
