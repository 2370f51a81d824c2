# Planted DRC fault: two poly lines 0.15 um apart (sky130 poly.2 needs 0.21 um).
units internal
snap internal
box 0um 0um 0.15um 1.00um
paint poly
box 0.30um 0um 0.45um 1.00um
paint poly
box 0 0 0 0
