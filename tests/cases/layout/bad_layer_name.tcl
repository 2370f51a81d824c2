# Planted source fault: paints a layer the sky130A technology does not have.
units internal
snap internal
box 0um 0um 1.00um 1.00um
paint notalayer
