# bw_mux2_1 -- drive-1 two-input multiplexer with transmission gates, benchwire's own geometry
# (sky130A, Magic Tcl).
#
# Drawn into the current edit cell by benchwire.layout.magic.draw_cell, which
# loads an empty cell named bw_mux2_1, sources this file and saves the .mag.
# Coordinates are in microns. Row: 2.72 um high, 9 unithd sites (4.14 um) wide.
#
# X = S ? A1 : A0, as (A0&!S) | (A1&S). Twelve devices, L = 0.15 um:
#
#   input inverters  A0 -> a0b, A1 -> a1b, S -> sb   nfet_01v8 W = 0.42, pfet_01v8_hvt W = 0.65
#   TG0  a0b <-> m   nfet gate sb, pfet gate S (on while S = 0)   nfet 0.42, pfet 0.65
#   TG1  a1b <-> m   nfet gate S, pfet gate sb (on while S = 1)   nfet 0.42, pfet 0.65
#   output inverter  m -> X                           nfet 0.65, pfet 1.00 (bw_inv_1's drive)
#
# Why: every input pin sees gates only (A0, A1 their inverters, S its inverter
# and one gate of each pass gate), never a pass-gate diffusion, so the input
# transition of the NLDM tables is the pin's own waveform and the pin a
# capacitance; the pass gates are driven by the cell's own inverters, never by
# the pins; and the output inverter restores the level after the pass gate and
# drives the load with bw_inv_1's devices (an unbuffered pass-gate output is not
# a cell NLDM can describe).
#
# One diffusion strip per row, six gate columns, left to right:
#
#   column      c1    c2    c3        c4        c5    c6
#   nfet gate   S     A0    sb (TG0)  S  (TG1)  A1    m
#   pfet gate   S     A0    S  (TG0)  sb (TG1)  A1    m
#   nfets:  sb | S | VGND | A0 | a0b | sb | m | S  | a1b | A1 | VGND | m | X
#   pfets:  sb | S | VPWR | A0 | a0b | S  | m | sb | a1b | A1 | VPWR | m | X
#
# The pass-gate columns c3 and c4 are cut between the rows: each half has its
# own poly contact. Their select nets cross (S on c3 top and c4 bottom, sb on
# c3 bottom and c4 top) where m joins its two diffusions, so three nets cross
# there and one layer each carries them: S on li1 (c3 top down to c4 bottom),
# sb on met1 (from the S inverter's output to c3 bottom and c4 top), and m
# leaves both rows on met1 (one line over each row) to the output gate. S
# reaches c3 on met1 from its pin. All met1 keeps 0.14 um from the rails.
#
# Width: the four pass-gate poly contacts, the straps of a0b and a1b beside
# them and the input pads between the columns need gate pitches of 0.55 to
# 0.68 um instead of the contacted minimum 0.42 um; 9 sites, the kit's
# sky130_fd_sc_hd__mux2_1 width, leave 0.035 um (left) and 0.055 um (right)
# over the half diffusion spacing at the cell edges.
#
# The output stage's wider devices make both diffusions step in height 0.25 um
# before c6 (poly.7); the step is 0.25 um from c5's poly. Every shape keeps half
# its spacing rule from the left and right cell edges, so the cell abuts any
# cell of the set, itself and its mirror image included; gate poly ends
# 0.105 um inside the top and bottom edges, so flipped rows that share a rail
# keep the poly spacing (0.21 um) between their cells.
#
# Pins on the li1 routing grid (tracks x = 0.23 + 0.46 k, y = 0.17 + 0.34 m),
# none under internal met1:
#   A0 (0.69, 0.85)   A1 (2.99, 1.53)   S (0.69, 1.53)   X (3.91, 1.19)

set W 4.14
set H 2.72
set L 0.15

# gate columns (left edges)
set c1 0.43
set c2 0.98
set c3 1.53
set c4 2.21
set c5 2.89
set c6 3.54

# rows: small devices (input inverters, pass gates) and the output stage
set ny0 0.235
set ny1 0.655
set nyo 0.885
set py0 1.835
set py1 2.485
set pyo 1.485
# diffusion ends and the step to the output stage's width
set xl 0.17
set xs 3.29
set xr 3.95

# --- row frame: wells, li1 + mcon + met1 rails (cell_procs.tcl) ---------
bw_row $W $H

# --- diffusion and gates ---------------------------------------------------
bw_rect ndiff $xl $ny0 $xs $ny1
bw_rect ndiff $xs $ny0 $xr $nyo
bw_rect pdiff $xl $py0 $xs $py1
bw_rect pdiff $xs $pyo $xr $py1
foreach c [list $c1 $c2 $c3 $c4 $c5] {
    bw_rect scnmos $c $ny0 [expr {$c + $L}] $ny1
    bw_rect scpmoshvt $c $py0 [expr {$c + $L}] $py1
}
bw_rect scnmos $c6 $ny0 [expr {$c6 + $L}] $nyo
bw_rect scpmoshvt $c6 $pyo [expr {$c6 + $L}] $py1

# --- diffusion contacts, one per node, 0.05 um or more from the gates -------
# x of each contact (left edge): sb, VGND/VPWR, a0b, m, a1b, VGND/VPWR, X
set d0 0.21
set d1 0.695
set d2 1.18
set d3 1.86
set d4 2.54
set d5 3.16
set d6 3.74
foreach d [list $d0 $d1 $d2 $d3 $d4 $d5] {
    bw_rect ndiffc $d 0.335 [expr {$d + 0.17}] 0.595
    bw_rect pdiffc $d 1.895 [expr {$d + 0.17}] 2.385
}
bw_rect ndiffc $d6 0.335 [expr {$d6 + 0.17}] 0.825
bw_rect pdiffc $d6 1.545 [expr {$d6 + 0.17}] 2.385

# --- poly --------------------------------------------------------------------
# end caps of every column
foreach c [list $c1 $c2 $c3 $c4 $c5 $c6] {
    bw_rect poly $c 0.105 [expr {$c + $L}] $ny0
    bw_rect poly $c $py1 [expr {$c + $L}] 2.615
}
# c1 (S): the column between the rows; contact pad to its right, high
bw_rect poly $c1 $ny1 [expr {$c1 + $L}] $py0
bw_rect poly $c1 1.35 0.77 1.68
bw_rect polycont 0.55 1.43 0.72 1.60
# c2 (A0): the column; contact pad to its left, low
bw_rect poly $c2 $ny1 [expr {$c2 + $L}] $py0
bw_rect poly 0.79 0.78 [expr {$c2 + $L}] 1.11
bw_rect polycont 0.84 0.86 1.01 1.03
# c3 and c4: cut between the rows; each half with a centred pad, low (nfet) and high (pfet)
foreach c [list $c3 $c4] {
    bw_rect poly $c $ny1 [expr {$c + $L}] 0.78
    bw_rect poly [expr {$c - 0.06}] 0.78 [expr {$c + $L + 0.06}] 1.11
    bw_rect polycont [expr {$c - 0.01}] 0.86 [expr {$c + $L + 0.01}] 1.03
    bw_rect poly [expr {$c - 0.06}] 1.35 [expr {$c + $L + 0.06}] 1.68
    bw_rect polycont [expr {$c - 0.01}] 1.43 [expr {$c + $L + 0.01}] 1.60
    bw_rect poly $c 1.68 [expr {$c + $L}] $py0
}
# c5 (A1): the column; centred pad, high
bw_rect poly $c5 $ny1 [expr {$c5 + $L}] $py0
bw_rect poly [expr {$c5 - 0.06}] 1.35 [expr {$c5 + $L + 0.06}] 1.68
bw_rect polycont [expr {$c5 - 0.01}] 1.43 [expr {$c5 + $L + 0.01}] 1.60
# c6 (m): the column between the wide rows; contact pad to its left
bw_rect poly $c6 $nyo [expr {$c6 + $L}] $pyo
bw_rect poly 3.32 1.025 [expr {$c6 + $L}] 1.295
bw_rect polycont 3.40 1.075 3.57 1.245

# --- local interconnect ------------------------------------------------------
# VGND and VPWR: the shared sources to the rails (li1 beside the contact, a bar to the rail)
foreach d [list $d1 $d5] {
    bw_rect locali [expr {$d - 0.08}] 0.335 [expr {$d + 0.25}] 0.595
    bw_rect locali $d 0 [expr {$d + 0.17}] 0.595
    bw_rect locali [expr {$d - 0.08}] 1.895 [expr {$d + 0.25}] 2.385
    bw_rect locali $d 1.895 [expr {$d + 0.17}] $H
}
# sb, a0b, a1b: straps from the nfet to the pfet drain
foreach d [list $d0 $d2 $d4] {
    bw_rect locali $d 0.255 [expr {$d + 0.17}] 2.465
}
# X: strap, wider at the pin
bw_rect locali $d6 0.255 [expr {$d6 + 0.17}] 2.465
bw_rect locali $d6 1.02 3.96 1.36
# m: one stub in each row (joined on met1)
bw_rect locali [expr {$d3 - 0.08}] 0.335 [expr {$d3 + 0.25}] 0.595
bw_rect locali [expr {$d3 - 0.08}] 1.895 [expr {$d3 + 0.25}] 2.385
# S pin pad (c1, widened to its mcon), A0 pin pad (c2, widened to its track point), A1 pin pad (c5)
bw_rect locali 0.55 1.35 0.97 1.68
bw_rect locali 0.60 0.78 1.01 1.11
bw_rect locali [expr {$c5 - 0.01}] 1.35 [expr {$c5 + $L + 0.01}] 1.68
# pass-gate pads: c3 low (sb), c3 high (S), c4 low (S), c4 high (sb)
foreach c [list $c3 $c4] {
    bw_rect locali [expr {$c - 0.01}] 0.78 [expr {$c + $L + 0.01}] 1.11
    bw_rect locali [expr {$c - 0.01}] 1.35 [expr {$c + $L + 0.01}] 1.68
}
# S across the pass gates: c3 high, down between them, to c4 low
bw_rect locali 1.52 1.35 2.03 1.52
bw_rect locali 1.86 0.78 2.03 1.52
bw_rect locali 1.86 0.78 2.37 0.95
# m: the output gate's pad
bw_rect locali 3.40 0.995 3.57 1.325

# --- mcon and met1 -----------------------------------------------------------
# sb: from its strap, along the bottom, up to c3 low, then over to c4 high
bw_rect viali $d0 0.42 [expr {$d0 + 0.17}] 0.59
bw_rect metal1 0.15 0.39 0.44 0.65
bw_rect metal1 0.18 0.39 1.66 0.53
bw_rect metal1 1.52 0.39 1.66 0.89
bw_rect viali 1.52 0.86 1.69 1.03
bw_rect metal1 1.46 0.80 1.75 1.09
bw_rect metal1 1.52 0.89 2.355 1.03
bw_rect metal1 2.215 0.89 2.355 1.66
bw_rect viali 2.20 1.43 2.37 1.60
bw_rect metal1 2.14 1.37 2.43 1.66
# S: from its pin pad (the mcon beside the poly contact) to c3 high
bw_rect viali 0.80 1.43 0.97 1.60
bw_rect metal1 0.74 1.37 1.03 1.66
bw_rect metal1 0.74 1.445 1.72 1.585
bw_rect viali 1.52 1.43 1.69 1.60
bw_rect metal1 1.46 1.37 1.75 1.66
# m: both row stubs, a line over each row, down/up to the output gate's pad
bw_rect viali $d3 0.41 [expr {$d3 + 0.17}] 0.58
bw_rect metal1 1.80 0.38 2.09 0.64
bw_rect metal1 1.80 0.38 3.60 0.52
bw_rect viali $d3 2.10 [expr {$d3 + 0.17}] 2.27
bw_rect metal1 1.80 2.04 2.09 2.30
bw_rect metal1 1.80 2.16 3.60 2.30
bw_rect viali 3.40 1.075 3.57 1.245
bw_rect metal1 3.37 0.38 3.60 2.30
bw_rect metal1 3.34 1.015 3.63 1.305

# --- pins, in sky130_fd_sc_hd port order ---------------------------------
# 'port make' acts on the one label under the box, so the well labels sit
# clear of the rail-wide power labels.
bw_port A0    locali 0.605 0.78 0.775 0.95 1 signal input
bw_port A1    locali 2.905 1.445 3.05 1.615 2 signal input
bw_port S     locali 0.55 1.445 0.72 1.615 3 signal input
bw_port VGND  metal1 0 -0.24 $W 0.24 4 ground bidirectional
bw_port VNB   pwell  0.10 0.95 0.27 1.02 5 ground bidirectional
bw_port VPB   nwell  0.10 1.40 0.27 1.50 6 power bidirectional
bw_port VPWR  metal1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}] 7 power bidirectional
bw_port X     locali 3.79 1.105 3.96 1.275 8 signal output

# --- abstract properties (cell_procs.tcl) ---------------------------------
bw_abstract $W $H
