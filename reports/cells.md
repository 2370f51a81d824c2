# Cells

Latest run: commit e0d410b04f19, 2026-12-17T18:16:26Z; kit sky130A, model files sha256 96cc7c336a493eda; ngspice-45.

One row per cell. A `--cell` run rewrites its cells' rows and keeps the others from earlier runs (each cell's run is stamped in reports/verify_<cell>.json); the file is rewritten only when a value changes.

Sizes from the layout's FIXED_BBOX; devices from the plain extracted netlist (W in um, L 0.15 um). Checks: every Liberty entry against direct ngspice on the extracted netlist; table values at held-out points (one in every grid cell, 3 x 3 in each grid cell of the two slowest transition rows, 100 random; a table over the transition alone 3 in each interval and 20 random), every side-input state of an arc run and the worst kept (bar 5 % or 2 ps, shown as the worst error's fraction of its tolerance, above 1 fails), timing_sense from the direction the simulated output moved, limits at the grid edge and ngspice along it, input capacitance (delay-matched through 20 kohm) against the charge to the trip point of a ramp as slow as that resistor makes the pin (bar 5 %).

| cell | size (um) | devices | DRC / LVS | worst per entry type (fraction of tolerance) | input capacitance rise / fall (fF) | peer median at the kit's knots (extracted / plain / kit netlist / kit layout) |
|---|---|---|---|---|---|---|
| bw_inv_1 | 1.38 x 2.72 (3.754 um2) | 2: nfet 1x0.65 (W 0.65 um), pfet 1x1.00 (W 1.00 um) | pass / pass | cell_rise 0.26 (A->Y)<br>cell_fall 0.33 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.32 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.21 (A)<br>max_capacitance 0.21 (Y)<br>rise_capacitance 0.08 (A)<br>fall_capacitance 0.29 (A)<br>capacitance 0.18 (A) | A: 2.215 / 2.004 | 6.2 % / 3.4 % / 12.9 % / 5.6 % |
| bw_inv_2 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.28 (A->Y)<br>cell_fall 0.41 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.30 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.27 (A)<br>max_capacitance 0.27 (Y)<br>rise_capacitance 0.13 (A)<br>fall_capacitance 0.29 (A)<br>capacitance 0.20 (A) | A: 4.341 / 3.836 | - |
| bw_inv_4 | 2.30 x 2.72 (6.256 um2) | 8: nfet 4x0.65 (W 2.60 um), pfet 4x1.00 (W 4.00 um) | pass / pass | cell_rise 0.28 (A->Y)<br>cell_fall 0.50 (A->Y)<br>rise_transition 0.27 (A->Y)<br>fall_transition 0.30 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.41 (A)<br>max_capacitance 0.41 (Y)<br>rise_capacitance 0.51 (A)<br>fall_capacitance 0.28 (A)<br>capacitance 0.41 (A) | A: 9.089 / 7.562 | - |
| bw_nand2_1 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.23 (A->Y)<br>cell_fall 0.28 (A->Y)<br>rise_transition 0.28 (A->Y)<br>fall_transition 0.28 (A->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.19 (A)<br>max_capacitance 0.19 (Y)<br>rise_capacitance 0.13 (B)<br>fall_capacitance 0.31 (A)<br>capacitance 0.20 (B) | A: 2.189 / 1.974<br>B: 2.208 / 1.993 | 8.2 % / 4.6 % / 8.0 % / 9.2 % |
| bw_nor2_1 | 1.38 x 2.72 (3.754 um2) | 4: nfet 2x0.65 (W 1.30 um), pfet 2x1.00 (W 2.00 um) | pass / pass | cell_rise 0.25 (B->Y)<br>cell_fall 0.36 (B->Y)<br>rise_transition 0.24 (B->Y)<br>fall_transition 0.32 (B->Y)<br>cell_rise monotone in load 0.00 (A->Y)<br>cell_fall monotone in load 0.00 (A->Y)<br>rise_transition monotone in load 0.00 (A->Y)<br>fall_transition monotone in load 0.00 (A->Y)<br>timing_sense matches<br>max_transition 0.22 (B)<br>max_capacitance 0.22 (Y)<br>rise_capacitance 0.18 (B)<br>fall_capacitance 0.27 (A)<br>capacitance 0.19 (A) | A: 2.217 / 1.978<br>B: 2.174 / 1.962 | - |
| bw_buf_1 | 1.84 x 2.72 (5.005 um2) | 4: nfet 1x0.42 + 1x0.65 (W 1.07 um), pfet 1x0.65 + 1x1.00 (W 1.65 um) | pass / pass | cell_rise 0.19 (A->X)<br>cell_fall 0.16 (A->X)<br>rise_transition 0.11 (A->X)<br>fall_transition 0.16 (A->X)<br>cell_rise monotone in load 0.00 (A->X)<br>cell_fall monotone in load 0.00 (A->X)<br>rise_transition monotone in load 0.00 (A->X)<br>fall_transition monotone in load 0.00 (A->X)<br>timing_sense matches<br>max_transition 0.11 (A)<br>max_capacitance 0.11 (X)<br>rise_capacitance 0.06 (A)<br>fall_capacitance 0.23 (A)<br>capacitance 0.14 (A) | A: 1.574 / 1.461 | - |
| bw_mux2_1 | 4.14 x 2.72 (11.261 um2) | 12: nfet 5x0.42 + 1x0.65 (W 2.75 um), pfet 5x0.65 + 1x1.00 (W 4.25 um) | pass / pass | cell_rise 0.17 (S->X positive_unate)<br>cell_fall 0.22 (S->X negative_unate)<br>rise_transition 0.09 (A0->X)<br>fall_transition 0.25 (S->X positive_unate)<br>cell_rise monotone in load 0.00 (A0->X)<br>cell_fall monotone in load 0.00 (A0->X)<br>rise_transition monotone in load 0.00 (A0->X)<br>fall_transition monotone in load 0.00 (A0->X)<br>timing_sense matches<br>max_transition 0.09 (S)<br>max_capacitance 0.09 (X)<br>rise_capacitance 0.15 (A0)<br>fall_capacitance 0.26 (A1)<br>capacitance 0.20 (A1) | A0: 1.716 / 1.560<br>A1: 1.590 / 1.439<br>S: 3.582 / 3.322 | 16.3 % extracted (information, no bar) |
| bw_ebufn_1 | 4.14 x 2.72 (11.261 um2) | 10: nfet 3x0.42 + 2x0.65 (W 2.56 um), pfet 3x0.65 + 2x1.00 (W 3.95 um) | pass / pass | cell_rise 0.21 (TE_B->Z three_state_disable)<br>cell_fall 0.17 (TE_B->Z three_state_enable)<br>rise_transition 0.23 (TE_B->Z three_state_disable)<br>fall_transition 0.32 (TE_B->Z three_state_disable)<br>cell_rise monotone in load 0.00 (A->Z)<br>cell_fall monotone in load 0.00 (A->Z)<br>rise_transition monotone in load 0.00 (A->Z)<br>fall_transition monotone in load 0.00 (A->Z)<br>timing_sense matches<br>max_transition 0.06 (TE_B)<br>max_capacitance 0.06 (Z)<br>rise_capacitance 0.06 (A)<br>fall_capacitance 0.23 (A)<br>capacitance 0.14 (A) | A: 1.574 / 1.459<br>TE_B: 1.581 / 1.479 | 28.1 % extracted (information, no bar) |

## Cell set II

- bw_mux2_1: transmission-gate MUX2, 12 devices: input inverters A0 -> a0b, A1 -> a1b, S -> sb (nfet 0.42, pfet 0.65 um); pass gate TG0 a0b -> m (nfet gated by sb, pfet by S) and TG1 a1b -> m (nfet by S, pfet by sb), nfet 0.42 and pfet 0.65 um each; output inverter m -> X (nfet 0.65, pfet 1.00 um, the kit's drive-1 output). Every input pin sees gates only, so the input transition describes what drives the cell (an input straight onto a pass gate would make the delay depend on the driver, which NLDM cannot hold); the pass gates are driven by the cell's own inverters; the output inverter restores the level and drives the load.
- bw_ebufn_1: tri-state buffer, 10 devices: input inverter A -> ab, enable inverter TE_B -> te and a second enable inverter te -> teb (nfet 0.42, pfet 0.65 um each); pull-down stack VGND - nfet(ab) - nfet(te) - Z (0.65 um each) and pull-up stack VPWR - pfet(ab) - pfet(teb) - Z (1.00 um each): bw_buf_1's output widths twice in series, as the kit's ebufn_1 beside its buf_1. Both enable gates are the cell's own edges (te and teb), never the TE_B pin: with TE_B on the pull-up enable gate, a fast TE_B edge kicked the released Z through that device's gate-drain capacitance (on schematics a 5 ps TE_B fall moved Z down 0.36 V at 0.5 fF, across the 80 % trip point, before the nfet turned on). The enable devices sit next to Z (the kit's ebufn_1 puts them at the rails): disabling cuts Z off directly, so no stack node's charge flows out through Z after the edge and the disable criterion below is well conditioned.

Side-input states: each table of an arc run in several states keeps, knot by knot, the largest value over them (the slower delay, the slower transition).

- bw_mux2_1 A0->X `cell_rise`: the slower state, knot by knot, is A1=1 S=0 at 145, A1=0 S=0 at 23 of 168 knots.
- bw_mux2_1 A0->X `rise_transition`: the slower state, knot by knot, is A1=0 S=0 at 142, A1=1 S=0 at 26 of 168 knots.
- bw_mux2_1 A0->X `cell_fall`: the slower state, knot by knot, is A1=0 S=0 at 103, A1=1 S=0 at 65 of 168 knots.
- bw_mux2_1 A0->X `fall_transition`: the slower state, knot by knot, is A1=0 S=0 at 168, A1=1 S=0 at 0 of 168 knots.
- bw_mux2_1 A1->X `cell_rise`: the slower state, knot by knot, is A0=1 S=1 at 168, A0=0 S=1 at 0 of 168 knots.
- bw_mux2_1 A1->X `rise_transition`: the slower state, knot by knot, is A0=0 S=1 at 154, A0=1 S=1 at 14 of 168 knots.
- bw_mux2_1 A1->X `cell_fall`: the slower state, knot by knot, is A0=0 S=1 at 127, A0=1 S=1 at 41 of 168 knots.
- bw_mux2_1 A1->X `fall_transition`: the slower state, knot by knot, is A0=1 S=1 at 99, A0=0 S=1 at 69 of 168 knots.

Enable arc:

- bw_ebufn_1 TE_B->Z three_state_enable: Z->1 and Z->0 delays differ by up to 11.4 tolerances (at 0.005 ns, 190 fF: 2964.7 vs 1272.2 ps) and by more than one at 100 % of the knots, so a swap of the two is a value out of tolerance.

Disable criterion: the output is held at the rail opposite its driven level by an ideal source; `cell_rise` (0->Z) and `cell_fall` (1->Z) of `three_state_disable` run from TE_B crossing its input trip point to the current through that source, in the direction the cell drove it, falling for the last time to 0.1 of its value before the edge (the driver's on-current): from then on the disabled cell fights the next driver of the bus with less than 0.1 of its drive. The held output takes no load, so the table is over the input transition alone. Its `rise_transition` and `fall_transition` are not a voltage transition (the held output does not move): the time the drive current takes on its last fall from 80 % to 20 % of its on-value (the header's slew trip points), how fast the cell lets go of the bus; OpenSTA warns on a three-state group without transition tables, and a constant would be no measurement. A negative delay is a slow edge that the cell's own enable inverter turns before TE_B reaches its trip point.

Disable-criterion study (88 ngspice decks; bw_ebufn_1 from `bw_ebufn_1.rc.spice`, the kit's own sky130_fd_sc_hd__ebufn_1 netlist beside it): the criterion follows the current in the direction the cell drove it (drive), its last fall through f = 0.1 of the on-value; delays in ps.

| cell | edge | transition | f=0.5 | f=0.3 | f=0.2 | f=0.1 | f=0.05 | f=0.02 | f=0.01 |
|---|---|---|---|---|---|---|---|---|---|
| bw_ebufn_1 | 0->Z | 5 ps | 19.4 | 23.9 | 26.9 | 31.8 | 34.7 | 36.1 | 36.4 |
| bw_ebufn_1 | 0->Z | 112 ps | 45.1 | 53.8 | 58.4 | 64.3 | 68.9 | 71.2 | 72.0 |
| bw_ebufn_1 | 0->Z | 1.5 ns | 40.2 | 82.5 | 102.9 | 124.2 | 136.3 | 144.4 | 147.3 |
| bw_ebufn_1 | 1->Z | 5 ps | 63.8 | 71.8 | 79.8 | 92.4 | 104.4 | 120.6 | 132.7 |
| bw_ebufn_1 | 1->Z | 112 ps | 101.4 | 109.6 | 117.7 | 130.3 | 142.4 | 158.6 | 170.7 |
| bw_ebufn_1 | 1->Z | 1.5 ns | 208.0 | 222.1 | 230.5 | 251.7 | 266.4 | 283.5 | 295.0 |
| kit sky130_fd_sc_hd__ebufn_1 | 0->Z | 5 ps | 14.3 | 16.8 | 18.8 | 22.6 | 27.3 | 36.4 | 46.0 |
| kit sky130_fd_sc_hd__ebufn_1 | 0->Z | 112 ps | 29.7 | 34.1 | 37.0 | 43.6 | 51.0 | 62.0 | 74.7 |
| kit sky130_fd_sc_hd__ebufn_1 | 0->Z | 1.5 ns | -43.1 | -21.0 | -9.5 | 4.6 | 16.4 | 37.9 | 78.9 |
| kit sky130_fd_sc_hd__ebufn_1 | 1->Z | 5 ps | 10.9 | 15.3 | 19.9 | 27.3 | 38.8 | 69.0 | 111.6 |
| kit sky130_fd_sc_hd__ebufn_1 | 1->Z | 112 ps | -31.1 | -15.0 | -4.3 | 13.9 | 48.0 | 102.0 | 147.4 |
| kit sky130_fd_sc_hd__ebufn_1 | 1->Z | 1.5 ns | -564.2 | -377.3 | -269.1 | -128.2 | -16.5 | 121.4 | 244.1 |

Conditioning at f = 0.1 (bw_ebufn_1; magnitude, the current's magnitude, is the rejected alternative):

| current | edge | transition | delay | d delay / d ln f | f x 2 | f / 2 |
|---|---|---|---|---|---|---|
| drive | 0->Z | 5 ps | 31.8 | -6.2 | -4.9 | +2.9 |
| drive | 0->Z | 112 ps | 64.3 | -7.7 | -5.9 | +4.6 |
| drive | 0->Z | 1.5 ns | 124.2 | -22.6 | -21.3 | +12.1 |
| drive | 1->Z | 5 ps | 92.4 | -16.5 | -12.6 | +12.1 |
| drive | 1->Z | 112 ps | 130.3 | -16.6 | -12.7 | +12.1 |
| drive | 1->Z | 1.5 ns | 251.7 | -26.5 | -21.2 | +14.7 |
| magnitude | 0->Z | 5 ps | 85.1 | -15.5 | -10.5 | +12.0 |
| magnitude | 0->Z | 112 ps | 122.3 | -15.5 | -10.7 | +12.0 |
| magnitude | 0->Z | 1.5 ns | 234.2 | -22.6 | -131.3 | +16.2 |
| magnitude | 1->Z | 5 ps | 92.4 | -16.5 | -12.6 | +12.1 |
| magnitude | 1->Z | 112 ps | 130.3 | -16.6 | -12.7 | +12.1 |
| magnitude | 1->Z | 1.5 ns | 251.7 | -26.5 | -21.2 | +14.7 |

- Largest change for f x 2 or f / 2 at these transitions: drive 21.3 ps, magnitude 131.3 ps.
- drive: fractions of the dense grid (41, 0.8 to 0.00078) with a step of the delay within a factor 2 at any of 14 transitions, either edge: none; no step.
- magnitude: fractions of the dense grid (41, 0.8 to 0.00078) with a step of the delay within a factor 2 at any of 14 transitions, either edge: 0.48-0.071, 0.0031-0.00078; the step nearest f = 0.1 (+114 ps between f = 0.14 and 0.12, 0->Z 1.5 ns) is a factor 1.2 away.

- The kit's three_state_disable rise_transition and fall_transition are scalar 0: a constant, not a measured quantity (sky130_fd_sc_hd__tt_025C_1v80.lib); ours are measured: the drive current's last fall from 80 % to 20 % of its on-value (the held output itself does not move).

| kit transition | 0->Z kit (ps) | 0->Z implied f | 1->Z kit (ps) | 1->Z implied f |
|---|---|---|---|---|
| 10 ps | 35.6 to 35.7 | 0.025 | 29.7 to 31.8 | 0.071 to 0.083 |
| 23.1 ps | 41.0 | 0.024 | 27.1 to 27.2 | 0.12 |
| 53.1 ps | 52.4 | 0.02 | 28.3 to 28.5 | 0.088 |
| 122 ps | 67.8 to 68.0 | 0.015 | 25.1 to 25.2 | 0.068 |
| 282 ps | 84.1 to 84.9 | 0.012 to 0.013 | 15.6 to 16.0 | 0.063 |
| 651 ps | 100.6 to 102.4 | 0.0085 to 0.009 | -6.4 to -6.0 | 0.064 |
| 1.5 ns | 101.9 to 106.9 | 0.0051 to 0.0057 | -58.6 to -58.5 | 0.066 |

- 0->Z: the kit's 49 values (its netlist under our criterion) imply f = 0.0051 to 0.025; each implied f run directly gives the kit value within 0.05 ps. The kit's table spans 35.6 to 106.9 ps, ours (f = 0.1) 31.8 to 124.2 ps over 14 transitions.
- 1->Z: the kit's 49 values (its netlist under our criterion) imply f = 0.063 to 0.12; each implied f run directly gives the kit value within 2.67 ps. The kit's table spans -58.6 to 31.8 ps, ours (f = 0.1) 92.4 to 251.7 ps over 14 transitions.

![disable delay against f](disable_criterion.png)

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
