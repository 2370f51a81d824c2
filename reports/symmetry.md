# Symmetry bench

The distortion paper's harmonic and Gummel tests (Bendix et al., CICC 2004) on the kit's BSIM4 FETs in ngspice and on benchwire's device tables.

Run: commit 46a389c19eea, 2026-12-17T03:04:33Z; kit sky130A, model files sha256 3fc93253d0ff510d; ngspice-45.

## Bench

- Stated bias: |Vgs| = 1.8 V, source and bulk at 0 V, W = 1 um, L = 0.15 um; the same for kit and tables.
- Harmonic test: drain driven by A cos(theta) at zero DC, A = 160, 200, 240, 280, 320, 360, 400, 440 mV; 256 phases per period, one DC operating point per phase (quasi-static), FFT of the drain current; slopes are least-squares fits of ln|H_k| against ln A. Checked against an ngspice transient (1 MHz, 3 periods, last one linearized at T/256) at 0.32 V, and the FFT against a least-squares fit of the harmonics.
- Gummel test: Vd = V0 + Vx, Vs = V0 - Vx, V0 = 0 V, Vx from -10 to +10 mV in 0.25 mV steps; d2Id/dVx2 by central differences. At Vx = 0 a central difference is zero for any odd function (the kit's too), so the figure is the one-sided limit from 0, h, 2h, 3h, (2 f0 - 5 f1 + 4 f2 - f3)/h**2, on each side; the ratio is the larger of the two over the largest |d2Id/dVx2| in the window.
- Acceptance (users): table slopes 1, 2, 3 each within 0.15; Gummel ratio at most 1 %. The kit is reported, not gated.

## Slopes at the stated bias

| device | model | W um | H1 | H2 | H3 | Gummel % | verdict |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | kit (BSIM4) | 1.00 | 0.899 | 2.023 | 2.099 | 100.00 | reported |
| nfet_01v8 | table | 1.00 | 0.920 | 1.954 | 3.005 | 0.00 | pass |
| nfet_01v8 | fault (mirrored) | 1.00 | 0.899 | 2.027 | 2.092 | 100.00 | caught |
| pfet_01v8 | kit (BSIM4) | 1.00 | 0.963 | 1.971 | 1.934 | 100.00 | reported |
| pfet_01v8 | table | 1.00 | 0.975 | 1.971 | 3.039 | 0.00 | pass |
| pfet_01v8 | fault (mirrored) | 1.00 | 0.964 | 1.975 | 1.907 | 100.00 | caught |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.935 | 1.926 | 2.113 | 100.00 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.953 | 1.930 | 3.054 | 0.00 | pass |
| pfet_01v8_hvt | fault (mirrored) | 1.00 | 0.936 | 1.930 | 2.100 | 100.00 | caught |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.915 | 2.010 | 2.017 | 100.00 | reported |
| nfet_01v8 | table | 0.42 | 0.934 | 1.992 | 3.036 | 0.00 | pass |
| nfet_01v8 | kit (BSIM4) | 0.50 | 0.915 | 2.004 | 2.007 | 100.00 | reported |
| nfet_01v8 | table | 0.50 | 0.934 | 1.985 | 3.040 | 0.00 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.910 | 2.006 | 2.028 | 100.00 | reported |
| nfet_01v8 | table | 0.65 | 0.930 | 1.973 | 3.020 | 0.00 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.943 | 1.923 | 2.158 | 99.59 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.957 | 1.930 | 3.056 | 0.00 | pass |
| paper | BSIM4 | | 1 | 2 | 2 | | reference |
| paper | SP (surface potential) | | 1 | 2 | 3 | | reference |

## Scan of gate bias and length (W = 1 um)

| device | L um | model | Vg 1.2 V H1/H2/H3, Gummel % | Vg 1.5 V H1/H2/H3, Gummel % | Vg 1.7 V H1/H2/H3, Gummel % | Vg 1.8 V H1/H2/H3, Gummel % | Vg 1.9 V H1/H2/H3, Gummel % |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | kit | 0.87/1.80/2.16, 100.0 | 0.88/1.97/2.22, 100.0 | 0.89/2.01/2.14, 100.0 | 0.90/2.02/2.10, 100.0 | 0.90/2.03/2.06, 100.0 |
| nfet_01v8 | 0.15 | table | 0.90/1.87/3.05, 0.3 | 0.91/1.87/2.98, 0.0 | 0.92/1.93/3.00, 0.0 | 0.92/1.95/3.01, 0.0 | 0.92/1.98/3.01, 0.0 |
| pfet_01v8 | 0.15 | kit | 1.02/1.90/1.74, 100.0 | 0.98/1.93/2.09, 100.0 | 0.97/1.95/1.96, 100.0 | 0.96/1.97/1.93, 100.0 | 0.96/1.99/1.91, 100.0 |
| pfet_01v8 | 0.15 | table | 1.02/1.91/2.73, 0.5 | 0.98/1.95/2.97, 0.0 | 0.98/1.96/3.02, 0.0 | 0.97/1.97/3.04, 0.0 | 0.97/1.98/3.05, 0.0 |
| pfet_01v8_hvt | 0.15 | kit | 1.01/1.84/2.82, 100.0 | 0.95/1.90/2.29, 96.9 | 0.94/1.91/2.16, 99.6 | 0.94/1.93/2.11, 100.0 | 0.93/1.94/2.08, 100.0 |
| pfet_01v8_hvt | 0.15 | table | 1.02/1.85/3.40, 0.5 | 0.96/1.91/3.00, 0.0 | 0.95/1.92/3.04, 0.0 | 0.95/1.93/3.05, 0.0 | 0.95/1.94/3.06, 0.0 |
| nfet_01v8 | 0.50 | kit | 0.96/1.94/1.95, 98.5 | 0.95/1.96/1.91, 100.0 | 0.95/1.98/1.88, 100.0 | 0.95/1.99/1.87, 100.0 | 0.95/2.00/1.86, 100.0 |
| nfet_01v8 | 0.50 | table | 0.97/1.95/2.72, 0.2 | 0.97/1.98/3.04, 0.0 | 0.97/1.97/3.15, 0.0 | 0.97/1.98/3.01, 0.0 | 0.97/1.99/3.13, 0.0 |
| nfet_01v8 | 1.00 | kit | 0.98/1.95/2.17, 93.0 | 0.97/1.96/1.98, 100.0 | 0.96/1.97/1.94, 100.0 | 0.96/1.97/1.93, 100.0 | 0.96/1.98/1.92, 100.0 |
| nfet_01v8 | 1.00 | table | 0.99/1.95/2.66, 0.1 | 0.98/1.97/3.09, 0.0 | 0.97/1.97/3.09, 0.0 | 0.97/1.96/3.23, 0.0 | 0.97/1.96/3.09, 0.0 |
| pfet_01v8 | 0.50 | kit | 1.09/1.91/2.69, 100.0 | 1.01/1.99/2.19, 100.0 | 1.00/2.00/2.83, 97.8 | 1.00/2.00/2.05, 70.0 | 1.00/2.01/-0.74, 100.0 |
| pfet_01v8 | 0.50 | table | 1.09/1.91/2.84, 0.5 | 1.01/1.99/3.89, 0.0 | 1.00/2.01/4.15, 0.0 | 1.00/2.01/5.39, 0.0 | 1.00/2.01/-1.05, 0.0 |
| pfet_01v8 | 1.00 | kit | 1.13/1.89/2.57, 100.0 | 1.02/1.97/2.28, 100.0 | 1.00/1.98/6.34, 90.4 | 1.00/1.98/-0.32, 100.0 | 0.99/1.99/1.17, 100.0 |
| pfet_01v8 | 1.00 | table | 1.13/1.88/2.63, 0.5 | 1.02/1.97/3.77, 0.0 | 1.00/1.99/3.48, 0.0 | 1.00/1.99/1.40, 0.0 | 1.00/1.99/2.82, 0.0 |

Where the drain current's cubic coefficient passes through zero (the longer pfets at high gate bias), the third harmonic is a small remainder of higher orders and no power law: its fitted slope there means nothing, for the kit as for the table. At |Vgs| = 1.2 V the largest amplitudes reach saturation and the second and third harmonics bend, the kit's as well.

## Independent checks

- nfet_01v8_w1.00_l0.15: FFT against least-squares harmonics, worst 2.8e-14 relative (bar 1e-06) (ok)
- nfet_01v8_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.003 % (bar 1 %) (ok)
- nfet_01v8_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.003746/0.003746 S/V against the sweep -0.003746/0.003746 S/V: 0.00 % of the maximum (bar 2 %) (ok)
- nfet_01v8_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits 0.00 % against 0.00 % by one-sided differences (ok)
- nfet_01v8_w1.00_l0.15: fault Gummel ratio by one-sided polynomial fits 100.00 % against 100.00 % by one-sided differences (ok)
- pfet_01v8_w1.00_l0.15: FFT against least-squares harmonics, worst 1.2e-13 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.008 % (bar 1 %) (ok)
- pfet_01v8_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.0003286/0.0003286 S/V against the sweep -0.0003286/0.0003286 S/V: 0.00 % of the maximum (bar 2 %) (ok)
- pfet_01v8_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits 0.00 % against 0.00 % by one-sided differences (ok)
- pfet_01v8_w1.00_l0.15: fault Gummel ratio by one-sided polynomial fits 100.00 % against 100.00 % by one-sided differences (ok)
- pfet_01v8_hvt_w1.00_l0.15: FFT against least-squares harmonics, worst 1.9e-13 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.004 % (bar 1 %) (ok)
- pfet_01v8_hvt_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.0003996/0.0003996 S/V against the sweep -0.0003996/0.0003996 S/V: 0.00 % of the maximum (bar 2 %) (ok)
- pfet_01v8_hvt_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits 0.00 % against 0.00 % by one-sided differences (ok)
- pfet_01v8_hvt_w1.00_l0.15: fault Gummel ratio by one-sided polynomial fits 100.00 % against 100.00 % by one-sided differences (ok)
- nfet_01v8_w1.00_l0.50: FFT against least-squares harmonics, worst 7.8e-14 relative (bar 1e-06) (ok)
- nfet_01v8_w1.00_l1.00: FFT against least-squares harmonics, worst 1.6e-13 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l0.50: FFT against least-squares harmonics, worst 7.3e-12 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l1.00: FFT against least-squares harmonics, worst 8.5e-12 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15: FFT against least-squares harmonics, worst 1.8e-14 relative (bar 1e-06) (ok)
- nfet_01v8_w0.50_l0.15: FFT against least-squares harmonics, worst 1.3e-14 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15: FFT against least-squares harmonics, worst 3.5e-14 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15: FFT against least-squares harmonics, worst 2.0e-14 relative (bar 1e-06) (ok)

## Verdict

- acceptance: all tables pass at the stated bias
- planted fault (mirrored forward sweep): caught on every device

## Figures

![symmetry_harmonics_nfet_01v8.png](symmetry_harmonics_nfet_01v8.png)
![symmetry_gummel_nfet_01v8.png](symmetry_gummel_nfet_01v8.png)
![symmetry_harmonics_pfet_01v8.png](symmetry_harmonics_pfet_01v8.png)
![symmetry_gummel_pfet_01v8.png](symmetry_gummel_pfet_01v8.png)
