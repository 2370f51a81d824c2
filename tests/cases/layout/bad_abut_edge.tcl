# Planted abutment fault: a poly line 0.10 um from the right cell edge. Clean alone,
# but the cell mirrored beside itself puts two poly lines 0.20 um apart
# (sky130 poly.2 needs 0.21 um). ok_abut_edge.tcl keeps 0.105 um.
units internal
snap internal
box 0.67um 0.50um 0.82um 2.20um
paint poly
property FIXED_BBOX {0 0 184 544}
box 0 0 0 0
