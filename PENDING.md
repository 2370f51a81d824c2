# Pending figures

Figures not yet met. A test marked expected-to-fail names its row here (strictly: it fails once
the figure is met, and the row must then go). No release while this list holds a row.

| row | figure | bar | last measured | reason |
|---|---|---|---|---|
| peer-inv1-extracted | median \|error\| of own bw_inv_1 (extracted netlist, direct ngspice at 12 held-out points, both edges, delay and transition) against the kit's shipped sky130_fd_sc_hd__inv_1 tables | <= 10 % | 10.4 % (fall tables 4.3 %, rise tables 30.0 %) | The kit's own inv_1 netlist, simulated at the same points with the same shipped models, is 12.9 % from those tables, its rise 25-30 % slower: the shipped rise tables do not match the shipped pfet_01v8_hvt model. Our cell's pull-up cannot be faster than the model without a wider device, which would no longer be a drive-1 inverter. |
| peer-nand2-extracted | median \|error\| of own bw_nand2_1 (extracted netlist, direct ngspice at 12 held-out points per arc, both arcs and edges, delay and transition) against the kit's shipped sky130_fd_sc_hd__nand2_1 tables | <= 10 % | 22.4 % (fall tables 24.4 %, ours faster; rise tables 22.0 %, ours slower) | Different by design and by the models. Fall: the issue asks for a pull-down matched to bw_inv_1, so each stacked nfet is 1.00 um (measured: the stack then has inv_1's delay-per-load slope within 0.5 %); the kit's nand2_1 has 0.65 um, and its own netlist meets its fall tables within 5.4 %. Rise: the kit's own netlist is 13.0 % slower than its rise tables with these models (the inv_1 row's pfet_01v8_hvt reason), and ours adds the drain capacitance of the wider stack. The plain netlist meets its 25 % bar (22.4 %). |
