# Device tables

Source-drain symmetric current tables of the kit FETs, fitted to ngspice DC sweeps, checked against direct ngspice operating points at every held-out point of the whole box and of the states the cells put a transistor in.

Run: commit 37ae34ff10df, 2026-12-17T09:43:22Z; kit sky130A, model files sha256 96cc7c336a493eda; ngspice-45; sweeps and checks at 25 C (the kit header's).

## Form

n-type coordinates (voltages relative to the bulk, times the polarity):

    Id = [f(vg, vs) - f(vg, vd)] * M(vg, (vs + vd)/2, (vd - vs)**2) + J(vg, vd)

f is the forward current, the integral of the kit's channel conductance at Vds = 0 over the channel potential (body-referenced; the difference is odd under swapping source and drain by construction). The conductance spans ten decades, so it is interpolated as log g, and f as log f. The sweep resolves g only down to its measured floor (the terminal currents are resolved to some 1e-18 A: the table lists each floor) and, just below threshold, the kit's own reading at Vds -> 0 turns negative while its current at any swept Vds is positive; below the resolved readings log g goes on as a straight line in vg (the subthreshold slope). M is even in Vds (a function of Vds**2), so Id is odd in Vds and smooth through Vds = 0 whatever the fit. Above threshold M is linear in Vds**2 for |Vds| <= 0.7 V (the window: the third harmonic then grows as A**3) where the harmonic bench reads it (mean channel potential up to 0.22 V); a raised channel (pass gate, stack) adds a cubic in Vds**2 inside the window, zero with its slope at the window's end, switched on smoothly as the mean channel potential goes from 0.25 to 0.35 V: it follows the kit's kink at |Vds| = 0 more closely where the bench does not read M (a bench with its source raised 0.2 V or more above the bulk would read it, and its third harmonic there is not cubic); near and below threshold log M is a cubic spline in sqrt(Vds**2 + (10 mV)**2) - 10 mV (DIBL); the window and log forms are blended by the inversion at Vds = 0 (30 % to 60 % of the on-conductance). M is fitted only where the sweep resolves the current (at least 100 times the floor and 1 % of the terminal's leakage) and held, not extrapolated, beyond: constant past a node's last resolved Vds, copied from the nearest node above in vg where a node has none. J is each terminal's current to the bulk (junction and gate-induced leakage) at Vds = 0, a function of the gate and that terminal, swept every 12.5 mV. Nodes every 50 mV in vg and vm, Vds every 25 mV (5 mV below 20 mV), box -0.1 .. +1.9 V checked, -0.5 .. 2.3 V tabulated. Details: `src/benchwire/devices/table.py`.

## Points and bars

Held-out points of every table, 1700 in all: 600 uniform in the box and 200 with |Vds| < 0.1 V (seed 20261216); 300 of a stack's upper device (vg 0..1.8, vs 0..1.2, vd >= vs), 300 of a pass gate (both diffusions between the rails; gate on, off or between), 300 of a released driver (gate off, one diffusion at either rail +- 0.1 V, the other anywhere) (seed 20261217). Every point counts, in exactly one region: above threshold (conductance at the source at least 1 % of the on-value) by |Vds|; below it by the kit's current: weak inversion (at least 1e-08 I_on; no point below threshold carries 1e-2 I_on or more), off (below 1e-08 I_on; the sweep's floor lies some five decades lower, so absolute terms only). A relative error is |table - kit| / |kit| (in %), an absolute one |table - kit| / I_on.

| scope | error | bar |
|---|---|---|
| every point | absolute (/ I_on) | worst <= 0.05 |
| kit current < 1e-3 I_on | absolute (/ I_on) | worst <= 0.001 |
| above, |Vds| >= 0.1 V | relative | rms <= 2 %, p95 <= 4 % |
| above, |Vds| < 0.1 V | relative | rms <= 5 %, p95 <= 8 % |
| weak inversion | relative | rms <= 5 %, worst <= 25 % |
| off | absolute (/ I_on) | worst <= 1e-08 |

## Tables

rms, p95 and worst in the scope's kind of error: relative in %, absolute as a fraction of I_on.

| device | W um | L um | role | I_on uA | floor A | scope | n | rms | p95 | worst | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | cell | 185.4 | 1.1e-18 | every point | 1700 | 1.6e-03 | 1.4e-04 | 2.7e-02 | pass |
| | | | | | | kit current < 1e-3 I_on | 1244 | 1.2e-07 | 2.7e-08 | 2.6e-06 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 353 | 0.55 | 0.98 | 4.08 | pass |
| | | | | | | above, |Vds| < 0.1 V | 84 | 1.61 | 3.48 | 4.85 | pass |
| | | | | | | weak inversion | 262 | 0.19 | 0.42 | 1.43 | pass |
| | | | | | | off | 1001 | 7.1e-12 | 7.4e-12 | 1.2e-10 | pass |
| nfet_01v8 | 0.50 | 0.15 | cell | 221.2 | 1.2e-18 | every point | 1700 | 1.6e-03 | 1.7e-04 | 2.6e-02 | pass |
| | | | | | | kit current < 1e-3 I_on | 1237 | 1.3e-07 | 2.3e-08 | 2.9e-06 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 358 | 0.54 | 1.01 | 3.98 | pass |
| | | | | | | above, |Vds| < 0.1 V | 84 | 1.60 | 3.52 | 4.77 | pass |
| | | | | | | weak inversion | 271 | 0.19 | 0.38 | 1.02 | pass |
| | | | | | | off | 987 | 4.8e-12 | 5.9e-12 | 6.1e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | cell | 296.2 | 1.3e-18 | every point | 1700 | 1.7e-03 | 1.9e-04 | 3.0e-02 | pass |
| | | | | | | kit current < 1e-3 I_on | 1235 | 1.5e-07 | 3.2e-08 | 3.3e-06 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 366 | 0.59 | 1.02 | 4.50 | pass |
| | | | | | | above, |Vds| < 0.1 V | 85 | 1.69 | 3.73 | 5.08 | pass |
| | | | | | | weak inversion | 269 | 0.18 | 0.38 | 1.08 | pass |
| | | | | | | off | 980 | 5.3e-12 | 5.9e-12 | 8.9e-11 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | cell | 86.6 | 2.5e-17 | every point | 1700 | 2.4e-04 | 5.0e-05 | 7.0e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1298 | 5.5e-07 | 1.3e-07 | 1.4e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 329 | 0.18 | 0.40 | 1.33 | pass |
| | | | | | | above, |Vds| < 0.1 V | 75 | 0.58 | 1.27 | 2.43 | pass |
| | | | | | | weak inversion | 382 | 0.30 | 0.76 | 1.61 | pass |
| | | | | | | off | 914 | 8.8e-12 | 9.4e-12 | 1.0e-10 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | cell | 133.7 | 2.6e-17 | every point | 1700 | 3.4e-04 | 4.4e-05 | 9.0e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1307 | 5.4e-07 | 1.2e-07 | 1.5e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 312 | 0.20 | 0.47 | 1.61 | pass |
| | | | | | | above, |Vds| < 0.1 V | 73 | 0.77 | 1.73 | 2.96 | pass |
| | | | | | | weak inversion | 354 | 0.40 | 1.00 | 2.24 | pass |
| | | | | | | off | 961 | 6.0e-12 | 7.3e-12 | 1.1e-10 | pass |
| nfet_01v8 | 1.00 | 0.15 | bench | 476.9 | 2.0e-18 | every point | 1700 | 2.2e-03 | 1.8e-04 | 4.0e-02 | pass |
| | | | | | | kit current < 1e-3 I_on | 1235 | 1.4e-07 | 2.8e-08 | 3.1e-06 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 361 | 0.73 | 1.05 | 5.87 | pass |
| | | | | | | above, |Vds| < 0.1 V | 84 | 1.99 | 4.22 | 6.00 | pass |
| | | | | | | weak inversion | 277 | 0.16 | 0.35 | 1.08 | pass |
| | | | | | | off | 978 | 5.1e-12 | 4.9e-12 | 8.5e-11 | pass |
| nfet_01v8 | 1.00 | 0.50 | bench | 220.6 | 2.0e-18 | every point | 1700 | 5.7e-04 | 1.4e-04 | 1.2e-02 | pass |
| | | | | | | kit current < 1e-3 I_on | 1224 | 5.4e-07 | 6.9e-08 | 1.1e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 394 | 0.36 | 0.79 | 2.74 | pass |
| | | | | | | above, |Vds| < 0.1 V | 90 | 0.88 | 2.02 | 2.86 | pass |
| | | | | | | weak inversion | 267 | 0.41 | 0.93 | 1.83 | pass |
| | | | | | | off | 949 | 5.3e-12 | 6.5e-12 | 8.3e-11 | pass |
| nfet_01v8 | 1.00 | 1.00 | bench | 126.0 | 2.0e-18 | every point | 1700 | 3.7e-04 | 8.3e-05 | 8.4e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1207 | 4.9e-07 | 7.0e-08 | 1.0e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 412 | 0.29 | 0.60 | 2.45 | pass |
| | | | | | | above, |Vds| < 0.1 V | 92 | 0.62 | 1.41 | 2.36 | pass |
| | | | | | | weak inversion | 243 | 0.42 | 0.98 | 1.81 | pass |
| | | | | | | off | 953 | 5.2e-12 | 7.8e-12 | 5.1e-11 | pass |
| pfet_01v8 | 1.00 | 0.15 | bench | 183.0 | 2.5e-17 | every point | 1700 | 2.1e-04 | 1.6e-04 | 5.6e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1219 | 2.0e-06 | 4.2e-07 | 4.3e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 377 | 0.48 | 0.80 | 4.79 | pass |
| | | | | | | above, |Vds| < 0.1 V | 87 | 0.50 | 1.11 | 2.07 | pass |
| | | | | | | weak inversion | 559 | 1.72 | 4.35 | 9.66 | pass |
| | | | | | | off | 677 | 2.8e-11 | 2.1e-11 | 3.3e-10 | pass |
| pfet_01v8 | 1.00 | 0.50 | bench | 47.2 | 2.6e-17 | every point | 1700 | 2.1e-04 | 5.5e-05 | 4.5e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1365 | 8.9e-07 | 7.7e-08 | 2.1e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 277 | 0.33 | 0.65 | 2.55 | pass |
| | | | | | | above, |Vds| < 0.1 V | 67 | 0.30 | 0.64 | 1.48 | pass |
| | | | | | | weak inversion | 334 | 0.56 | 1.36 | 2.99 | pass |
| | | | | | | off | 1022 | 7.1e-12 | 1.4e-11 | 8.9e-11 | pass |
| pfet_01v8 | 1.00 | 1.00 | bench | 23.1 | 2.5e-17 | every point | 1700 | 2.4e-04 | 4.8e-05 | 5.4e-03 | pass |
| | | | | | | kit current < 1e-3 I_on | 1379 | 6.5e-07 | 7.0e-08 | 2.0e-05 | pass |
| | | | | | | above, |Vds| >= 0.1 V | 267 | 0.38 | 0.79 | 2.28 | pass |
| | | | | | | above, |Vds| < 0.1 V | 60 | 0.34 | 0.56 | 1.71 | pass |
| | | | | | | weak inversion | 286 | 0.58 | 1.22 | 2.95 | pass |
| | | | | | | off | 1087 | 8.9e-12 | 1.9e-11 | 1.1e-10 | pass |

## By cell state

Worst |error| / I_on of each point set, and in brackets the worst relative error over its points whose kit current is at least 1e-08 I_on.

| table | uniform | small |Vds| | stack upper device | pass gate | released driver |
|---|---|---|---|---|---|
| nfet_01v8_w0.42_l0.15 | 2.7e-02 (4.08 %) | 3.3e-03 (4.50 %) | 2.4e-02 (3.74 %) | 1.7e-02 (4.85 %) | 1.5e-10 (1.43 %) |
| nfet_01v8_w0.50_l0.15 | 2.6e-02 (3.98 %) | 3.1e-03 (4.31 %) | 2.3e-02 (3.64 %) | 1.7e-02 (4.77 %) | 1.3e-10 (0.96 %) |
| nfet_01v8_w0.65_l0.15 | 3.0e-02 (4.50 %) | 3.6e-03 (4.60 %) | 2.7e-02 (4.12 %) | 1.9e-02 (5.08 %) | 2.6e-10 (1.01 %) |
| pfet_01v8_hvt_w0.65_l0.15 | 2.1e-03 (2.43 %) | 1.5e-03 (2.03 %) | 2.6e-03 (1.54 %) | 7.0e-03 (1.35 %) | 3.4e-10 (1.02 %) |
| pfet_01v8_hvt_w1.00_l0.15 | 4.0e-03 (2.96 %) | 1.9e-03 (2.49 %) | 4.7e-03 (2.24 %) | 9.0e-03 (1.79 %) | 7.6e-11 (0.45 %) |
| nfet_01v8_w1.00_l0.15 | 4.0e-02 (5.87 %) | 5.0e-03 (5.55 %) | 3.7e-02 (5.52 %) | 2.4e-02 (6.00 %) | 2.5e-10 (0.59 %) |
| nfet_01v8_w1.00_l0.50 | 6.7e-03 (2.86 %) | 2.2e-03 (2.45 %) | 7.5e-03 (2.28 %) | 1.2e-02 (2.28 %) | 2.0e-10 (0.95 %) |
| nfet_01v8_w1.00_l1.00 | 4.9e-03 (2.45 %) | 1.6e-03 (2.00 %) | 5.6e-03 (1.57 %) | 8.4e-03 (1.67 %) | 2.2e-10 (1.04 %) |
| pfet_01v8_w1.00_l0.15 | 2.1e-03 (9.63 %) | 1.1e-03 (1.77 %) | 1.3e-03 (4.79 %) | 5.6e-03 (3.90 %) | 9.3e-07 (9.66 %) |
| pfet_01v8_w1.00_l0.50 | 4.3e-03 (2.99 %) | 4.2e-04 (1.03 %) | 4.5e-03 (2.57 %) | 1.5e-03 (1.67 %) | 2.1e-11 (0.01 %) |
| pfet_01v8_w1.00_l1.00 | 4.7e-03 (2.95 %) | 4.0e-04 (0.80 %) | 5.4e-03 (2.88 %) | 1.8e-03 (2.19 %) | 3.6e-11 (0.23 %) |

Worst point of each table (vg, vs, vd in V, n-type coordinates; error / I_on) and the fit:

- nfet_01v8_w0.42_l0.15: (+1.609, -0.031, +0.496) +2.72e-02; conductance nodes continued below the resolved readings 1841; M nodes fitted 2350 (window 1843), held 899
- nfet_01v8_w0.50_l0.15: (+1.609, -0.031, +0.496) +2.63e-02; conductance nodes continued below the resolved readings 1821; M nodes fitted 2362 (window 1868), held 887
- nfet_01v8_w0.65_l0.15: (+1.609, -0.031, +0.496) +2.99e-02; conductance nodes continued below the resolved readings 1801; M nodes fitted 2378 (window 1896), held 871
- pfet_01v8_hvt_w0.65_l0.15: (+1.876, +0.013, +0.398) +7.02e-03; conductance nodes continued below the resolved readings 1960; M nodes fitted 2238 (window 1706), held 1011
- pfet_01v8_hvt_w1.00_l0.15: (+1.876, +0.013, +0.398) +9.04e-03; conductance nodes continued below the resolved readings 1978; M nodes fitted 2230 (window 1689), held 1019
- nfet_01v8_w1.00_l0.15: (+1.609, -0.031, +0.496) +3.97e-02; conductance nodes continued below the resolved readings 1799; M nodes fitted 2384 (window 1899), held 865
- nfet_01v8_w1.00_l0.50: (+1.876, +0.013, +0.398) +1.16e-02; conductance nodes continued below the resolved readings 1782; M nodes fitted 2347 (window 1874), held 902
- nfet_01v8_w1.00_l1.00: (+1.876, +0.013, +0.398) +8.42e-03; conductance nodes continued below the resolved readings 1814; M nodes fitted 2323 (window 1831), held 926
- pfet_01v8_w1.00_l0.15: (+1.876, +0.013, +0.398) +5.59e-03; conductance nodes continued below the resolved readings 1721; M nodes fitted 2424 (window 1983), held 825
- pfet_01v8_w1.00_l0.50: (+1.671, +0.018, +0.509) -4.52e-03; conductance nodes continued below the resolved readings 2103; M nodes fitted 2125 (window 1531), held 1124
- pfet_01v8_w1.00_l1.00: (+1.671, +0.018, +0.509) -5.36e-03; conductance nodes continued below the resolved readings 2152; M nodes fitted 2063 (window 1468), held 1186

## Trajectories

Every device of bw_nand2_1 and bw_nor2_1 (each input rising and falling, the other input at its non-controlling value) and of a transmission gate (the nfet_01v8 and pfet_01v8_hvt of bw_inv_1 in parallel, gate on and gate off) in an ngspice transient: input transition 50 ps at the header's slew trip points, load 5 fF (cells) and 10 fF (transmission gate), steps of at most 0.5 ps. At each (vd, vg, vs, vb) a device visits, the kit's currents into drain and source come from an operating-point deck of that instance (its own w, l, ad, as, pd, ps; one op per point), the table's from its table.

Implied delay error (quasi-static): with the table's net DC current into the output, the charge moved in each step takes dt * I_kit / I_table; the change of the time from the earlier of the input's 50 % crossing and the output's first 1 % departure to the output's 50 % crossing, over the delay (input 50 % to output 50 %); positive when the table is slower. Bar: |implied delay error| <= 1 % on every edge of the cells and the gate-on transmission gate (the output node). Internal nodes are reported: the table's net-current error there moves the node to a quasi-equilibrium shift, whose effect on the output current gives the output's implied delay error with that node moved ('stack': every internal node moved).

| cell | input | edge | node | delay (ps) | implied delay error % | worst device current error | verdict |
|---|---|---|---|---|---|---|---|
| bw_nand2_1 | A (B=1) | rise -> fall | Y | 48.40 | +0.007 (stack -0.125) | 1.03 % of I_on (X0); 3.75 % local (X0) | pass |
| | | | a_119_47# (internal) | | -0.060 (node moved up to 3.87 mV) | net 1.06 % of I_on | reported |
| | | | a_287_47# (internal) | | -0.060 (node moved up to 3.87 mV) | net 1.06 % of I_on | reported |
| bw_nand2_1 | A (B=1) | fall -> rise | Y | 83.34 | -0.002 (stack +0.059) | 0.87 % of I_on (X1); 4.44 % local (X5) | pass |
| | | | a_119_47# (internal) | | +0.028 (node moved up to 0.66 mV) | net 0.19 % of I_on | reported |
| | | | a_287_47# (internal) | | +0.028 (node moved up to 0.66 mV) | net 0.19 % of I_on | reported |
| bw_nand2_1 | B (A=1) | rise -> fall | Y | 52.70 | -0.016 (stack -0.972) | 2.07 % of I_on (X0); 4.21 % local (X0) | pass |
| | | | a_119_47# (internal) | | -0.499 (node moved up to 13.58 mV) | net 2.07 % of I_on | reported |
| | | | a_287_47# (internal) | | -0.499 (node moved up to 13.56 mV) | net 2.06 % of I_on | reported |
| bw_nand2_1 | B (A=1) | fall -> rise | Y | 99.70 | -0.772 (stack -0.036) | 0.87 % of I_on (X3); 4.29 % local (X4) | pass |
| | | | a_119_47# (internal) | | -0.405 (node moved up to 1.13 mV) | net 0.21 % of I_on | reported |
| | | | a_287_47# (internal) | | -0.409 (node moved up to 1.12 mV) | net 0.21 % of I_on | reported |
| bw_nor2_1 | A (B=0) | rise -> fall | Y | 58.64 | -0.462 (stack -0.076) | 2.62 % of I_on (X4); 3.43 % local (X4) | pass |
| | | | a_119_297# (internal) | | -0.270 (node moved up to 1.12 mV) | net 0.20 % of I_on | reported |
| | | | a_287_297# (internal) | | -0.270 (node moved up to 1.12 mV) | net 0.20 % of I_on | reported |
| bw_nor2_1 | A (B=0) | fall -> rise | Y | 103.05 | -0.006 (stack -0.552) | 0.83 % of I_on (X1); 4.81 % local (X4) | pass |
| | | | a_119_297# (internal) | | -0.280 (node moved up to 10.32 mV) | net 0.83 % of I_on | reported |
| | | | a_287_297# (internal) | | -0.280 (node moved up to 10.32 mV) | net 0.83 % of I_on | reported |
| bw_nor2_1 | B (A=0) | rise -> fall | Y | 50.71 | -0.048 (stack -0.035) | 2.62 % of I_on (X2); 3.44 % local (X2) | pass |
| | | | a_119_297# (internal) | | -0.041 (node moved up to 1.06 mV) | net 0.21 % of I_on | reported |
| | | | a_287_297# (internal) | | -0.041 (node moved up to 1.06 mV) | net 0.21 % of I_on | reported |
| bw_nor2_1 | B (A=0) | fall -> rise | Y | 87.75 | +0.004 (stack -0.247) | 0.54 % of I_on (X1); 4.43 % local (X2) | pass |
| | | | a_119_297# (internal) | | -0.122 (node moved up to 2.09 mV) | net 0.54 % of I_on | reported |
| | | | a_287_297# (internal) | | -0.122 (node moved up to 2.09 mV) | net 0.54 % of I_on | reported |
| tg | in (gate on) | rise -> rise | out | 52.02 | -0.014 | 0.87 % of I_on (Xp); 3.85 % local (Xn) | pass |
| tg | in (gate on) | fall -> fall | out | 47.49 | -0.411 | 2.62 % of I_on (Xn); 3.43 % local (Xn) | pass |

Gate-off transmission gate (no delay; reported): the output drift the net DC current puts on the 10 fF load alone over the run (an upper bound: the devices' own capacitance only adds), table against kit, and the off-current error.

| input edge | run (ps) | kit drift (mV) | table drift (mV) | table - kit (mV) | transient's own change (mV) | worst off-current error (of I_on) |
|---|---|---|---|---|---|---|
| rise | 1083 | 0.000175 | 0.000176 | +8.23e-07 | -0.02 | 7.01e-11 |
| fall | 1083 | -1.21e-05 | -1.29e-05 | -8.13e-07 | 0.0208 | 7.21e-11 |

Per device, over every run of its circuit: |table - kit| relative to the instance's on-current (time-weighted rms and worst, from the ramp's start to the end of the run), and relative to the point's own current where that is at least 1 % of the on-current.

| cell | device | kit device | W/L (um) | I_on (uA) | rms % of I_on | worst % of I_on | worst at (vd, vg, vs, vb) V | worst % local |
|---|---|---|---|---|---|---|---|---|
| bw_nand2_1 | X0 | nfet_01v8 | 0.50/0.15 | 221.2 | 0.63 | 2.07 | (0.449, 1.483, 0.000, 0.000) | 4.29 |
| bw_nand2_1 | X1 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.27 | 0.87 | (1.800, 0.000, 1.333, 1.800) | 2.65 |
| bw_nand2_1 | X2 | nfet_01v8 | 0.50/0.15 | 221.2 | 0.15 | 0.38 | (0.855, 1.800, 0.278, 0.000) | 4.44 |
| bw_nand2_1 | X3 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.26 | 0.87 | (1.335, 0.000, 1.800, 1.800) | 2.65 |
| bw_nand2_1 | X4 | nfet_01v8 | 0.50/0.15 | 221.2 | 0.63 | 2.06 | (0.000, 1.483, 0.448, 0.000) | 4.29 |
| bw_nand2_1 | X5 | nfet_01v8 | 0.50/0.15 | 221.2 | 0.15 | 0.38 | (0.278, 1.800, 0.855, 0.000) | 4.44 |
| bw_nor2_1 | X0 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.09 | 0.20 | (1.793, 0.000, 1.862, 1.800) | 2.80 |
| bw_nor2_1 | X1 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.30 | 0.83 | (1.382, 0.000, 1.800, 1.800) | 2.80 |
| bw_nor2_1 | X2 | nfet_01v8 | 0.65/0.15 | 296.2 | 0.63 | 2.62 | (0.532, 1.800, 0.000, 0.000) | 4.43 |
| bw_nor2_1 | X3 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.30 | 0.83 | (1.800, 0.000, 1.382, 1.800) | 2.80 |
| bw_nor2_1 | X4 | nfet_01v8 | 0.65/0.15 | 296.2 | 0.63 | 2.62 | (0.000, 1.800, 0.531, 0.000) | 4.81 |
| bw_nor2_1 | X5 | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.09 | 0.20 | (1.862, 0.000, 1.793, 1.800) | 2.80 |
| tg | Xn | nfet_01v8 | 0.65/0.15 | 296.2 | 0.71 | 2.62 | (0.000, 1.800, 0.531, 0.000) | 3.85 |
| tg | Xp | pfet_01v8_hvt | 1.00/0.15 | 133.7 | 0.31 | 0.87 | (1.800, 0.000, 1.334, 1.800) | 2.78 |

Junction geometry: the same points with ad = as = pd = ps = 0 (as the tables are built) differ from the instances' own geometry by at most 4.4e-09 of the device's on-current, and change the implied delay by at most 4.5e-05 % of the delay (bar 1 %; negligible below 1 % of it): the junction geometry changes nothing at the solver's bar.
