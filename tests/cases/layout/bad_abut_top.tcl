# Planted abutment fault: a poly line ending 0.10 um below the top cell edge, well
# clear of the sides. Clean alone and side by side, but the row above, flipped to
# share the VPWR rail, puts the two line ends 0.20 um apart (sky130 poly.2 needs
# 0.21 um). ok_abut_edge.tcl keeps 0.105 um.
units internal
snap internal
box 0.30um 0.50um 0.45um 2.62um
paint poly
property FIXED_BBOX {0 0 184 544}
box 0 0 0 0
