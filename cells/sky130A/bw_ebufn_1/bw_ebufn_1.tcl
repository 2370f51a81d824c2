# bw_ebufn_1 -- drive-1 tri-state buffer, active-low enable TE_B, benchwire's own
# geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_ebufn_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 8 unithd sites (3.68 um) wide.
#
# Topology (Z = A while TE_B = 0, high impedance while TE_B = 1), 8 devices,
# L = 0.15 um, nfet_01v8 and pfet_01v8_hvt:
#   input inverter   A -> ab       nfet W = 0.42 um, pfet W = 0.65 um
#   enable inverter  TE_B -> te    nfet W = 0.42 um, pfet W = 0.65 um
#   pull-down stack  VGND - nfet(ab) - nd - nfet(te)   - Z   W = 0.65 um each
#   pull-up stack    VPWR - pfet(ab) - pu - pfet(TE_B) - Z   W = 1.00 um each
# The enable devices sit next to Z in both stacks: disabling the cell then cuts
# Z off directly, with no charge-sharing tail from a stack node through the
# output after the disable edge (a slow tail would make a low-current release
# criterion ill-conditioned). The output devices are
# bw_buf_1's output stage (0.65 / 1.00 um) twice in series, as the kit's
# ebufn_1 is beside its buf_1; the two inverters are bw_buf_1's input stage.
#
# Columns, left to right (n row / p row):
#   c1  A     ab drain | A | VGND, VPWR shared with the stacks
#   c2  ab    rail | ab | nd (n), pu (p), contactless
#   c3n te    nd | te | Z                 c3p TE_B  pu | TE_B | Z
#   c4  TE_B  te drain | TE_B | VGND, VPWR (its own diffusion, right of Z)
# The stack's enable gates carry different nets (te below, TE_B above), so
# each needs its own connection between the rows; the 0.6 um between the
# stack diffusions holds only one of them at a given x, so c3p sits 0.42 um
# right of c3n (pu is wider than nd). te reaches c3n's contact from the
# enable inverter's drains along the top of the p row (over the Z contact,
# kept low) and down over pu; TE_B runs in poly from c3p under the Z and te
# straps to c4, whose contact carries the TE_B pin. That offset and the enable
# inverter's own diffusion set the width: 8 sites, the kit's ebufn_1 width.
# Every shape keeps half the same-layer spacing from the left and right cell
# edges, so the cell abuts any cell of the set, itself and its mirror image
# included; gate poly ends 0.105 um inside the top and bottom edges, so rows
# flipped to share a rail keep the poly spacing (0.21 um) between their cells.
#
# Pins on li1 track points (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
#   A (0.69, 1.53)   TE_B (3.45, 1.53)   Z (2.53, 1.19)

set W 3.68
set H 2.72

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets -----------------------------------------------------------------
# ab drain | c1 A (W 0.42) | VGND | c2 ab (W 0.65) | nd | c3n te (W 0.65) | Z
bw_rect ndiff 0.135 0.235 0.72 0.655
bw_rect ndiff 0.72 0.235 2.10 0.885
bw_rect scnmos 0.405 0.235 0.555 0.655
bw_rect scnmos 1.25 0.235 1.40 0.885
bw_rect scnmos 1.67 0.235 1.82 0.885
bw_rect ndiffc 0.175 0.36 0.345 0.575
bw_rect ndiffc 0.76 0.315 0.93 0.745
bw_rect ndiffc 1.87 0.36 2.04 0.77
# te drain | c4 TE_B (W 0.42) | VGND
bw_rect ndiff 2.79 0.235 3.46 0.655
bw_rect scnmos 3.05 0.235 3.20 0.655
bw_rect ndiffc 2.83 0.36 3.00 0.575
bw_rect ndiffc 3.25 0.36 3.42 0.575

# --- pfets -----------------------------------------------------------------
# ab drain | c1 A (W 0.65) | VPWR | c2 ab (W 1.00) | pu | c3p TE_B (W 1.00) | Z
bw_rect pdiff 0.135 1.835 1.00 2.485
bw_rect pdiff 1.00 1.485 2.52 2.485
bw_rect scpmoshvt 0.405 1.835 0.555 2.485
bw_rect scpmoshvt 1.25 1.485 1.40 2.485
bw_rect scpmoshvt 2.09 1.485 2.24 2.485
bw_rect pdiffc 0.175 1.915 0.345 2.345
bw_rect pdiffc 0.80 1.915 0.97 2.405
bw_rect pdiffc 2.29 1.565 2.46 2.045
# te drain | c4 TE_B (W 0.65) | VPWR
bw_rect pdiff 2.79 1.835 3.46 2.485
bw_rect scpmoshvt 3.05 1.835 3.20 2.485
bw_rect pdiffc 2.83 1.915 3.00 2.385
bw_rect pdiffc 3.25 1.915 3.42 2.405

# --- gate poly and contacts ------------------------------------------------
# c1: A, its contact on a pad to the right
bw_rect poly 0.405 0.105 0.555 0.235
bw_rect poly 0.405 0.655 0.555 1.835
bw_rect poly 0.405 2.485 0.555 2.615
bw_rect poly 0.405 1.335 0.815 1.665
bw_rect polycont 0.595 1.415 0.765 1.585
# c2: ab, its contact on a pad to the left
bw_rect poly 1.25 0.105 1.40 0.235
bw_rect poly 1.25 0.885 1.40 1.485
bw_rect poly 1.25 2.485 1.40 2.615
bw_rect poly 1.025 0.995 1.40 1.325
bw_rect polycont 1.075 1.075 1.245 1.245
# c3n: te, its contact on a pad over the column
bw_rect poly 1.67 0.105 1.82 0.235
bw_rect poly 1.67 0.885 1.82 0.995
bw_rect poly 1.61 0.995 1.88 1.325
bw_rect polycont 1.66 1.075 1.83 1.245
# c3p: TE_B, down into the gap between the rows, then right to c4
bw_rect poly 2.09 2.485 2.24 2.615
bw_rect poly 2.09 1.26 2.24 1.485
bw_rect poly 2.24 1.26 3.05 1.41
# c4: TE_B, the pin contact on a pad to the right
bw_rect poly 3.05 0.105 3.20 0.235
bw_rect poly 3.05 0.655 3.20 1.835
bw_rect poly 3.05 2.485 3.20 2.615
bw_rect poly 3.20 1.28 3.47 1.61
bw_rect polycont 3.25 1.36 3.42 1.53

# --- local interconnect --------------------------------------------------
# rail straps: sources down to VGND, up to VPWR
bw_rect locali 0.76 0 0.93 0.825
bw_rect locali 3.25 0 3.42 0.655
bw_rect locali 0.80 1.835 0.97 $H
bw_rect locali 3.25 1.835 3.42 $H
# input A
bw_rect locali 0.515 1.415 0.845 1.585
# ab: both input-inverter drains, then across over c1 to c2's contact
bw_rect locali 0.175 0.28 0.345 2.425
bw_rect locali 0.345 1.075 1.245 1.245
bw_rect locali 1.075 0.995 1.245 1.325
# te: both enable-inverter drains, along the top of the p row, down over pu
# to c3n's contact
bw_rect locali 2.83 0.28 3.00 2.465
bw_rect locali 1.66 2.295 2.83 2.465
bw_rect locali 1.66 1.245 1.83 2.295
bw_rect locali 1.58 1.075 1.91 1.245
# Z: the nfet drain, right under the te contact, up to the pfet drain
bw_rect locali 1.87 0.28 2.04 0.85
bw_rect locali 2.04 0.68 2.60 0.85
bw_rect locali 2.29 0.85 2.60 2.125
# TE_B: the pin pad on c4's contact
bw_rect locali 3.25 1.28 3.50 1.61

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# The well labels sit clear of the rail-wide power labels.
bw_port A     locali 0.605 1.415 0.775 1.585 1 signal input
bw_port TE_B  locali 3.33 1.44 3.50 1.61 2 signal input
bw_port VGND  metal1 0 -0.24 $W 0.24 3 ground bidirectional
bw_port VNB   pwell  0.10 0.95 0.27 1.02 4 ground bidirectional
bw_port VPB   nwell  0.10 1.40 0.27 1.50 5 power bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power bidirectional
bw_port Z     locali 2.43 1.105 2.60 1.275 7 signal output

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
