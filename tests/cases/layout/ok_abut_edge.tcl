# Abutment limit case that passes: a poly line 0.105 um from the right, top and
# bottom cell edges, so the cell mirrored beside itself, and the flipped rows
# above and below, hold poly lines exactly 0.21 um apart (sky130 poly.2).
# bad_abut_edge.tcl and bad_abut_top.tcl are 0.10 um from an edge.
units internal
snap internal
box 0.665um 0.105um 0.815um 2.615um
paint poly
property FIXED_BBOX {0 0 184 544}
box 0 0 0 0
