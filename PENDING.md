# Pending figures

Every figure of the specification not yet met, and every part of it not yet
built, first release and next. Each row of the first table has a strict expected failure that names it
(`tests/test_pending.py`, `tests/test_characterize.py`): it fails once the figure is met or the part
lands, and the row must then go; a measured figure's test also fails when the value passes its
ceiling (a little above the last measured value), so a regression is not hidden. The cells and arcs
left out of the library stand in the second table, written by `benchwire liberty`. No release while
this list holds a row. `benchwire` refuses a corner, temperature or kit that is not built yet,
naming its row.

| row | figure | bar | last measured | reason |
|---|---|---|---|---|
| ci-60-min | the whole check, `.ci/run` (set-up, then every test on the real tools, the main job among them), ends within 60 minutes | 60 min on 2 cores, the smallest machine it runs on | 89 min 56 s on 2 cores (`taskset -c 0,1`, empty HOME and cache; 39 min before cell set II); `.ci/run` prints the figure at its end | First release. Cell set II made it longer: bw_mux2_1's data arcs run both states of the other data input at every point (12 cases against an inverter's 2), each of its runs costs 3 to 4 inverter runs (12 devices), and the new cells add 20 device tables (41 in all). No check was thinned to make room. `.ci/run` prints the figure at its end on every run (a wall-clock figure: no test may time itself). |
| wires-spef | straight and bent wires on li1, met1 and met2 at three lengths, drawn in Magic and extracted to SPEF that OpenSTA reads with no Warning/Error | 18 wires at least, SPEF committed | not built | First release; not built yet. |
| wires-hand-rc | Magic R and C of every wire against hand R and C from the kit's layer sheet resistance and capacitance, with a histogram | within 10 % per layer | not built | First release; not built yet. |
| wires-elmore-pi | Elmore delay and pi reduction of each wire driven by the own cells, and OpenSTA with the SPEF, against ngspice on the same RC network | stage delay within 10 % | not built | First release; not built yet. |
| fault-wire-c-x1000 | planted: a wire's capacitance scaled by 1000 in its SPEF | caught by a value out of tolerance on that net (OpenSTA accepts such a file silently) | not built | First release; needs the wires (wires-spef); its test is to be named `test_planted_wire_c_x1000...`. |
| solver-cells | own MNA transient solver (backward Euler start, then trapezoidal, Newton check on every step) on every cell and wire deck, against ngspice | worst delay and slew error 5 % or 2 ps | not built | First release; not built yet (the device tables it builds on hold over the whole box: reports/devices.md). |
| solver-tables | the solver's device tables (currents and charges) on the symmetry bench | harmonic slopes 1, 2, 3 each within 0.15; \|d2Id/dVx2\| at Vx = 0 at most 1 % of its maximum, converged from the steps 0.25 and 0.125 mV and at 0.125 mV | the current tables meet it at the stated bias (reports/symmetry.md: H3 3.01 nfet, 3.04 pfet; Gummel converged < 0.2 %); bw_buf_1's four devices with nrd != nrs take a table per direction, whose conductance steps by up to 2.9 % at Vds = 0 (what the solver's Newton iteration makes of it is not measured yet); the charge tables and the solver are not built | First release; not built yet. |
| solver-ring | ring frequency by the own solver against ngspice | within 5 % | not built | First release; needs the solver (solver-cells) and the rings (ring-predictor). |
| ring-predictor | 5- and 11-stage rings of INV_1, NAND2 and MUX2, each with wire segments, predicted three ways (own solver, ngspice, OpenSTA stage delays x 2N) | OpenSTA within 10 % of ngspice on every ring | built: 5-stage rings of bw_inv_1, bw_inv_2, bw_inv_4 without wires, two ways (worst +9.5 %); not built: 11 stages, NAND2, MUX2, wires, the solver way | First release; needs the wires and the solver (bw_mux2_1 is built). |
| corners-ss-ff | SS and FF corners (next release) | characterised and verified like tt | not built (`--corner ss` is refused naming this row) | Next release. |
| temp-sweep | temperature sweep (next release); anything outside -40 to 125 C labelled extrapolated | characterised and verified like 25 C | not built (`--temp` other than 25 is refused naming this row) | Next release. |
| port-ihp-sg13g2 | IHP SG13G2 port, PSP models via .spiceinit (next release), where the symmetry test should pass natively | the whole flow as on sky130A | not built (`--kit ihp-sg13g2` is refused naming this row) | Next release. |

## Left out of the library

Cells and arcs whose accuracy gate the verify stage missed, left out of the written Liberty by the liberty stage, which writes these rows from the verify records (a row goes when its gate passes). A missed accuracy gate fails the run that measured it; no expected failure names these rows.

<!-- left-out rows: begin (written by the liberty stage from the verify records; do not edit) -->
<!-- left-out rows: end -->
