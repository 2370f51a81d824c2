# bw_inv_1 -- drive-1 inverter, benchwire's own geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_inv_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 3 unithd sites (1.38 um) wide.
# Gate poly ends 0.105 um inside the top and bottom edges, so that rows flipped to
# share a rail keep the poly spacing (0.21 um) between their cells.
#
#   nfet_01v8      W = 0.65 um  L = 0.15 um  (scnmos)
#   pfet_01v8_hvt  W = 1.00 um  L = 0.15 um  (scpmoshvt)

set W 1.38
set H 2.72

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfet: source left (VGND), drain right (Y) --------------------------
bw_rect ndiff 0.27 0.235 1.02 0.885
bw_rect scnmos 0.57 0.235 0.72 0.885
bw_rect ndiffc 0.31 0.36 0.48 0.805
bw_rect ndiffc 0.81 0.36 0.98 0.805

# --- pfet: source left (VPWR), drain right (Y) --------------------------
bw_rect pdiff 0.27 1.485 1.02 2.485
bw_rect scpmoshvt 0.57 1.485 0.72 2.485
bw_rect pdiffc 0.31 1.565 0.48 2.405
bw_rect pdiffc 0.81 1.565 0.98 2.305

# --- gate poly and input contact ---------------------------------------
bw_rect poly 0.57 0.105 0.72 0.235
bw_rect poly 0.57 0.885 0.72 1.485
bw_rect poly 0.57 2.485 0.72 2.615
bw_rect poly 0.20 1.005 0.72 1.315
bw_rect polycont 0.28 1.075 0.45 1.245

# --- local interconnect --------------------------------------------------
# source straps to the rails
bw_rect locali 0.31 0 0.48 0.885
bw_rect locali 0.31 1.485 0.48 $H
# input A
bw_rect locali 0.12 1.075 0.53 1.245
# output Y: both drains and a pin strip
bw_rect locali 0.81 0.28 0.98 2.46
bw_rect locali 0.98 1.00 1.24 1.50

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# 'port make' acts on the one label under the box, so the well labels sit
# clear of the rail-wide power labels.
bw_port A     locali 0.20 1.075 0.37 1.245 1 signal input
bw_port Y     locali 1.02 1.13 1.19 1.30 6 signal output
bw_port VNB   pwell  1.10 0.30 1.27 0.47 3 ground bidirectional
bw_port VPB   nwell  1.10 2.00 1.27 2.17 4 power bidirectional
bw_port VGND  metal1 0 -0.24 $W 0.24 2 ground bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 5 power bidirectional

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
