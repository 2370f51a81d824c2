# Pending figures

Figures not yet met. A test marked expected-to-fail names its row here (strictly: it fails once
the figure is met, and the row must then go). No release while this list holds a row.

| row | figure | bar | last measured | reason |
|---|---|---|---|---|
| peer-inv1-extracted | median \|error\| of own bw_inv_1 (extracted netlist, direct ngspice at 12 held-out points, both edges, delay and transition) against the kit's shipped sky130_fd_sc_hd__inv_1 tables | <= 10 % | 10.5 % (fall tables 4 %, rise tables 30 %) | The kit's own inv_1 netlist, simulated at the same points with the same shipped models, is 12.9 % from those tables, its rise 25-30 % slower: the shipped rise tables do not match the shipped pfet_01v8_hvt model. Our cell's pull-up cannot be faster than the model without a wider device, which would no longer be a drive-1 inverter. |
