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
