# Cells

Latest run: commit f5ccbfb51bdb, 2026-12-17T13:38:36Z; kit sky130A, model files sha256 96cc7c336a493eda; ngspice-45.

One row per cell. A `--cell` run rewrites its cells' rows and keeps the others from earlier runs (each cell's run is stamped in reports/verify_<cell>.json); the file is rewritten only when a value changes.

Sizes from the layout's FIXED_BBOX; devices from the plain extracted netlist (W in um, L 0.15 um). Checks: every Liberty entry against direct ngspice on the extracted netlist; table values at 12 held-out points per arc and edge (bar 5 % or 2 ps, shown as the worst error's fraction of its tolerance, above 1 fails), timing_sense from the direction the simulated output moved, limits at the grid edge and ngspice along it, input capacitance (delay-matched through 20 kohm) against the charge to the trip point of a ramp as slow as that resistor makes the pin (bar 5 %).

| cell | size (um) | devices | DRC / LVS | worst per entry type (fraction of tolerance) | input capacitance rise / fall (fF) | peer median at the kit's knots (extracted / plain / kit netlist / kit layout) |
|---|---|---|---|---|---|---|
| bw_inv_1 | 1.38 x 2.72 (3.754 um2) | 2: nfet 1x0.65 (W 0.65 um), pfet 1x1.00 (W 1.00 um) | pass / pass | cell_rise 0.26 (A->Y)<br>cell_fall 0.33 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.32 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.21 (A)<br>max_capacitance 0.21 (Y)<br>rise_capacitance 0.08 (A)<br>fall_capacitance 0.29 (A)<br>capacitance 0.18 (A) | A: 2.215 / 2.004 | 6.2 % / 3.4 % / 12.9 % / 5.6 % |
| bw_inv_2 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.28 (A->Y)<br>cell_fall 0.41 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.30 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.27 (A)<br>max_capacitance 0.27 (Y)<br>rise_capacitance 0.13 (A)<br>fall_capacitance 0.29 (A)<br>capacitance 0.20 (A) | A: 4.341 / 3.836 | - |
| bw_inv_4 | 2.30 x 2.72 (6.256 um2) | 8: nfet 4x0.65 (W 2.60 um), pfet 4x1.00 (W 4.00 um) | pass / pass | cell_rise 0.28 (A->Y)<br>cell_fall 0.50 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.30 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.41 (A)<br>max_capacitance 0.41 (Y)<br>rise_capacitance 0.51 (A)<br>fall_capacitance 0.28 (A)<br>capacitance 0.41 (A) | A: 9.089 / 7.562 | - |
| bw_nand2_1 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.23 (A->Y)<br>cell_fall 0.28 (A->Y)<br>rise_transition 0.28 (A->Y)<br>fall_transition 0.28 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.19 (A)<br>max_capacitance 0.19 (Y)<br>rise_capacitance 0.13 (B)<br>fall_capacitance 0.31 (A)<br>capacitance 0.20 (B) | A: 2.189 / 1.974<br>B: 2.208 / 1.993 | 8.2 % / 4.6 % / 8.0 % / 9.2 % |
| bw_nor2_1 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.25 (B->Y)<br>cell_fall 0.36 (B->Y)<br>rise_transition 0.24 (B->Y)<br>fall_transition 0.32 (B->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.22 (B)<br>max_capacitance 0.22 (Y)<br>rise_capacitance 0.18 (B)<br>fall_capacitance 0.27 (A)<br>capacitance 0.19 (A) | A: 2.217 / 1.978<br>B: 2.174 / 1.962 | - |
| bw_buf_1 | 1.84 x 2.72 (5.005 um2) | 4: nfet 1x0.42 + 1x0.65 (W 1.07 um), pfet 1x0.65 + 1x1.00 (W 1.65 um) | pass / pass | cell_rise 0.19 (A->X)<br>cell_fall 0.16 (A->X)<br>rise_transition 0.11 (A->X)<br>fall_transition 0.16 (A->X)<br>cell_rise monotone in load 0.00 (A->X)<br>cell_fall monotone in load 0.00 (A->X)<br>rise_transition monotone in load 0.00 (A->X)<br>fall_transition monotone in load 0.00 (A->X)<br>timing_sense matches<br>max_transition 0.11 (A)<br>max_capacitance 0.11 (X)<br>rise_capacitance 0.06 (A)<br>fall_capacitance 0.23 (A)<br>capacitance 0.14 (A) | A: 1.574 / 1.461 | - |

## Cost

Characterisation of each cell on an empty ngspice cache (`benchmarks/characterize_cost.py`, 2 workers on 2 CPUs, each cell on its own).

| cell | ngspice decks | ngspice CPU (s) | wall (s) | workers | wall / (CPU / workers) |
|---|---|---|---|---|---|
| bw_inv_1 | 290 | 13.8 | 8.6 | 2 | 1.25 |
| bw_inv_2 | 290 | 15.5 | 9.5 | 2 | 1.23 |
| bw_inv_4 | 290 | 19.3 | 11.4 | 2 | 1.18 |
| bw_nand2_1 | 580 | 48.3 | 27.6 | 2 | 1.14 |
| bw_nor2_1 | 580 | 49.6 | 28.5 | 2 | 1.15 |
| bw_buf_1 | 290 | 19.7 | 11.7 | 2 | 1.19 |
| all | 2320 | 166.1 | 97.3 | | |
