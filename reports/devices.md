# Device tables

Source-drain symmetric current tables of the kit FETs, fitted to ngspice DC sweeps, checked against direct ngspice operating points at held-out bias points.

Run: commit ed116566e746, 2026-12-16T21:15:21Z; kit sky130A, model files sha256 3fc93253d0ff510d; ngspice-45.

## Form

n-type coordinates (voltages relative to the bulk, times the polarity):

    Id = [F(vg, vd) - F(vg, vs)] * M(vg, (vs + vd)/2, (vd - vs)**2) + J(vd)

F integrates the kit's channel conductance at Vds = 0 over the channel potential (body-referenced, odd under swapping source and drain by construction); M is even in Vds (a function of Vds**2), so Id is odd in Vds and smooth through Vds = 0 whatever the fit. Above threshold M is linear in Vds**2 for |Vds| <= 0.7 V (the window, fitted to the window's points alone: the third harmonic then grows as A**3); near and below threshold log M is a cubic spline in sqrt(Vds**2 + (10 mV)**2) - 10 mV (DIBL); the two are blended by the inversion at Vds = 0 (30 % to 60 % of the on-conductance). Nodes every 50 mV in vg and vm, Vds every 25 mV (5 mV below 20 mV), box -0.1 .. +1.9 V checked, -0.5 .. 2.3 V tabulated. Details: `src/benchwire/devices/table.py`.

## Bars

Held-out points: 600 uniform in the box and 200 with |Vds| < 0.1 V, seed 20261216. Above threshold: conductance at the source at least 1 % of the on-value. Points below 1e-06 of the on-current are leakage, counted, not gated.

| region | rms bar | p95 bar |
|---|---|---|
| above, |Vds| >= 0.1 V | 2 % | 4 % |
| above, |Vds| < 0.1 V | 5 % | 8 % |
| sub, |Vds| >= 0.1 V | 5 % | 10 % |
| sub, |Vds| < 0.1 V | 5 % | 10 % |

## Tables

| device | W um | L um | role | I_on uA | region | n | rms % | p95 % | worst % | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | cell | 184.9 | above, |Vds| >= 0.1 V | 173 | 0.83 | 2.31 | 4.02 | pass |
| | | | | | above, |Vds| < 0.1 V | 67 | 1.83 | 3.64 | 4.45 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 85 | 1.60 | 2.97 | 10.80 | pass |
| | | | | | sub, |Vds| < 0.1 V | 18 | 0.55 | 1.07 | 1.34 | pass |
| nfet_01v8 | 0.50 | 0.15 | cell | 220.6 | above, |Vds| >= 0.1 V | 176 | 0.81 | 2.26 | 3.92 | pass |
| | | | | | above, |Vds| < 0.1 V | 68 | 1.81 | 3.65 | 4.26 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 86 | 1.22 | 2.38 | 5.67 | pass |
| | | | | | sub, |Vds| < 0.1 V | 18 | 0.49 | 0.98 | 1.14 | pass |
| nfet_01v8 | 0.65 | 0.15 | cell | 295.3 | above, |Vds| >= 0.1 V | 181 | 0.88 | 2.42 | 4.43 | pass |
| | | | | | above, |Vds| < 0.1 V | 68 | 1.95 | 3.87 | 4.55 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 85 | 0.82 | 1.46 | 3.87 | pass |
| | | | | | sub, |Vds| < 0.1 V | 19 | 0.44 | 0.90 | 1.01 | pass |
| pfet_01v8_hvt | 0.65 | 0.15 | cell | 86.8 | above, |Vds| >= 0.1 V | 165 | 0.22 | 0.51 | 1.35 | pass |
| | | | | | above, |Vds| < 0.1 V | 60 | 0.59 | 1.19 | 2.42 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 94 | 0.92 | 1.94 | 4.22 | pass |
| | | | | | sub, |Vds| < 0.1 V | 26 | 0.35 | 0.75 | 1.37 | pass |
| pfet_01v8_hvt | 1.00 | 0.15 | cell | 134.1 | above, |Vds| >= 0.1 V | 156 | 0.23 | 0.50 | 1.23 | pass |
| | | | | | above, |Vds| < 0.1 V | 59 | 0.76 | 1.60 | 2.94 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 96 | 1.23 | 1.88 | 8.32 | pass |
| | | | | | sub, |Vds| < 0.1 V | 24 | 0.28 | 0.54 | 0.88 | pass |
| nfet_01v8 | 1.00 | 0.15 | bench | 475.6 | above, |Vds| >= 0.1 V | 179 | 1.11 | 2.99 | 5.78 | pass |
| | | | | | above, |Vds| < 0.1 V | 67 | 2.33 | 4.39 | 5.47 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 87 | 0.75 | 1.40 | 3.94 | pass |
| | | | | | sub, |Vds| < 0.1 V | 20 | 0.42 | 0.86 | 0.98 | pass |
| nfet_01v8 | 1.00 | 0.50 | bench | 219.4 | above, |Vds| >= 0.1 V | 198 | 0.43 | 1.01 | 1.97 | pass |
| | | | | | above, |Vds| < 0.1 V | 72 | 0.89 | 1.79 | 2.84 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 69 | 0.97 | 1.96 | 4.15 | pass |
| | | | | | sub, |Vds| < 0.1 V | 18 | 0.41 | 0.72 | 0.73 | pass |
| nfet_01v8 | 1.00 | 1.00 | bench | 125.2 | above, |Vds| >= 0.1 V | 206 | 0.36 | 0.76 | 2.33 | pass |
| | | | | | above, |Vds| < 0.1 V | 74 | 0.62 | 1.30 | 2.35 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 67 | 0.83 | 1.72 | 3.15 | pass |
| | | | | | sub, |Vds| < 0.1 V | 23 | 0.58 | 1.05 | 1.48 | pass |
| pfet_01v8 | 1.00 | 0.15 | bench | 183.3 | above, |Vds| >= 0.1 V | 188 | 0.50 | 0.84 | 3.19 | pass |
| | | | | | above, |Vds| < 0.1 V | 71 | 0.55 | 1.10 | 2.06 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 131 | 2.56 | 6.81 | 10.89 | pass |
| | | | | | sub, |Vds| < 0.1 V | 33 | 0.12 | 0.19 | 0.50 | pass |
| pfet_01v8 | 1.00 | 0.50 | bench | 47.3 | above, |Vds| >= 0.1 V | 138 | 0.38 | 0.81 | 2.42 | pass |
| | | | | | above, |Vds| < 0.1 V | 54 | 0.26 | 0.60 | 1.05 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 80 | 1.20 | 2.43 | 6.90 | pass |
| | | | | | sub, |Vds| < 0.1 V | 20 | 0.50 | 0.79 | 2.02 | pass |
| pfet_01v8 | 1.00 | 1.00 | bench | 23.1 | above, |Vds| >= 0.1 V | 135 | 0.44 | 0.85 | 2.78 | pass |
| | | | | | above, |Vds| < 0.1 V | 50 | 0.26 | 0.54 | 0.86 | pass |
| | | | | | sub, |Vds| >= 0.1 V | 72 | 1.98 | 4.10 | 9.75 | pass |
| | | | | | sub, |Vds| < 0.1 V | 21 | 0.22 | 0.48 | 0.49 | pass |

Worst point of each table (vg, vs, vd in V, n-type coordinates; relative error):

- nfet_01v8_w0.42_l0.15: (+0.963, +1.606, +0.514) -10.80 %; 457 leakage points
- nfet_01v8_w0.50_l0.15: (+0.454, +1.071, +0.039) +5.67 %; 452 leakage points
- nfet_01v8_w0.65_l0.15: (+1.195, -0.059, -0.080) +4.55 %; 447 leakage points
- pfet_01v8_hvt_w0.65_l0.15: (+0.474, +0.085, +1.547) -4.22 %; 455 leakage points
- pfet_01v8_hvt_w1.00_l0.15: (+0.474, +0.085, +1.547) -8.32 %; 465 leakage points
- nfet_01v8_w1.00_l0.15: (+1.609, -0.031, +0.496) +5.78 %; 447 leakage points
- nfet_01v8_w1.00_l0.50: (+0.744, +0.291, +1.410) -4.15 %; 443 leakage points
- nfet_01v8_w1.00_l1.00: (+0.406, +1.629, +0.046) -3.15 %; 430 leakage points
- pfet_01v8_w1.00_l0.15: (+0.167, +0.047, +1.372) +10.89 %; 377 leakage points
- pfet_01v8_w1.00_l0.50: (+0.483, +1.709, -0.040) +6.90 %; 508 leakage points
- pfet_01v8_w1.00_l1.00: (+1.353, +0.553, +1.641) -9.75 %; 522 leakage points
