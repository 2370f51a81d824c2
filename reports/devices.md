# Device tables

Source-drain symmetric current tables of the kit FETs, fitted to ngspice DC sweeps, checked against direct ngspice operating points at every held-out point of the whole box and of the states the cells put a transistor in. A cell table is built for each distinct instance of the extracted netlists: device, W, L and the parameters that change the current, sa/sb (length-of-diffusion stress; as the sorted pair, BSIM4's term is symmetric in them) and nrd/nrs (diffusion squares); the bench's tables take the subcircuit's defaults. A device with nrd != nrs is asymmetric: two tables of the form below, one per direction (nrd/nrs as drawn where vd >= vs, exchanged where vd < vs), checked together against the drawn device (`src/benchwire/devices/directed.py`).

Run: commit d50e9f374b66, 2026-12-17T18:05:41Z; kit sky130A, model files sha256 96cc7c336a493eda; ngspice-45; sweeps and checks at 25 C (the kit header's).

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

| device | W um | L um | sa/sb um | nrd/nrs | role | I_on uA | floor A | scope | n | rms | p95 | worst | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 0.26/0.68 | 0.3214/0.3214 | cell | 180.1 | 1.1e-18 | every point | 1700 | 1.6e-03 | 1.2e-04 | 2.9e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1255 | 1.0e-07 | 3.2e-08 | 1.8e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 343 | 0.57 | 1.00 | 4.31 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 81 | 1.69 | 3.66 | 5.04 | pass |
| | | | | | | | | weak inversion | 261 | 0.17 | 0.40 | 1.01 | pass |
| | | | | | | | | off | 1015 | 7.8e-12 | 6.6e-12 | 1.2e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 0.26/3.37 | 0.4762/0.3214 | cell | 182.0 | 1.2e-18 | every point | 1700 | 1.4e-03 | 1.2e-04 | 2.4e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1250 | 1.2e-07 | 2.9e-08 | 2.1e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 349 | 0.50 | 0.92 | 3.59 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 82 | 1.54 | 3.24 | 4.93 | pass |
| | | | | | | | | weak inversion | 261 | 0.18 | 0.36 | 1.06 | pass |
| | | | | | | | | off | 1008 | 7.8e-12 | 7.4e-12 | 1.3e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 0.27/1.115 | 0.6905/0.3452 | cell | 179.8 | 1.4e-18 | every point | 1700 | 1.2e-03 | 1.3e-04 | 1.8e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1252 | 1.3e-07 | 3.3e-08 | 2.4e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 349 | 0.43 | 0.88 | 2.76 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 82 | 1.39 | 3.02 | 4.76 | pass |
| | | | | | | | | weak inversion | 258 | 0.19 | 0.40 | 1.16 | pass |
| | | | | | | | | off | 1011 | 7.7e-12 | 6.2e-12 | 1.3e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 0.27/1.965 | 0.6905/0.3452 | cell | 180.5 | 1.4e-18 | every point | 1700 | 1.2e-03 | 1.3e-04 | 1.8e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1250 | 1.3e-07 | 2.8e-08 | 2.3e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 350 | 0.43 | 0.87 | 2.73 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 82 | 1.38 | 3.00 | 4.74 | pass |
| | | | | | | | | weak inversion | 260 | 0.18 | 0.38 | 1.16 | pass |
| | | | | | | | | off | 1008 | 7.8e-12 | 7.1e-12 | 1.3e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 0.81/2.82 | 0.3214/0.4762 | cell | 181.6 | 1.2e-18 | every point | 1700 | 1.5e-03 | 1.8e-04 | 2.6e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1243 | 1.3e-07 | 2.6e-08 | 3.0e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 354 | 0.54 | 0.99 | 3.95 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 84 | 1.48 | 3.22 | 4.12 | pass |
| | | | | | | | | weak inversion | 265 | 0.20 | 0.46 | 1.38 | pass |
| | | | | | | | | off | 997 | 7.0e-12 | 6.7e-12 | 1.3e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 0.91/2.72 | 0.4881/0.631 | cell | 177.1 | 1.2e-18 | every point | 1700 | 1.3e-03 | 2.2e-04 | 2.1e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1240 | 1.4e-07 | 2.6e-08 | 3.6e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 359 | 0.46 | 0.89 | 3.19 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 85 | 1.23 | 2.77 | 3.44 | pass |
| | | | | | | | | weak inversion | 260 | 0.21 | 0.48 | 1.37 | pass |
| | | | | | | | | off | 996 | 7.3e-12 | 6.9e-12 | 1.3e-10 | pass |
| nfet_01v8 | 0.42 | 0.15 | 1.36/2.27 | 0.631/0.631 | cell | 177.3 | 1.2e-18 | every point | 1700 | 1.1e-03 | 2.3e-04 | 1.7e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1239 | 1.5e-07 | 2.3e-08 | 3.7e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 363 | 0.41 | 0.83 | 2.88 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 85 | 1.15 | 2.60 | 3.44 | pass |
| | | | | | | | | weak inversion | 257 | 0.22 | 0.51 | 1.29 | pass |
| | | | | | | | | off | 995 | 6.3e-12 | 6.7e-12 | 9.3e-11 | pass |
| nfet_01v8 | 0.42 | 0.15 | 1.59/2.04 | 0.631/0.631 | cell | 177.4 | 1.2e-18 | every point | 1700 | 1.1e-03 | 2.3e-04 | 1.7e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1239 | 1.5e-07 | 2.4e-08 | 3.7e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 364 | 0.41 | 0.83 | 2.88 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 85 | 1.15 | 2.60 | 3.44 | pass |
| | | | | | | | | weak inversion | 257 | 0.22 | 0.52 | 1.26 | pass |
| | | | | | | | | off | 994 | 5.7e-12 | 6.6e-12 | 9.4e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.26/0.68 | 0.2077/0.2077 | cell | 285.0 | 1.5e-18 | every point | 1700 | 1.8e-03 | 1.5e-04 | 3.2e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1249 | 1.1e-07 | 3.4e-08 | 2.1e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 349 | 0.61 | 1.00 | 4.80 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 1.77 | 3.81 | 5.32 | pass |
| | | | | | | | | weak inversion | 273 | 0.16 | 0.32 | 1.16 | pass |
| | | | | | | | | off | 995 | 5.5e-12 | 4.6e-12 | 8.6e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.26/0.7085 | 0.2077/0.4538 | cell | 270.2 | 1.6e-18 | every point | 1700 | 1.6e-03 | 1.9e-04 | 2.9e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1245 | 1.1e-07 | 2.8e-08 | 2.4e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 352 | 0.57 | 0.98 | 4.36 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 1.44 | 3.20 | 3.92 | pass |
| | | | | | | | | weak inversion | 272 | 0.17 | 0.37 | 1.16 | pass |
| | | | | | | | | off | 993 | 5.6e-12 | 4.9e-12 | 9.0e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.265/0.695 | 0.2154/0.2154 | cell | 284.7 | 1.2e-18 | every point | 1700 | 1.8e-03 | 1.5e-04 | 3.1e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1249 | 1.1e-07 | 3.4e-08 | 2.1e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 349 | 0.60 | 1.01 | 4.73 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 1.75 | 3.75 | 5.25 | pass |
| | | | | | | | | weak inversion | 274 | 0.16 | 0.34 | 1.16 | pass |
| | | | | | | | | off | 994 | 5.5e-12 | 4.7e-12 | 8.2e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.265/1.555 | 0.2154/0.2154 | cell | 287.2 | 1.2e-18 | every point | 1700 | 1.8e-03 | 1.6e-04 | 3.1e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1242 | 1.1e-07 | 2.8e-08 | 2.3e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 353 | 0.60 | 1.01 | 4.68 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 1.74 | 3.72 | 5.22 | pass |
| | | | | | | | | weak inversion | 276 | 0.20 | 0.38 | 1.27 | pass |
| | | | | | | | | off | 988 | 4.7e-12 | 5.1e-12 | 6.3e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.27/0.8116 | 0.2231/0.6231 | cell | 261.5 | 1.4e-18 | every point | 1700 | 1.5e-03 | 2.1e-04 | 2.6e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1242 | 1.3e-07 | 2.9e-08 | 2.9e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 353 | 0.54 | 0.94 | 4.00 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 84 | 1.26 | 2.66 | 3.68 | pass |
| | | | | | | | | weak inversion | 274 | 0.19 | 0.41 | 1.17 | pass |
| | | | | | | | | off | 989 | 4.9e-12 | 4.9e-12 | 9.3e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.28/1.701 | 0.2077/0.5308 | cell | 268.7 | 2.3e-18 | every point | 1700 | 1.6e-03 | 2.1e-04 | 2.8e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1241 | 1.3e-07 | 2.8e-08 | 2.9e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 354 | 0.55 | 0.98 | 4.17 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 84 | 1.35 | 3.07 | 3.80 | pass |
| | | | | | | | | weak inversion | 275 | 0.19 | 0.40 | 1.15 | pass |
| | | | | | | | | off | 987 | 4.1e-12 | 5.0e-12 | 6.0e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.3/0.3 | 0.2692/0.2692 | cell | 277.1 | 1.2e-18 | every point | 1700 | 1.6e-03 | 1.4e-04 | 2.9e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1254 | 1.0e-07 | 3.7e-08 | 1.8e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 344 | 0.57 | 1.00 | 4.39 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 81 | 1.63 | 3.59 | 4.89 | pass |
| | | | | | | | | weak inversion | 270 | 0.16 | 0.32 | 1.19 | pass |
| | | | | | | | | off | 1005 | 5.8e-12 | 5.5e-12 | 8.4e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.695/1.125 | 0.2154/0.2154 | cell | 292.4 | 1.2e-18 | every point | 1700 | 1.8e-03 | 1.8e-04 | 3.0e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1237 | 1.3e-07 | 2.6e-08 | 2.9e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 355 | 0.59 | 1.02 | 4.58 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 84 | 1.71 | 3.79 | 5.14 | pass |
| | | | | | | | | weak inversion | 274 | 0.19 | 0.37 | 1.12 | pass |
| | | | | | | | | off | 987 | 5.1e-12 | 5.9e-12 | 7.7e-11 | pass |
| nfet_01v8 | 0.65 | 0.15 | 0.8116/1.12 | 0.5308/0.6231 | cell | 266.7 | 1.3e-18 | every point | 1700 | 1.1e-03 | 2.3e-04 | 1.5e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1235 | 1.8e-07 | 2.5e-08 | 3.8e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 369 | 0.38 | 0.81 | 2.81 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 85 | 1.00 | 2.27 | 2.80 | pass |
| | | | | | | | | weak inversion | 263 | 0.20 | 0.43 | 1.26 | pass |
| | | | | | | | | off | 983 | 5.7e-12 | 5.9e-12 | 8.8e-11 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.26/0.68 | 0.2077/0.2077 | cell | 94.3 | 2.5e-17 | every point | 1700 | 2.0e-04 | 4.2e-05 | 6.2e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1271 | 4.8e-07 | 1.6e-07 | 9.9e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 351 | 0.15 | 0.35 | 1.14 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 0.50 | 1.09 | 2.24 | pass |
| | | | | | | | | weak inversion | 384 | 0.35 | 0.81 | 2.21 | pass |
| | | | | | | | | off | 882 | 7.4e-12 | 1.1e-11 | 6.7e-11 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.26/3.37 | 0.3077/0.2077 | cell | 91.1 | 2.6e-17 | every point | 1700 | 1.9e-04 | 4.9e-05 | 5.5e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1276 | 3.9e-07 | 1.3e-07 | 7.3e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 343 | 0.16 | 0.38 | 1.02 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 81 | 0.50 | 1.08 | 2.32 | pass |
| | | | | | | | | weak inversion | 380 | 0.31 | 0.76 | 1.69 | pass |
| | | | | | | | | off | 896 | 6.2e-12 | 1.0e-11 | 7.6e-11 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.27/1.115 | 0.5077/0.2231 | cell | 91.5 | 2.5e-17 | every point | 1700 | 1.6e-04 | 4.9e-05 | 3.6e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1272 | 4.3e-07 | 1.3e-07 | 8.6e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 349 | 0.15 | 0.36 | 1.09 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 83 | 0.46 | 0.99 | 2.23 | pass |
| | | | | | | | | weak inversion | 378 | 0.31 | 0.75 | 1.97 | pass |
| | | | | | | | | off | 890 | 8.1e-12 | 1.2e-11 | 1.1e-10 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.27/1.545 | 0.5077/0.2231 | cell | 90.9 | 2.5e-17 | every point | 1700 | 1.6e-04 | 5.2e-05 | 3.7e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1274 | 4.2e-07 | 1.2e-07 | 8.0e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 348 | 0.16 | 0.37 | 1.08 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 82 | 0.47 | 1.01 | 2.25 | pass |
| | | | | | | | | weak inversion | 377 | 0.29 | 0.71 | 1.46 | pass |
| | | | | | | | | off | 893 | 7.8e-12 | 1.0e-11 | 9.9e-11 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.81/2.82 | 0.2077/0.3077 | cell | 83.7 | 2.6e-17 | every point | 1700 | 2.6e-04 | 5.0e-05 | 7.4e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1299 | 5.5e-07 | 1.2e-07 | 1.5e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 329 | 0.19 | 0.42 | 1.37 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.57 | 1.22 | 2.18 | pass |
| | | | | | | | | weak inversion | 380 | 0.32 | 0.79 | 1.68 | pass |
| | | | | | | | | off | 916 | 9.0e-12 | 1.1e-11 | 1.3e-10 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 0.91/2.72 | 0.3154/0.4077 | cell | 80.8 | 2.6e-17 | every point | 1700 | 2.3e-04 | 5.3e-05 | 6.5e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1299 | 5.6e-07 | 1.3e-07 | 1.5e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 329 | 0.19 | 0.41 | 1.39 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.51 | 1.08 | 1.93 | pass |
| | | | | | | | | weak inversion | 380 | 0.32 | 0.79 | 1.74 | pass |
| | | | | | | | | off | 916 | 8.8e-12 | 1.1e-11 | 1.3e-10 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 1.36/2.27 | 0.4077/0.4077 | cell | 80.0 | 2.5e-17 | every point | 1700 | 2.0e-04 | 5.5e-05 | 5.7e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1301 | 5.4e-07 | 1.4e-07 | 1.5e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 328 | 0.18 | 0.38 | 1.42 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.48 | 1.08 | 1.96 | pass |
| | | | | | | | | weak inversion | 381 | 0.34 | 0.81 | 1.76 | pass |
| | | | | | | | | off | 916 | 7.7e-12 | 1.1e-11 | 1.2e-10 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | 1.59/2.04 | 0.4077/0.4077 | cell | 79.9 | 2.5e-17 | every point | 1700 | 2.0e-04 | 5.5e-05 | 5.7e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1302 | 5.4e-07 | 1.3e-07 | 1.5e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 328 | 0.18 | 0.39 | 1.43 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.48 | 1.08 | 1.97 | pass |
| | | | | | | | | weak inversion | 381 | 0.34 | 0.81 | 1.79 | pass |
| | | | | | | | | off | 916 | 7.5e-12 | 1.0e-11 | 1.2e-10 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.26/0.68 | 0.135/0.135 | cell | 147.1 | 2.6e-17 | every point | 1700 | 3.0e-04 | 4.7e-05 | 8.0e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1277 | 4.5e-07 | 1.2e-07 | 9.1e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 341 | 0.17 | 0.40 | 1.46 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 76 | 0.68 | 1.55 | 2.73 | pass |
| | | | | | | | | weak inversion | 351 | 0.30 | 0.79 | 1.53 | pass |
| | | | | | | | | off | 932 | 5.9e-12 | 8.2e-12 | 7.5e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.26/0.7151 | 0.135/0.295 | cell | 137.1 | 2.6e-17 | every point | 1700 | 3.3e-04 | 4.8e-05 | 8.3e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1275 | 4.8e-07 | 1.2e-07 | 9.6e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 342 | 0.18 | 0.38 | 1.52 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 78 | 0.61 | 1.39 | 2.04 | pass |
| | | | | | | | | weak inversion | 353 | 0.32 | 0.83 | 1.64 | pass |
| | | | | | | | | off | 927 | 6.1e-12 | 8.2e-12 | 7.9e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.265/0.695 | 0.14/0.14 | cell | 146.4 | 2.6e-17 | every point | 1700 | 3.0e-04 | 4.7e-05 | 8.0e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1277 | 4.5e-07 | 1.2e-07 | 9.0e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 341 | 0.17 | 0.40 | 1.45 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 76 | 0.68 | 1.54 | 2.71 | pass |
| | | | | | | | | weak inversion | 349 | 0.32 | 0.83 | 1.64 | pass |
| | | | | | | | | off | 934 | 5.8e-12 | 7.7e-12 | 7.4e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.265/1.555 | 0.14/0.14 | cell | 143.0 | 2.6e-17 | every point | 1700 | 3.1e-04 | 4.4e-05 | 8.3e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1288 | 3.8e-07 | 1.2e-07 | 7.9e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 331 | 0.18 | 0.41 | 1.50 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.70 | 1.59 | 2.78 | pass |
| | | | | | | | | weak inversion | 354 | 0.33 | 0.83 | 1.78 | pass |
| | | | | | | | | off | 940 | 5.4e-12 | 7.8e-12 | 5.5e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.27/0.5411 | 0.145/0.365 | cell | 134.4 | 2.6e-17 | every point | 1700 | 3.3e-04 | 5.3e-05 | 8.2e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1272 | 5.2e-07 | 1.2e-07 | 1.1e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 343 | 0.18 | 0.37 | 1.49 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 81 | 0.58 | 1.36 | 1.79 | pass |
| | | | | | | | | weak inversion | 355 | 0.30 | 0.78 | 1.56 | pass |
| | | | | | | | | off | 921 | 6.4e-12 | 8.9e-12 | 7.8e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.28/1.07 | 0.135/0.135 | cell | 144.0 | 2.6e-17 | every point | 1700 | 3.1e-04 | 4.3e-05 | 8.3e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1286 | 3.9e-07 | 1.2e-07 | 8.2e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 332 | 0.18 | 0.41 | 1.50 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.70 | 1.60 | 2.79 | pass |
| | | | | | | | | weak inversion | 353 | 0.33 | 0.84 | 1.72 | pass |
| | | | | | | | | off | 940 | 5.6e-12 | 8.1e-12 | 6.2e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.3/0.3 | 0.175/0.175 | cell | 149.4 | 2.6e-17 | every point | 1700 | 2.6e-04 | 3.8e-05 | 7.0e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1267 | 4.9e-07 | 1.4e-07 | 1.3e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 348 | 0.16 | 0.34 | 1.30 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 82 | 0.58 | 1.37 | 2.43 | pass |
| | | | | | | | | weak inversion | 353 | 0.31 | 0.78 | 1.66 | pass |
| | | | | | | | | off | 917 | 6.4e-12 | 7.1e-12 | 7.8e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.5411/0.7 | 0.135/0.365 | cell | 127.4 | 2.6e-17 | every point | 1700 | 3.7e-04 | 5.4e-05 | 9.0e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1292 | 3.2e-07 | 1.1e-07 | 7.0e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 328 | 0.21 | 0.43 | 1.61 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 75 | 0.66 | 1.52 | 1.96 | pass |
| | | | | | | | | weak inversion | 361 | 0.33 | 0.76 | 1.80 | pass |
| | | | | | | | | off | 936 | 7.7e-12 | 7.5e-12 | 8.9e-11 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | 0.695/1.125 | 0.14/0.14 | cell | 135.9 | 2.6e-17 | every point | 1700 | 3.3e-04 | 4.4e-05 | 8.9e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1304 | 5.9e-07 | 1.2e-07 | 1.7e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 317 | 0.19 | 0.45 | 1.58 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 73 | 0.76 | 1.70 | 2.91 | pass |
| | | | | | | | | weak inversion | 354 | 0.38 | 0.92 | 2.14 | pass |
| | | | | | | | | off | 956 | 5.3e-12 | 7.4e-12 | 8.0e-11 | pass |
| nfet_01v8 | 1.00 | 0.15 | - | - | bench | 476.9 | 2.0e-18 | every point | 1700 | 2.2e-03 | 1.8e-04 | 4.0e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1235 | 1.4e-07 | 2.8e-08 | 3.1e-06 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 361 | 0.73 | 1.05 | 5.87 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 84 | 1.99 | 4.22 | 6.00 | pass |
| | | | | | | | | weak inversion | 277 | 0.16 | 0.35 | 1.08 | pass |
| | | | | | | | | off | 978 | 5.1e-12 | 4.9e-12 | 8.5e-11 | pass |
| nfet_01v8 | 1.00 | 0.50 | - | - | bench | 220.6 | 2.0e-18 | every point | 1700 | 5.7e-04 | 1.4e-04 | 1.2e-02 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1224 | 5.4e-07 | 6.9e-08 | 1.1e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 394 | 0.36 | 0.79 | 2.74 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 90 | 0.88 | 2.02 | 2.86 | pass |
| | | | | | | | | weak inversion | 267 | 0.41 | 0.93 | 1.83 | pass |
| | | | | | | | | off | 949 | 5.3e-12 | 6.5e-12 | 8.3e-11 | pass |
| nfet_01v8 | 1.00 | 1.00 | - | - | bench | 126.0 | 2.0e-18 | every point | 1700 | 3.7e-04 | 8.3e-05 | 8.4e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1207 | 4.9e-07 | 7.0e-08 | 1.0e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 412 | 0.29 | 0.60 | 2.45 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 92 | 0.62 | 1.41 | 2.36 | pass |
| | | | | | | | | weak inversion | 243 | 0.42 | 0.98 | 1.81 | pass |
| | | | | | | | | off | 953 | 5.2e-12 | 7.8e-12 | 5.1e-11 | pass |
| pfet_01v8 | 1.00 | 0.15 | - | - | bench | 183.0 | 2.5e-17 | every point | 1700 | 2.1e-04 | 1.6e-04 | 5.6e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1219 | 2.0e-06 | 4.2e-07 | 4.3e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 377 | 0.48 | 0.80 | 4.79 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 87 | 0.50 | 1.11 | 2.07 | pass |
| | | | | | | | | weak inversion | 559 | 1.72 | 4.35 | 9.66 | pass |
| | | | | | | | | off | 677 | 2.8e-11 | 2.1e-11 | 3.3e-10 | pass |
| pfet_01v8 | 1.00 | 0.50 | - | - | bench | 47.2 | 2.6e-17 | every point | 1700 | 2.1e-04 | 5.5e-05 | 4.5e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1365 | 8.9e-07 | 7.7e-08 | 2.1e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 277 | 0.33 | 0.65 | 2.55 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 67 | 0.30 | 0.64 | 1.48 | pass |
| | | | | | | | | weak inversion | 334 | 0.56 | 1.36 | 2.99 | pass |
| | | | | | | | | off | 1022 | 7.1e-12 | 1.4e-11 | 8.9e-11 | pass |
| pfet_01v8 | 1.00 | 1.00 | - | - | bench | 23.1 | 2.5e-17 | every point | 1700 | 2.4e-04 | 4.8e-05 | 5.4e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1379 | 6.5e-07 | 7.0e-08 | 2.0e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 267 | 0.38 | 0.79 | 2.28 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 60 | 0.34 | 0.56 | 1.71 | pass |
| | | | | | | | | weak inversion | 286 | 0.58 | 1.22 | 2.95 | pass |
| | | | | | | | | off | 1087 | 8.9e-12 | 1.9e-11 | 1.1e-10 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | - | - | bench | 133.7 | 2.6e-17 | every point | 1700 | 3.4e-04 | 4.4e-05 | 9.0e-03 | pass |
| | | | | | | | | kit current < 1e-3 I_on | 1307 | 5.4e-07 | 1.2e-07 | 1.5e-05 | pass |
| | | | | | | | | above, |Vds| >= 0.1 V | 312 | 0.20 | 0.47 | 1.61 | pass |
| | | | | | | | | above, |Vds| < 0.1 V | 73 | 0.77 | 1.73 | 2.96 | pass |
| | | | | | | | | weak inversion | 354 | 0.40 | 1.00 | 2.24 | pass |
| | | | | | | | | off | 961 | 6.0e-12 | 7.3e-12 | 1.1e-10 | pass |

## By cell state

Worst |error| / I_on of each point set, and in brackets the worst relative error over its points whose kit current is at least 1e-08 I_on.

| table | uniform | small |Vds| | stack upper device | pass gate | released driver |
|---|---|---|---|---|---|
| nfet_01v8_w0.42_l0.15_sa0.26_sb0.68_nrd0.3214_nrs0.3214 | 2.9e-02 (4.31 %) | 3.5e-03 (4.66 %) | 2.6e-02 (3.95 %) | 1.7e-02 (5.04 %) | 1.5e-10 (0.49 %) |
| nfet_01v8_w0.42_l0.15_sa0.26_sb3.37_nrd0.4762_nrs0.3214 | 2.4e-02 (3.69 %) | 3.2e-03 (4.60 %) | 2.1e-02 (3.30 %) | 1.6e-02 (4.93 %) | 1.3e-10 (0.36 %) |
| nfet_01v8_w0.42_l0.15_sa0.27_sb1.115_nrd0.6905_nrs0.3452 | 1.8e-02 (3.45 %) | 3.0e-03 (4.50 %) | 1.6e-02 (2.55 %) | 1.5e-02 (4.76 %) | 1.3e-10 (0.34 %) |
| nfet_01v8_w0.42_l0.15_sa0.27_sb1.965_nrd0.6905_nrs0.3452 | 1.8e-02 (3.45 %) | 3.0e-03 (4.48 %) | 1.6e-02 (2.53 %) | 1.5e-02 (4.74 %) | 1.3e-10 (0.34 %) |
| nfet_01v8_w0.42_l0.15_sa0.81_sb2.82_nrd0.3214_nrs0.4762 | 2.6e-02 (3.95 %) | 3.2e-03 (3.80 %) | 2.3e-02 (3.62 %) | 1.6e-02 (4.12 %) | 1.6e-10 (1.38 %) |
| nfet_01v8_w0.42_l0.15_sa0.91_sb2.72_nrd0.4881_nrs0.631 | 2.1e-02 (3.19 %) | 2.4e-03 (3.17 %) | 1.8e-02 (2.88 %) | 1.3e-02 (3.44 %) | 1.6e-10 (1.37 %) |
| nfet_01v8_w0.42_l0.15_sa1.36_sb2.27_nrd0.631_nrs0.631 | 1.7e-02 (2.88 %) | 2.1e-03 (3.21 %) | 1.5e-02 (2.39 %) | 1.2e-02 (3.44 %) | 1.6e-10 (1.29 %) |
| nfet_01v8_w0.42_l0.15_sa1.59_sb2.04_nrd0.631_nrs0.631 | 1.7e-02 (2.88 %) | 2.1e-03 (3.20 %) | 1.5e-02 (2.39 %) | 1.2e-02 (3.44 %) | 1.6e-10 (1.26 %) |
| nfet_01v8_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077 | 3.2e-02 (4.80 %) | 3.9e-03 (4.80 %) | 2.9e-02 (4.46 %) | 1.9e-02 (5.32 %) | 9.1e-11 (0.77 %) |
| nfet_01v8_w0.65_l0.15_sa0.26_sb0.7085_nrd0.2077_nrs0.4538 | 2.9e-02 (4.36 %) | 3.6e-03 (3.23 %) | 2.6e-02 (4.03 %) | 1.6e-02 (3.61 %) | 9.9e-11 (0.74 %) |
| nfet_01v8_w0.65_l0.15_sa0.265_sb0.695_nrd0.2154_nrs0.2154 | 3.1e-02 (4.73 %) | 3.8e-03 (4.74 %) | 2.9e-02 (4.39 %) | 1.9e-02 (5.25 %) | 9.9e-11 (0.73 %) |
| nfet_01v8_w0.65_l0.15_sa0.265_sb1.555_nrd0.2154_nrs0.2154 | 3.1e-02 (4.68 %) | 3.7e-03 (4.71 %) | 2.8e-02 (4.33 %) | 1.9e-02 (5.22 %) | 1.6e-10 (1.27 %) |
| nfet_01v8_w0.65_l0.15_sa0.27_sb0.8116_nrd0.2231_nrs0.6231 | 2.6e-02 (4.00 %) | 3.3e-03 (3.28 %) | 2.3e-02 (3.71 %) | 1.5e-02 (2.68 %) | 1.1e-10 (0.91 %) |
| nfet_01v8_w0.65_l0.15_sa0.28_sb1.7006_nrd0.2077_nrs0.5308 | 2.8e-02 (4.17 %) | 3.4e-03 (3.17 %) | 2.5e-02 (3.86 %) | 1.5e-02 (3.12 %) | 1.3e-10 (0.87 %) |
| nfet_01v8_w0.65_l0.15_sa0.3_sb0.3_nrd0.2692_nrs0.2692 | 2.9e-02 (4.39 %) | 3.4e-03 (4.42 %) | 2.6e-02 (4.04 %) | 1.8e-02 (4.89 %) | 8.4e-11 (0.36 %) |
| nfet_01v8_w0.65_l0.15_sa0.695_sb1.125_nrd0.2154_nrs0.2154 | 3.0e-02 (4.58 %) | 3.6e-03 (4.65 %) | 2.7e-02 (4.20 %) | 1.9e-02 (5.14 %) | 1.8e-10 (1.08 %) |
| nfet_01v8_w0.65_l0.15_sa0.8116_sb1.12_nrd0.5308_nrs0.6231 | 1.5e-02 (2.81 %) | 1.7e-03 (2.80 %) | 1.3e-02 (2.18 %) | 1.1e-02 (2.75 %) | 2.3e-10 (1.10 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077 | 1.4e-03 (2.24 %) | 1.3e-03 (1.86 %) | 1.9e-03 (1.88 %) | 6.2e-03 (1.24 %) | 4.7e-10 (1.07 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb3.37_nrd0.3077_nrs0.2077 | 1.9e-03 (2.32 %) | 1.2e-03 (1.94 %) | 1.3e-03 (1.32 %) | 5.5e-03 (1.69 %) | 2.3e-10 (0.60 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.115_nrd0.5077_nrs0.2231 | 2.4e-03 (2.23 %) | 8.7e-04 (1.88 %) | 8.9e-04 (1.00 %) | 3.6e-03 (1.42 %) | 2.8e-10 (0.84 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.545_nrd0.5077_nrs0.2231 | 2.4e-03 (2.25 %) | 8.8e-04 (1.90 %) | 8.6e-04 (1.02 %) | 3.7e-03 (1.43 %) | 3.3e-10 (0.77 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.81_sb2.82_nrd0.2077_nrs0.3077 | 2.8e-03 (2.18 %) | 1.5e-03 (1.81 %) | 3.3e-03 (1.60 %) | 7.4e-03 (1.32 %) | 2.6e-10 (0.87 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa0.91_sb2.72_nrd0.3154_nrs0.4077 | 2.3e-03 (1.93 %) | 1.3e-03 (1.61 %) | 2.8e-03 (1.66 %) | 6.5e-03 (1.18 %) | 2.4e-10 (0.81 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa1.36_sb2.27_nrd0.4077_nrs0.4077 | 1.6e-03 (1.96 %) | 1.2e-03 (1.65 %) | 2.1e-03 (1.76 %) | 5.7e-03 (1.10 %) | 2.1e-10 (0.80 %) |
| pfet_01v8_hvt_w0.65_l0.15_sa1.59_sb2.04_nrd0.4077_nrs0.4077 | 1.6e-03 (1.97 %) | 1.2e-03 (1.65 %) | 2.1e-03 (1.79 %) | 5.7e-03 (1.10 %) | 2.1e-10 (0.79 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.68_nrd0.135_nrs0.135 | 3.3e-03 (2.73 %) | 1.7e-03 (2.29 %) | 3.9e-03 (1.55 %) | 8.0e-03 (1.59 %) | 3.5e-10 (0.54 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.7151_nrd0.135_nrs0.295 | 4.7e-03 (2.04 %) | 1.7e-03 (1.70 %) | 5.2e-03 (1.59 %) | 8.3e-03 (1.64 %) | 3.5e-10 (0.51 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb0.695_nrd0.14_nrs0.14 | 3.3e-03 (2.71 %) | 1.7e-03 (2.28 %) | 3.9e-03 (1.54 %) | 8.0e-03 (1.64 %) | 3.5e-10 (0.56 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb1.555_nrd0.14_nrs0.14 | 3.5e-03 (2.78 %) | 1.7e-03 (2.34 %) | 4.1e-03 (1.58 %) | 8.3e-03 (1.64 %) | 1.8e-10 (0.41 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.27_sb0.5411_nrd0.145_nrs0.365 | 5.0e-03 (1.79 %) | 1.6e-03 (1.47 %) | 5.4e-03 (1.55 %) | 8.2e-03 (1.49 %) | 4.0e-10 (0.56 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.28_sb1.0698_nrd0.135_nrs0.135 | 3.5e-03 (2.79 %) | 1.7e-03 (2.35 %) | 4.1e-03 (1.59 %) | 8.3e-03 (1.64 %) | 2.2e-10 (0.46 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.3_sb0.3_nrd0.175_nrs0.175 | 2.7e-03 (2.43 %) | 1.4e-03 (2.04 %) | 3.2e-03 (1.58 %) | 7.0e-03 (1.40 %) | 3.1e-10 (0.47 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.5411_sb0.7_nrd0.135_nrs0.365 | 5.6e-03 (1.96 %) | 1.8e-03 (1.59 %) | 6.1e-03 (1.68 %) | 9.0e-03 (1.61 %) | 8.0e-11 (0.48 %) |
| pfet_01v8_hvt_w1.00_l0.15_sa0.695_sb1.125_nrd0.14_nrs0.14 | 3.9e-03 (2.91 %) | 1.9e-03 (2.46 %) | 4.6e-03 (2.14 %) | 8.9e-03 (1.76 %) | 2.1e-10 (1.02 %) |
| nfet_01v8_w1.00_l0.15 | 4.0e-02 (5.87 %) | 5.0e-03 (5.55 %) | 3.7e-02 (5.52 %) | 2.4e-02 (6.00 %) | 2.5e-10 (0.59 %) |
| nfet_01v8_w1.00_l0.50 | 6.7e-03 (2.86 %) | 2.2e-03 (2.45 %) | 7.5e-03 (2.28 %) | 1.2e-02 (2.28 %) | 2.0e-10 (0.95 %) |
| nfet_01v8_w1.00_l1.00 | 4.9e-03 (2.45 %) | 1.6e-03 (2.00 %) | 5.6e-03 (1.57 %) | 8.4e-03 (1.67 %) | 2.2e-10 (1.04 %) |
| pfet_01v8_w1.00_l0.15 | 2.1e-03 (9.63 %) | 1.1e-03 (1.77 %) | 1.3e-03 (4.79 %) | 5.6e-03 (3.90 %) | 9.3e-07 (9.66 %) |
| pfet_01v8_w1.00_l0.50 | 4.3e-03 (2.99 %) | 4.2e-04 (1.03 %) | 4.5e-03 (2.57 %) | 1.5e-03 (1.67 %) | 2.1e-11 (0.01 %) |
| pfet_01v8_w1.00_l1.00 | 4.7e-03 (2.95 %) | 4.0e-04 (0.80 %) | 5.4e-03 (2.88 %) | 1.8e-03 (2.19 %) | 3.6e-11 (0.23 %) |
| pfet_01v8_hvt_w1.00_l0.15 | 4.0e-03 (2.96 %) | 1.9e-03 (2.49 %) | 4.7e-03 (2.24 %) | 9.0e-03 (1.79 %) | 7.6e-11 (0.45 %) |

Worst point of each table (vg, vs, vd in V, n-type coordinates; error / I_on) and the fit:

- nfet_01v8_w0.42_l0.15_sa0.26_sb0.68_nrd0.3214_nrs0.3214: (+1.609, -0.031, +0.496) +2.86e-02; conductance nodes continued below the resolved readings 1859; M nodes fitted 2340 (window 1830), held 909
- nfet_01v8_w0.42_l0.15_sa0.26_sb3.37_nrd0.4762_nrs0.3214: (+1.609, -0.031, +0.496) +2.37e-02; conductance nodes continued below the resolved readings 3720; M nodes fitted 4690 (window 3670), held 1808
- nfet_01v8_w0.42_l0.15_sa0.27_sb1.115_nrd0.6905_nrs0.3452: (+1.609, -0.031, +0.496) +1.81e-02; conductance nodes continued below the resolved readings 3736; M nodes fitted 4683 (window 3658), held 1815
- nfet_01v8_w0.42_l0.15_sa0.27_sb1.965_nrd0.6905_nrs0.3452: (+1.609, -0.031, +0.496) +1.80e-02; conductance nodes continued below the resolved readings 3732; M nodes fitted 4685 (window 3664), held 1813
- nfet_01v8_w0.42_l0.15_sa0.81_sb2.82_nrd0.3214_nrs0.4762: (+1.609, -0.031, +0.496) +2.63e-02; conductance nodes continued below the resolved readings 3694; M nodes fitted 4702 (window 3689), held 1796
- nfet_01v8_w0.42_l0.15_sa0.91_sb2.72_nrd0.4881_nrs0.631: (+1.609, -0.031, +0.496) +2.06e-02; conductance nodes continued below the resolved readings 3693; M nodes fitted 4704 (window 3689), held 1794
- nfet_01v8_w0.42_l0.15_sa1.36_sb2.27_nrd0.631_nrs0.631: (+1.609, -0.031, +0.496) +1.70e-02; conductance nodes continued below the resolved readings 1840; M nodes fitted 2353 (window 1846), held 896
- nfet_01v8_w0.42_l0.15_sa1.59_sb2.04_nrd0.631_nrs0.631: (+1.609, -0.031, +0.496) +1.69e-02; conductance nodes continued below the resolved readings 1840; M nodes fitted 2353 (window 1846), held 896
- nfet_01v8_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077: (+1.609, -0.031, +0.496) +3.17e-02; conductance nodes continued below the resolved readings 1829; M nodes fitted 2362 (window 1867), held 887
- nfet_01v8_w0.65_l0.15_sa0.26_sb0.7085_nrd0.2077_nrs0.4538: (+1.609, -0.031, +0.496) +2.88e-02; conductance nodes continued below the resolved readings 3663; M nodes fitted 4730 (window 3737), held 1768
- nfet_01v8_w0.65_l0.15_sa0.265_sb0.695_nrd0.2154_nrs0.2154: (+1.609, -0.031, +0.496) +3.13e-02; conductance nodes continued below the resolved readings 1821; M nodes fitted 2368 (window 1872), held 881
- nfet_01v8_w0.65_l0.15_sa0.265_sb1.555_nrd0.2154_nrs0.2154: (+1.609, -0.031, +0.496) +3.10e-02; conductance nodes continued below the resolved readings 1817; M nodes fitted 2369 (window 1877), held 880
- nfet_01v8_w0.65_l0.15_sa0.27_sb0.8116_nrd0.2231_nrs0.6231: (+1.609, -0.031, +0.496) +2.64e-02; conductance nodes continued below the resolved readings 3660; M nodes fitted 4737 (window 3743), held 1761
- nfet_01v8_w0.65_l0.15_sa0.28_sb1.7006_nrd0.2077_nrs0.5308: (+1.609, -0.031, +0.496) +2.76e-02; conductance nodes continued below the resolved readings 3671; M nodes fitted 4728 (window 3731), held 1770
- nfet_01v8_w0.65_l0.15_sa0.3_sb0.3_nrd0.2692_nrs0.2692: (+1.609, -0.031, +0.496) +2.89e-02; conductance nodes continued below the resolved readings 1827; M nodes fitted 2362 (window 1866), held 887
- nfet_01v8_w0.65_l0.15_sa0.695_sb1.125_nrd0.2154_nrs0.2154: (+1.609, -0.031, +0.496) +3.03e-02; conductance nodes continued below the resolved readings 1807; M nodes fitted 2375 (window 1887), held 874
- nfet_01v8_w0.65_l0.15_sa0.8116_sb1.12_nrd0.5308_nrs0.6231: (+1.492, -0.007, +0.555) +1.52e-02; conductance nodes continued below the resolved readings 3619; M nodes fitted 4750 (window 3774), held 1748
- pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077: (+1.876, +0.013, +0.398) +6.18e-03; conductance nodes continued below the resolved readings 1915; M nodes fitted 2264 (window 1750), held 985
- pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb3.37_nrd0.3077_nrs0.2077: (+1.876, +0.013, +0.398) +5.48e-03; conductance nodes continued below the resolved readings 3872; M nodes fitted 4514 (window 3458), held 1984
- pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.115_nrd0.5077_nrs0.2231: (+1.876, +0.013, +0.398) +3.64e-03; conductance nodes continued below the resolved readings 3863; M nodes fitted 4518 (window 3476), held 1980
- pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.545_nrd0.5077_nrs0.2231: (+1.876, +0.013, +0.398) +3.70e-03; conductance nodes continued below the resolved readings 3869; M nodes fitted 4516 (window 3473), held 1982
- pfet_01v8_hvt_w0.65_l0.15_sa0.81_sb2.82_nrd0.2077_nrs0.3077: (+1.876, +0.013, +0.398) +7.38e-03; conductance nodes continued below the resolved readings 3940; M nodes fitted 4470 (window 3399), held 2028
- pfet_01v8_hvt_w0.65_l0.15_sa0.91_sb2.72_nrd0.3154_nrs0.4077: (+1.876, +0.013, +0.398) +6.48e-03; conductance nodes continued below the resolved readings 3943; M nodes fitted 4470 (window 3395), held 2028
- pfet_01v8_hvt_w0.65_l0.15_sa1.36_sb2.27_nrd0.4077_nrs0.4077: (+1.876, +0.013, +0.398) +5.71e-03; conductance nodes continued below the resolved readings 1969; M nodes fitted 2231 (window 1695), held 1018
- pfet_01v8_hvt_w0.65_l0.15_sa1.59_sb2.04_nrd0.4077_nrs0.4077: (+1.876, +0.013, +0.398) +5.72e-03; conductance nodes continued below the resolved readings 1969; M nodes fitted 2230 (window 1692), held 1019
- pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.68_nrd0.135_nrs0.135: (+1.876, +0.013, +0.398) +8.02e-03; conductance nodes continued below the resolved readings 1930; M nodes fitted 2262 (window 1738), held 987
- pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.7151_nrd0.135_nrs0.295: (+1.876, +0.013, +0.398) +8.34e-03; conductance nodes continued below the resolved readings 3872; M nodes fitted 4522 (window 3476), held 1976
- pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb0.695_nrd0.14_nrs0.14: (+1.876, +0.013, +0.398) +7.97e-03; conductance nodes continued below the resolved readings 1931; M nodes fitted 2261 (window 1738), held 988
- pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb1.555_nrd0.14_nrs0.14: (+1.876, +0.013, +0.398) +8.26e-03; conductance nodes continued below the resolved readings 1945; M nodes fitted 2257 (window 1724), held 992
- pfet_01v8_hvt_w1.00_l0.15_sa0.27_sb0.5411_nrd0.145_nrs0.365: (+1.876, +0.013, +0.398) +8.16e-03; conductance nodes continued below the resolved readings 3865; M nodes fitted 4528 (window 3488), held 1970
- pfet_01v8_hvt_w1.00_l0.15_sa0.28_sb1.0698_nrd0.135_nrs0.135: (+1.876, +0.013, +0.398) +8.28e-03; conductance nodes continued below the resolved readings 1941; M nodes fitted 2258 (window 1725), held 991
- pfet_01v8_hvt_w1.00_l0.15_sa0.3_sb0.3_nrd0.175_nrs0.175: (+1.876, +0.013, +0.398) +7.01e-03; conductance nodes continued below the resolved readings 1912; M nodes fitted 2272 (window 1759), held 977
- pfet_01v8_hvt_w1.00_l0.15_sa0.5411_sb0.7_nrd0.135_nrs0.365: (+1.876, +0.013, +0.398) +8.98e-03; conductance nodes continued below the resolved readings 3926; M nodes fitted 4492 (window 3425), held 2006
- pfet_01v8_hvt_w1.00_l0.15_sa0.695_sb1.125_nrd0.14_nrs0.14: (+1.876, +0.013, +0.398) +8.86e-03; conductance nodes continued below the resolved readings 1970; M nodes fitted 2237 (window 1697), held 1012
- nfet_01v8_w1.00_l0.15: (+1.609, -0.031, +0.496) +3.97e-02; conductance nodes continued below the resolved readings 1799; M nodes fitted 2384 (window 1899), held 865
- nfet_01v8_w1.00_l0.50: (+1.876, +0.013, +0.398) +1.16e-02; conductance nodes continued below the resolved readings 1782; M nodes fitted 2347 (window 1874), held 902
- nfet_01v8_w1.00_l1.00: (+1.876, +0.013, +0.398) +8.42e-03; conductance nodes continued below the resolved readings 1814; M nodes fitted 2323 (window 1831), held 926
- pfet_01v8_w1.00_l0.15: (+1.876, +0.013, +0.398) +5.59e-03; conductance nodes continued below the resolved readings 1721; M nodes fitted 2424 (window 1983), held 825
- pfet_01v8_w1.00_l0.50: (+1.671, +0.018, +0.509) -4.52e-03; conductance nodes continued below the resolved readings 2103; M nodes fitted 2125 (window 1531), held 1124
- pfet_01v8_w1.00_l1.00: (+1.671, +0.018, +0.509) -5.36e-03; conductance nodes continued below the resolved readings 2152; M nodes fitted 2063 (window 1468), held 1186
- pfet_01v8_hvt_w1.00_l0.15: (+1.876, +0.013, +0.398) +9.04e-03; conductance nodes continued below the resolved readings 1978; M nodes fitted 2230 (window 1689), held 1019

## Trajectories

Every device of bw_nand2_1 and bw_nor2_1 (each input rising and falling, the other input at its non-controlling value) and of a transmission gate (the nfet_01v8 and pfet_01v8_hvt of bw_inv_1 in parallel, gate on and gate off) in an ngspice transient: input transition 50 ps at the header's slew trip points, load 5 fF (cells) and 10 fF (transmission gate), steps of at most 0.5 ps. At each (vd, vg, vs, vb) a device visits, the kit's currents into drain and source come from an operating-point deck of that instance (its own w, l, ad, as, pd, ps, nrd, nrs, sa, sb; one op per point), the table's from the table of its own device, size, nrd, nrs, sa and sb.

Implied delay error (quasi-static): with the table's net DC current into the output, the charge moved in each step takes dt * I_kit / I_table; the change of the time from the earlier of the input's 50 % crossing and the output's first 1 % departure to the output's 50 % crossing, over the delay (input 50 % to output 50 %); positive when the table is slower. Bar: |implied delay error| <= 1 % on every edge of the cells and the gate-on transmission gate (the output node). Internal nodes are reported: the table's net-current error there moves the node to a quasi-equilibrium shift, whose effect on the output current gives the output's implied delay error with that node moved ('stack': every internal node moved).

| cell | input | edge | node | delay (ps) | implied delay error % | worst device current error | verdict |
|---|---|---|---|---|---|---|---|
| bw_nand2_1 | A (B=1) | rise -> fall | Y | 61.81 | +0.011 (stack -0.218) | 1.05 % of I_on (X2); 4.02 % local (X2) | pass |
| | | | a_111_47# (internal) | | -0.218 (node moved up to 3.75 mV) | net 1.05 % of I_on | reported |
| bw_nand2_1 | A (B=1) | fall -> rise | Y | 73.62 | +0.000 (stack +0.039) | 0.75 % of I_on (X3); 5.03 % local (X1) | pass |
| | | | a_111_47# (internal) | | +0.039 (node moved up to 0.67 mV) | net 0.20 % of I_on | reported |
| bw_nand2_1 | B (A=1) | rise -> fall | Y | 65.26 | -0.004 (stack -0.967) | 2.37 % of I_on (X2); 4.75 % local (X2) | pass |
| | | | a_111_47# (internal) | | -0.967 (node moved up to 15.19 mV) | net 2.37 % of I_on | reported |
| bw_nand2_1 | B (A=1) | fall -> rise | Y | 81.64 | -0.642 (stack -0.027) | 0.75 % of I_on (X0); 4.95 % local (X2) | pass |
| | | | a_111_47# (internal) | | -0.027 (node moved up to 1.47 mV) | net 0.28 % of I_on | reported |
| bw_nor2_1 | A (B=0) | rise -> fall | Y | 50.57 | -0.263 (stack -0.070) | 2.90 % of I_on (X1); 3.64 % local (X1) | pass |
| | | | a_111_297# (internal) | | -0.070 (node moved up to 1.03 mV) | net 0.18 % of I_on | reported |
| bw_nor2_1 | A (B=0) | fall -> rise | Y | 136.86 | -0.010 (stack -0.522) | 0.73 % of I_on (X3); 4.99 % local (X1) | pass |
| | | | a_111_297# (internal) | | -0.522 (node moved up to 11.54 mV) | net 0.72 % of I_on | reported |
| bw_nor2_1 | B (A=0) | rise -> fall | Y | 46.54 | -0.045 (stack -0.034) | 2.90 % of I_on (X2); 3.65 % local (X2) | pass |
| | | | a_111_297# (internal) | | -0.034 (node moved up to 0.91 mV) | net 0.18 % of I_on | reported |
| bw_nor2_1 | B (A=0) | fall -> rise | Y | 122.08 | +0.005 (stack -0.353) | 0.54 % of I_on (X3); 4.82 % local (X2) | pass |
| | | | a_111_297# (internal) | | -0.353 (node moved up to 2.14 mV) | net 0.54 % of I_on | reported |
| tg | in (gate on) | rise -> rise | out | 51.85 | -0.058 | 0.66 % of I_on (Xp); 3.57 % local (Xn) | pass |
| tg | in (gate on) | fall -> fall | out | 47.94 | -0.333 | 2.51 % of I_on (Xn); 3.21 % local (Xn) | pass |

Gate-off transmission gate (no delay; reported): the output drift the net DC current puts on the 10 fF load alone over the run (an upper bound: the devices' own capacitance only adds), table against kit, and the off-current error.

| input edge | run (ps) | kit drift (mV) | table drift (mV) | table - kit (mV) | transient's own change (mV) | worst off-current error (of I_on) |
|---|---|---|---|---|---|---|
| rise | 1083 | 0.000172 | 0.000173 | +8.33e-07 | -0.0349 | 6.37e-11 |
| fall | 1083 | -9.37e-06 | -1.02e-05 | -8.25e-07 | 0.018 | 6.96e-11 |

Per device, over every run of its circuit: |table - kit| relative to the instance's on-current (time-weighted rms and worst, from the ramp's start to the end of the run), and relative to the point's own current where that is at least 1 % of the on-current.

| cell | device | kit device | W/L (um) | I_on (uA) | rms % of I_on | worst % of I_on | worst at (vd, vg, vs, vb) V | worst % local |
|---|---|---|---|---|---|---|---|---|
| bw_nand2_1 | X0 | pfet_01v8_hvt | 1.00/0.15 | 147.1 | 0.23 | 0.75 | (1.339, 0.000, 1.800, 1.800) | 2.34 |
| bw_nand2_1 | X1 | nfet_01v8 | 0.65/0.15 | 285.0 | 0.17 | 0.45 | (0.612, 1.800, 0.246, 0.000) | 5.03 |
| bw_nand2_1 | X2 | nfet_01v8 | 0.65/0.15 | 285.0 | 0.67 | 2.37 | (0.441, 1.496, 0.000, 0.000) | 4.95 |
| bw_nand2_1 | X3 | pfet_01v8_hvt | 1.00/0.15 | 147.1 | 0.23 | 0.75 | (1.800, 0.000, 1.338, 1.800) | 2.37 |
| bw_nor2_1 | X0 | pfet_01v8_hvt | 1.00/0.15 | 147.1 | 0.08 | 0.18 | (1.860, 0.000, 1.788, 1.800) | 2.58 |
| bw_nor2_1 | X1 | nfet_01v8 | 0.65/0.15 | 285.0 | 0.67 | 2.90 | (0.000, 1.800, 0.530, 0.000) | 4.99 |
| bw_nor2_1 | X2 | nfet_01v8 | 0.65/0.15 | 285.0 | 0.66 | 2.90 | (0.526, 1.800, 0.000, 0.000) | 4.82 |
| bw_nor2_1 | X3 | pfet_01v8_hvt | 1.00/0.15 | 147.1 | 0.28 | 0.73 | (1.800, 0.000, 1.384, 1.800) | 2.58 |
| tg | Xn | nfet_01v8 | 0.65/0.15 | 277.1 | 0.69 | 2.51 | (0.000, 1.800, 0.529, 0.000) | 3.57 |
| tg | Xp | pfet_01v8_hvt | 1.00/0.15 | 149.4 | 0.23 | 0.66 | (1.800, 0.000, 1.339, 1.800) | 2.26 |

Junction geometry: the same points with ad = as = pd = ps = 0 (as the tables are built) differ from the instances' own geometry by at most 1.3e-09 of the device's on-current, and change the implied delay by at most 2.2e-05 % of the delay (bar 1 %; negligible below 1 % of it): the junction geometry changes nothing at the solver's bar.
