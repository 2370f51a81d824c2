# bw_ebufn_1 -- drive-1 tri-state buffer, active-low enable TE_B, benchwire's own
# geometry (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_ebufn_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 9 unithd sites (4.14 um) wide.
#
# Topology (Z = A while TE_B = 0, high impedance while TE_B = 1), 10 devices,
# L = 0.15 um, nfet_01v8 and pfet_01v8_hvt:
#   input inverter   A -> ab       nfet W = 0.42 um, pfet W = 0.65 um
#   enable inverter  TE_B -> te    nfet W = 0.42 um, pfet W = 0.65 um
#   enable inverter  te -> teb     nfet W = 0.42 um, pfet W = 0.65 um
#   pull-down stack  VGND - nfet(ab) - nd - nfet(te)  - Z   W = 0.65 um each
#   pull-up stack    VPWR - pfet(ab) - pu - pfet(teb) - Z   W = 1.00 um each
# Why: both enable gates of the output stacks are the cell's own edges (te and
# its inverse teb), never the TE_B pin. With TE_B itself on the pull-up enable
# gate, a fast TE_B edge kicks the released Z through that device's gate-drain
# capacitance: measured on schematics, a 5 ps TE_B fall moved Z down 0.36 V at
# 0.5 fF, across the 80 % trip point, before the nfet turned on. Behind two
# inverters the gate edges are the cell's own, whatever the input transition.
# The enable devices sit next to Z in both stacks: disabling the cell then cuts
# Z off directly, with no charge-sharing tail from a stack node through the
# output after the disable edge (a slow tail would make a low-current release
# criterion ill-conditioned). The output devices are bw_buf_1's output stage
# (0.65 / 1.00 um) twice in series, as the kit's ebufn_1 is beside its buf_1;
# the three inverters are bw_buf_1's input stage.
#
# Columns, left to right (n row / p row):
#   c1  A     ab drain | A | VGND, VPWR shared with the stacks
#   c2  ab    rail | ab | nd (n), pu (p), contactless
#   c3p teb   pu | teb | Z (p row only; its contact in the gap, left of c3n)
#   c3n te    nd | te | Z  (n row only, 0.42 um right of c3p)
#   c5  te    teb drain | te | VGND, VPWR shared with c4
#   c4  TE_B  VGND, VPWR | TE_B | te drain
# Every enable connection crosses the Z strap, so none of them can be a plain
# li1 line in the gap. teb runs in li1 from c3p's contact up over pu and along
# the top of the p row (over the Z contact, kept low) to the teb drains; te runs
# in poly from c3n under the Z and teb straps to c5, whose contact takes te in
# li1 from the te drains across c4. c3p's contact sits between c2 and c3n, so
# c3n stands 0.42 um right of c3p (nd is longer than pu). The teb strap steps
# left around c5's contact and the te strap right around TE_B's. The second
# enable inverter sets the width: 9 sites (8 for the 8-device cell). No
# internal met1: every routing layer above li1 is left to the router.
# Every shape keeps half the same-layer spacing from the left and right cell
# edges, so the cell abuts any cell of the set, itself and its mirror image
# included; gate poly ends 0.105 um inside the top and bottom edges, so rows
# flipped to share a rail keep the poly spacing (0.21 um) between their cells.
#
# Pins on li1 track points (x = 0.23 + 0.46 k, y = 0.17 + 0.34 m):
#   A (0.69, 1.53)   TE_B (3.45, 1.53)   Z (2.07, 1.87)

set W 4.14
set H 2.72

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- nfets -----------------------------------------------------------------
# ab drain | c1 A (W 0.42) | VGND | c2 ab (W 0.65) | nd | c3n te (W 0.65) | Z
bw_rect ndiff 0.135 0.235 0.72 0.655
bw_rect ndiff 0.72 0.235 2.52 0.885
bw_rect scnmos 0.405 0.235 0.555 0.655
bw_rect scnmos 1.25 0.235 1.40 0.885
bw_rect scnmos 2.09 0.235 2.24 0.885
bw_rect ndiffc 0.175 0.36 0.345 0.575
bw_rect ndiffc 0.76 0.315 0.93 0.745
bw_rect ndiffc 2.29 0.36 2.46 0.77
# teb drain | c5 te (W 0.42) | VGND | c4 TE_B (W 0.42) | te drain
bw_rect ndiff 2.79 0.235 3.88 0.655
bw_rect scnmos 3.05 0.235 3.20 0.655
bw_rect scnmos 3.47 0.235 3.62 0.655
bw_rect ndiffc 2.83 0.36 3.00 0.575
bw_rect ndiffc 3.25 0.36 3.42 0.575
bw_rect ndiffc 3.67 0.36 3.84 0.575

# --- pfets -----------------------------------------------------------------
# ab drain | c1 A (W 0.65) | VPWR | c2 ab (W 1.00) | pu | c3p teb (W 1.00) | Z
bw_rect pdiff 0.135 1.835 1.00 2.485
bw_rect pdiff 1.00 1.485 2.10 2.485
bw_rect scpmoshvt 0.405 1.835 0.555 2.485
bw_rect scpmoshvt 1.25 1.485 1.40 2.485
bw_rect scpmoshvt 1.67 1.485 1.82 2.485
bw_rect pdiffc 0.175 1.915 0.345 2.345
bw_rect pdiffc 0.80 1.915 0.97 2.405
bw_rect pdiffc 1.87 1.565 2.04 2.045
# teb drain | c5 te (W 0.65) | VPWR | c4 TE_B (W 0.65) | te drain
bw_rect pdiff 2.79 1.835 3.88 2.485
bw_rect scpmoshvt 3.05 1.835 3.20 2.485
bw_rect scpmoshvt 3.47 1.835 3.62 2.485
bw_rect pdiffc 2.83 1.915 3.00 2.385
bw_rect pdiffc 3.25 1.915 3.42 2.405
bw_rect pdiffc 3.67 1.915 3.84 2.385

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
# c3p: teb, down into the gap to its contact pad
bw_rect poly 1.67 2.485 1.82 2.615
bw_rect poly 1.67 1.325 1.82 1.485
bw_rect poly 1.61 0.995 1.88 1.325
bw_rect polycont 1.66 1.075 1.83 1.245
# c3n: te, up into the gap, then right in poly under the Z and teb straps to c5
bw_rect poly 2.09 0.105 2.24 0.235
bw_rect poly 2.09 0.885 2.24 1.11
bw_rect poly 2.24 0.96 2.99 1.11
# c5: te, its contact on a pad over the column, low
bw_rect poly 3.05 0.105 3.20 0.235
bw_rect poly 3.05 0.655 3.20 1.835
bw_rect poly 3.05 2.485 3.20 2.615
bw_rect poly 2.99 0.85 3.26 1.18
bw_rect polycont 3.04 0.93 3.21 1.10
# c4: TE_B, the pin contact on a pad over the column, high
bw_rect poly 3.47 0.105 3.62 0.235
bw_rect poly 3.47 0.655 3.62 1.835
bw_rect poly 3.47 2.485 3.62 2.615
bw_rect poly 3.41 1.335 3.68 1.665
bw_rect polycont 3.46 1.415 3.63 1.585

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
# teb: c3p's contact, left and up over pu, along the top of the p row to the
# teb drains; the strap steps left around c5's contact
bw_rect locali 1.45 1.075 1.91 1.245
bw_rect locali 1.45 1.245 1.62 2.465
bw_rect locali 1.62 2.295 3.00 2.465
bw_rect locali 2.83 0.28 3.00 0.68
bw_rect locali 2.70 0.51 3.00 0.68
bw_rect locali 2.70 0.68 2.87 1.35
bw_rect locali 2.70 1.35 3.00 1.52
bw_rect locali 2.83 1.52 3.00 2.295
# Z: the pfet drain (kept low), right and down to the nfet drain
bw_rect locali 1.87 1.485 2.04 2.125
bw_rect locali 2.04 1.485 2.155 1.955
bw_rect locali 2.155 1.485 2.46 1.655
bw_rect locali 2.29 0.28 2.46 1.485
# te: c5's contact, right over c4 to the te drains; the strap steps right
# around TE_B's pad
bw_rect locali 3.04 0.85 3.21 1.18
bw_rect locali 3.21 0.93 3.67 1.10
bw_rect locali 3.67 0.28 3.84 1.165
bw_rect locali 3.67 0.995 3.97 1.165
bw_rect locali 3.80 1.165 3.97 1.835
bw_rect locali 3.67 1.835 3.97 2.005
bw_rect locali 3.67 2.005 3.84 2.465
# TE_B: the pin pad on c4's contact, out to its track point
bw_rect locali 3.365 1.335 3.63 1.665

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# The well labels sit clear of the rail-wide power labels.
bw_port A     locali 0.605 1.415 0.775 1.585 1 signal input
bw_port TE_B  locali 3.365 1.445 3.535 1.615 2 signal input
bw_port VGND  metal1 0 -0.24 $W 0.24 3 ground bidirectional
bw_port VNB   pwell  0.10 0.95 0.27 1.02 4 ground bidirectional
bw_port VPB   nwell  0.10 1.40 0.27 1.50 5 power bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 6 power bidirectional
bw_port Z     locali 1.985 1.785 2.155 1.955 7 signal output

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
