# Planted DRC fault: a metal1 strip 0.10 um wide (sky130 m1.1 needs 0.14 um).
units internal
snap internal
box 0um 0um 0.10um 2.00um
paint metal1
box 0 0 0 0
