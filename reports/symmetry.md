# Symmetry bench

The harmonic and Gummel tests of RF Distortion Analysis with Compact MOSFET Models (Bendix, Rakers and Wagh, CICC 2004; sections "Transient Simulation" and "Gummel Symmetry Test") on the kit's BSIM4 FETs in ngspice and on benchwire's device tables.

Run: commit d50e9f374b66, 2026-12-17T18:05:41Z; kit sky130A, model files sha256 96cc7c336a493eda; ngspice-45.

## Bench

- Stated bias: |Vgs| = 1.8 V, source and bulk at 0 V, W = 1 um, L = 0.15 um; the same for kit and tables.
- Harmonic test: drain driven by A cos(theta) at zero DC, A = 160, 200, 240, 280, 320, 360, 400, 440 mV; 256 phases per period, one DC operating point per phase (quasi-static), FFT of the drain current; slopes are least-squares fits of ln|H_k| against ln A. Checked against an ngspice transient (1 MHz, 3 periods, last one linearized at T/256) at 0.32 V, and the FFT against a least-squares fit of the harmonics.
- Gummel test: Vd = V0 + Vx, Vs = V0 - Vx, V0 = 0 V, Vx from -10 to +10 mV in 0.125 mV steps; d2Id/dVx2 by central differences. At Vx = 0 a central difference is zero for any odd function (the kit's too), so the figure is the one-sided limit from 0, h, 2h, 3h, (2 f0 - 5 f1 + 4 f2 - f3)/h**2, on each side; the ratio is the larger of the two over the largest |d2Id/dVx2| in the window.
- The Gummel figure's step: it is read at h = 0.25 mV and h/2 = 0.125 mV (every other point, and every point, of the same sweep). On a smooth odd current the one-sided formula reads -h**3 times the fifth derivative at 0, so the reading falls 8-fold from h to h/2 (reading ratio h/(h/2) about 8, shown where the reading at h is at least 0.2 %); a jump of d2Id/dVx2 at 0 (a kink) reads the same at both steps (ratio 1). The converged value is each side's Richardson extrapolation, d(h/2) + (d(h/2) - d(h))/7: 0 on a smooth odd current, the jump on a kinked one. Convergence check: the converged value and the h/2 reading are both held to the bar; when one passes and the other does not, the verdict depends on the step and the figure fails as not converged.
- Precision: Gummel figures are written to 0.1 %, and below 0.2 % as the bound "< 0.2": there a table's figure is rounding in its evaluation, amplified by the second difference (moving the pfet_01v8 L = 1 um table's sweep data by 1e-12 relative moves its converged figure at |Vgs| = 1.9 V between 0.04 and 0.105 %), and its digits do not reproduce from machine to machine. The gate reads the full values.
- Acceptance (the specification): table slopes 1, 2, 3 each within 0.15; Gummel ratio at most 1 %, converged and at h/2 = 0.125 mV. The kit is reported, not gated.

## Slopes at the stated bias

| device | model | W um | sa/sb um | nrd/nrs | H1 | H2 | H3 | Gummel % at h = 0.25 mV | at h/2 = 0.125 mV | reading ratio | Gummel % converged | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | kit (BSIM4) | 1.00 | - | - | 0.898 | 2.024 | 2.103 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 1.00 | - | - | 0.919 | 1.953 | 3.005 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8 | kit (BSIM4) | 1.00 | - | - | 0.963 | 1.971 | 1.935 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8 | table | 1.00 | - | - | 0.975 | 1.971 | 3.038 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | - | - | 0.935 | 1.926 | 2.113 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | - | - | 0.952 | 1.930 | 3.053 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.26/0.68 | 0.3214/0.3214 | 0.913 | 2.008 | 2.022 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.26/0.68 | 0.3214/0.3214 | 0.932 | 1.981 | 3.021 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.26/3.37 | 0.4762/0.3214 | 0.919 | 2.021 | 2.034 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.26/3.37 | 0.4762/0.3214 | 0.936 | 2.011 | 3.045 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.27/1.115 | 0.6905/0.3452 | 0.926 | 2.035 | 2.054 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.27/1.115 | 0.6905/0.3452 | 0.941 | 2.040 | 3.069 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.27/1.965 | 0.6905/0.3452 | 0.927 | 2.035 | 2.054 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.27/1.965 | 0.6905/0.3452 | 0.941 | 2.041 | 3.070 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.81/2.82 | 0.3214/0.4762 | 0.920 | 2.014 | 2.027 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.81/2.82 | 0.3214/0.4762 | 0.937 | 1.997 | 3.028 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 0.91/2.72 | 0.4881/0.631 | 0.930 | 2.030 | 2.054 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 0.91/2.72 | 0.4881/0.631 | 0.944 | 2.028 | 3.052 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 1.36/2.27 | 0.631/0.631 | 0.934 | 2.038 | 2.066 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 1.36/2.27 | 0.631/0.631 | 0.948 | 2.027 | 2.999 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.42 | 1.59/2.04 | 0.631/0.631 | 0.934 | 2.038 | 2.066 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.42 | 1.59/2.04 | 0.631/0.631 | 0.948 | 2.027 | 2.999 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.26/0.68 | 0.2077/0.2077 | 0.907 | 2.005 | 2.036 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.26/0.68 | 0.2077/0.2077 | 0.927 | 1.964 | 3.016 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.26/0.7085 | 0.2077/0.4538 | 0.920 | 2.016 | 2.055 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.26/0.7085 | 0.2077/0.4538 | 0.937 | 1.986 | 2.993 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.265/0.695 | 0.2154/0.2154 | 0.907 | 2.006 | 2.038 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.265/0.695 | 0.2154/0.2154 | 0.928 | 1.967 | 3.015 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.265/1.555 | 0.2154/0.2154 | 0.908 | 2.006 | 2.036 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.265/1.555 | 0.2154/0.2154 | 0.928 | 1.968 | 3.016 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.27/0.8116 | 0.2231/0.6231 | 0.928 | 2.024 | 2.073 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.27/0.8116 | 0.2231/0.6231 | 0.942 | 2.007 | 3.006 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.28/1.701 | 0.2077/0.5308 | 0.924 | 2.019 | 2.061 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.28/1.701 | 0.2077/0.5308 | 0.940 | 1.994 | 2.993 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.3/0.3 | 0.2692/0.2692 | 0.913 | 2.014 | 2.050 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.3/0.3 | 0.2692/0.2692 | 0.931 | 1.983 | 3.013 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.695/1.125 | 0.2154/0.2154 | 0.909 | 2.007 | 2.033 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.695/1.125 | 0.2154/0.2154 | 0.929 | 1.971 | 3.018 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| nfet_01v8 | kit (BSIM4) | 0.65 | 0.8116/1.12 | 0.5308/0.6231 | 0.940 | 2.047 | 2.106 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| nfet_01v8 | table | 0.65 | 0.8116/1.12 | 0.5308/0.6231 | 0.952 | 2.036 | 3.050 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.26/0.68 | 0.2077/0.2077 | 0.947 | 1.920 | 2.172 | 99.4 | 99.4 | 1.0 | 99.4 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.26/0.68 | 0.2077/0.2077 | 0.960 | 1.928 | 3.056 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.26/3.37 | 0.3077/0.2077 | 0.948 | 1.930 | 2.179 | 99.7 | 99.7 | 1.0 | 99.7 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.26/3.37 | 0.3077/0.2077 | 0.960 | 1.941 | 3.056 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.27/1.115 | 0.5077/0.2231 | 0.954 | 1.947 | 2.207 | 99.9 | 99.9 | 1.0 | 99.9 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.27/1.115 | 0.5077/0.2231 | 0.964 | 1.964 | 3.055 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.27/1.545 | 0.5077/0.2231 | 0.953 | 1.947 | 2.206 | 99.9 | 99.9 | 1.0 | 99.9 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.27/1.545 | 0.5077/0.2231 | 0.964 | 1.964 | 3.055 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.81/2.82 | 0.2077/0.3077 | 0.944 | 1.927 | 2.170 | 99.8 | 99.8 | 1.0 | 99.8 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.81/2.82 | 0.2077/0.3077 | 0.958 | 1.928 | 3.049 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 0.91/2.72 | 0.3154/0.4077 | 0.948 | 1.940 | 2.200 | 99.7 | 99.7 | 1.0 | 99.7 | reported |
| pfet_01v8_hvt | table | 0.65 | 0.91/2.72 | 0.3154/0.4077 | 0.960 | 1.940 | 3.046 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 1.36/2.27 | 0.4077/0.4077 | 0.950 | 1.948 | 2.209 | 99.5 | 99.5 | 1.0 | 99.5 | reported |
| pfet_01v8_hvt | table | 0.65 | 1.36/2.27 | 0.4077/0.4077 | 0.961 | 1.950 | 3.046 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 0.65 | 1.59/2.04 | 0.4077/0.4077 | 0.950 | 1.948 | 2.209 | 99.5 | 99.5 | 1.0 | 99.5 | reported |
| pfet_01v8_hvt | table | 0.65 | 1.59/2.04 | 0.4077/0.4077 | 0.961 | 1.950 | 3.046 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.26/0.68 | 0.135/0.135 | 0.939 | 1.923 | 2.126 | 99.9 | 99.9 | 1.0 | 99.9 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.26/0.68 | 0.135/0.135 | 0.955 | 1.927 | 3.060 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.26/0.7151 | 0.135/0.295 | 0.944 | 1.934 | 2.165 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.26/0.7151 | 0.135/0.295 | 0.958 | 1.926 | 3.042 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.265/0.695 | 0.14/0.14 | 0.939 | 1.924 | 2.128 | 99.9 | 99.9 | 1.0 | 99.9 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.265/0.695 | 0.14/0.14 | 0.955 | 1.927 | 3.060 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.265/1.555 | 0.14/0.14 | 0.938 | 1.924 | 2.124 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.265/1.555 | 0.14/0.14 | 0.954 | 1.928 | 3.060 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.27/0.5411 | 0.145/0.365 | 0.946 | 1.940 | 2.186 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.27/0.5411 | 0.145/0.365 | 0.959 | 1.928 | 3.037 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.28/1.07 | 0.135/0.135 | 0.938 | 1.923 | 2.122 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.28/1.07 | 0.135/0.135 | 0.954 | 1.927 | 3.060 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.3/0.3 | 0.175/0.175 | 0.944 | 1.930 | 2.151 | 99.8 | 99.8 | 1.0 | 99.8 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.3/0.3 | 0.175/0.175 | 0.958 | 1.933 | 3.058 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.5411/0.7 | 0.135/0.365 | 0.943 | 1.940 | 2.173 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.5411/0.7 | 0.135/0.365 | 0.957 | 1.928 | 3.035 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| pfet_01v8_hvt | kit (BSIM4) | 1.00 | 0.695/1.125 | 0.14/0.14 | 0.935 | 1.925 | 2.115 | 100.0 | 100.0 | 1.0 | 100.0 | reported |
| pfet_01v8_hvt | table | 1.00 | 0.695/1.125 | 0.14/0.14 | 0.953 | 1.930 | 3.054 | < 0.2 | < 0.2 | noise | < 0.2 | pass |
| paper | BSIM4 | | | | 1 | 2 | 2 | | | | | reference |
| paper | SP (surface potential) | | | | 1 | 2 | 3 | | | | | reference |

## Scan of gate bias and length (W = 1 um)

Each cell: H1/H2/H3 slopes; Gummel % at h = 0.25 mV / at h/2 = 0.125 mV / converged.

| device | L um | model | Vg 1.2 V | Vg 1.5 V | Vg 1.6 V | Vg 1.7 V | Vg 1.8 V | Vg 1.9 V |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | kit | 0.87/1.80/2.16; 100.0/100.0/100.0 | 0.88/1.97/2.22; 100.0/100.0/100.0 | 0.88/2.00/2.19; 100.0/100.0/100.0 | 0.89/2.01/2.14; 100.0/100.0/100.0 | 0.90/2.02/2.10; 100.0/100.0/100.0 | 0.90/2.03/2.07; 100.0/100.0/100.0 |
| nfet_01v8 | 0.15 | table | 0.90/1.87/3.05; 0.3/<0.2/<0.2 | 0.91/1.87/2.98; <0.2/<0.2/<0.2 | 0.91/1.91/3.01; <0.2/<0.2/<0.2 | 0.92/1.93/3.00; <0.2/<0.2/<0.2 | 0.92/1.95/3.00; <0.2/<0.2/<0.2 | 0.92/1.98/3.01; <0.2/<0.2/<0.2 |
| pfet_01v8 | 0.15 | kit | 1.02/1.90/1.75; 100.0/100.0/100.0 | 0.98/1.93/2.09; 100.0/100.0/100.0 | 0.97/1.94/2.01; 100.0/100.0/100.0 | 0.97/1.95/1.96; 100.0/100.0/100.0 | 0.96/1.97/1.93; 100.0/100.0/100.0 | 0.96/1.99/1.91; 100.0/100.0/100.0 |
| pfet_01v8 | 0.15 | table | 1.02/1.90/2.71; 0.5/<0.2/<0.2 | 0.98/1.95/2.97; <0.2/<0.2/<0.2 | 0.98/1.96/3.01; <0.2/<0.2/<0.2 | 0.98/1.96/3.02; <0.2/<0.2/<0.2 | 0.97/1.97/3.04; <0.2/<0.2/<0.2 | 0.97/1.98/3.05; <0.2/<0.2/<0.2 |
| pfet_01v8_hvt | 0.15 | kit | 1.01/1.84/2.87; 100.0/100.0/100.0 | 0.95/1.90/2.29; 96.9/96.9/96.9 | 0.94/1.91/2.22; 98.8/98.8/98.8 | 0.94/1.91/2.16; 99.6/99.6/99.6 | 0.93/1.93/2.11; 100.0/100.0/100.0 | 0.93/1.94/2.08; 100.0/100.0/100.0 |
| pfet_01v8_hvt | 0.15 | table | 1.02/1.85/3.43; 0.5/<0.2/<0.2 | 0.96/1.91/3.00; <0.2/<0.2/<0.2 | 0.95/1.92/3.02; <0.2/<0.2/<0.2 | 0.95/1.92/3.04; <0.2/<0.2/<0.2 | 0.95/1.93/3.05; <0.2/<0.2/<0.2 | 0.95/1.94/3.06; <0.2/<0.2/<0.2 |
| nfet_01v8 | 0.50 | kit | 0.96/1.94/1.95; 98.6/98.5/98.5 | 0.95/1.96/1.91; 100.0/100.0/100.0 | 0.95/1.97/1.89; 100.0/100.0/100.0 | 0.95/1.98/1.88; 100.0/100.0/100.0 | 0.95/1.99/1.87; 100.0/100.0/100.0 | 0.95/2.00/1.86; 100.0/100.0/100.0 |
| nfet_01v8 | 0.50 | table | 0.97/1.95/2.72; 0.2/<0.2/<0.2 | 0.97/1.98/3.04; <0.2/<0.2/<0.2 | 0.97/1.97/3.21; <0.2/<0.2/<0.2 | 0.97/1.97/3.15; <0.2/<0.2/<0.2 | 0.97/1.98/3.01; <0.2/<0.2/<0.2 | 0.97/1.99/3.13; <0.2/<0.2/<0.2 |
| nfet_01v8 | 1.00 | kit | 0.98/1.95/2.17; 93.1/93.1/93.1 | 0.97/1.96/1.98; 100.0/100.0/100.0 | 0.96/1.96/1.96; 100.0/100.0/100.0 | 0.96/1.97/1.94; 100.0/100.0/100.0 | 0.96/1.97/1.93; 100.0/100.0/100.0 | 0.96/1.98/1.92; 100.0/100.0/100.0 |
| nfet_01v8 | 1.00 | table | 0.99/1.95/2.66; <0.2/<0.2/<0.2 | 0.98/1.97/3.09; <0.2/<0.2/<0.2 | 0.98/1.97/3.09; <0.2/<0.2/<0.2 | 0.97/1.97/3.09; <0.2/<0.2/<0.2 | 0.97/1.96/3.23; <0.2/<0.2/<0.2 | 0.97/1.96/3.09; <0.2/<0.2/<0.2 |
| pfet_01v8 | 0.50 | kit | 1.10/1.91/2.70; 100.0/100.0/100.0 | 1.01/1.99/2.19; 100.0/100.0/100.0 | 1.01/1.99/2.32; 100.0/100.0/100.0 | 1.00/2.00/2.81; 97.9/97.8/97.8 | 1.00/2.00/2.19; 73.5/73.2/73.2 | 1.00/2.01/-0.51; 100.0/100.0/100.0 |
| pfet_01v8 | 0.50 | table | 1.09/1.90/2.85; 0.5/<0.2/<0.2 | 1.01/1.99/3.89; <0.2/<0.2/<0.2 | 1.01/2.01/3.80; <0.2/<0.2/<0.2 | 1.00/2.01/4.14; <0.2/<0.2/<0.2 | 1.00/2.01/5.51; <0.2/<0.2/<0.2 | 1.00/2.01/-1.64; <0.2/<0.2/<0.2 |
| pfet_01v8 | 1.00 | kit | 1.14/1.89/2.58; 100.0/100.0/100.0 | 1.02/1.97/2.28; 100.0/100.0/100.0 | 1.01/1.98/2.56; 100.0/100.0/100.0 | 1.00/1.98/6.35; 90.8/90.7/90.7 | 1.00/1.98/-0.35; 100.0/100.0/100.0 | 0.99/1.99/1.17; 100.0/100.0/100.0 |
| pfet_01v8 | 1.00 | table | 1.13/1.88/2.64; 0.5/<0.2/<0.2 | 1.02/1.97/3.77; <0.2/<0.2/<0.2 | 1.01/1.99/3.49; <0.2/<0.2/<0.2 | 1.00/1.99/3.48; <0.2/<0.2/<0.2 | 1.00/1.99/1.35; <0.2/<0.2/<0.2 | 1.00/1.99/2.83; <0.2/<0.2/<0.2 |

## Where the tables meet the acceptance (scan)

Per device and length, the |Vgs| of the scan (1.2, 1.5, 1.6, 1.7, 1.8, 1.9 V) at which the table's slopes are each within 0.15 and its Gummel figure is inside 1 %, and what misses elsewhere (slopes to 3 decimals, the kit's beside).

| device | L um | met at \|Vgs\| (V) | missed |
|---|---|---|---|
| nfet_01v8 | 0.15 | 1.2 to 1.9 | - |
| pfet_01v8 | 0.15 | 1.5 to 1.9 | 1.2 V: H3 2.713 (kit 1.75) |
| pfet_01v8_hvt | 0.15 | 1.5 to 1.9 | 1.2 V: H3 3.427 (kit 2.87) |
| nfet_01v8 | 0.50 | 1.5, 1.7 to 1.9 | 1.2 V: H3 2.723 (kit 1.95); 1.6 V: H3 3.207 (kit 1.89) |
| nfet_01v8 | 1.00 | 1.5 to 1.7, 1.9 | 1.2 V: H3 2.664 (kit 2.17); 1.8 V: H3 3.234 (kit 1.93) |
| pfet_01v8 | 0.50 | none | 1.2 V: H3 2.849 (kit 2.70); 1.5 V: H3 3.891 (kit 2.19); 1.6 V: H3 3.796 (kit 2.32); 1.7 V: H3 4.136 (kit 2.81); 1.8 V: H3 5.512 (kit 2.19); 1.9 V: H3 -1.636 (kit -0.51) |
| pfet_01v8 | 1.00 | none | 1.2 V: H3 2.638 (kit 2.58); 1.5 V: H3 3.770 (kit 2.28); 1.6 V: H3 3.488 (kit 2.56); 1.7 V: H3 3.480 (kit 6.35); 1.8 V: H3 1.347 (kit -0.35); 1.9 V: H3 2.826 (kit 1.17) |

Where the drain current's cubic coefficient passes through zero (the longer pfets at high gate bias), the third harmonic is a small remainder of higher orders and no power law: its fitted slope there means nothing, for the kit as for the table. At |Vgs| = 1.2 V the largest amplitudes reach saturation and the second and third harmonics bend, the kit's as well.

## Independent checks

- nfet_01v8_w1.00_l0.15: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.003 % (bar 1 %) (ok)
- nfet_01v8_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.00378/0.00378 S/V at 0.25 mV, -0.00378/0.00378 S/V at 0.125 mV against the sweep -0.00378/0.00378, -0.00378/0.00378 S/V: < 0.2 % of the maximum (bar 2 %) (ok)
- nfet_01v8_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits < 0.2 % against < 0.2 % converged from one-sided differences (ok)
- pfet_01v8_w1.00_l0.15: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.006 % (bar 1 %) (ok)
- pfet_01v8_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.00033/0.00033 S/V at 0.25 mV, -0.00033/0.00033 S/V at 0.125 mV against the sweep -0.00033/0.00033, -0.00033/0.00033 S/V: < 0.2 % of the maximum (bar 2 %) (ok)
- pfet_01v8_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits < 0.2 % against < 0.2 % converged from one-sided differences (ok)
- pfet_01v8_hvt_w1.00_l0.15: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15: quasi-static against transient harmonics at 0.32 V, 1 MHz: worst 0.002 % (bar 1 %) (ok)
- pfet_01v8_hvt_w1.00_l0.15: kit d2Id/dVx2 at 0+/0- from operating points -0.000402/0.000402 S/V at 0.25 mV, -0.000402/0.000402 S/V at 0.125 mV against the sweep -0.000402/0.000402, -0.000402/0.000402 S/V: < 0.2 % of the maximum (bar 2 %) (ok)
- pfet_01v8_hvt_w1.00_l0.15: table Gummel ratio by one-sided polynomial fits < 0.2 % against < 0.2 % converged from one-sided differences (ok)
- nfet_01v8_w1.00_l0.50: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w1.00_l1.00: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l0.50: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_w1.00_l1.00: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.26_sb0.68_nrd0.3214_nrs0.3214: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.26_sb3.37_nrd0.4762_nrs0.3214: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.27_sb1.115_nrd0.6905_nrs0.3452: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.27_sb1.965_nrd0.6905_nrs0.3452: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.81_sb2.82_nrd0.3214_nrs0.4762: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa0.91_sb2.72_nrd0.4881_nrs0.631: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa1.36_sb2.27_nrd0.631_nrs0.631: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.42_l0.15_sa1.59_sb2.04_nrd0.631_nrs0.631: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.26_sb0.7085_nrd0.2077_nrs0.4538: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.265_sb0.695_nrd0.2154_nrs0.2154: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.265_sb1.555_nrd0.2154_nrs0.2154: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.27_sb0.8116_nrd0.2231_nrs0.6231: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.28_sb1.7006_nrd0.2077_nrs0.5308: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.3_sb0.3_nrd0.2692_nrs0.2692: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.695_sb1.125_nrd0.2154_nrs0.2154: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- nfet_01v8_w0.65_l0.15_sa0.8116_sb1.12_nrd0.5308_nrs0.6231: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb0.68_nrd0.2077_nrs0.2077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.26_sb3.37_nrd0.3077_nrs0.2077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.115_nrd0.5077_nrs0.2231: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.27_sb1.545_nrd0.5077_nrs0.2231: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.81_sb2.82_nrd0.2077_nrs0.3077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa0.91_sb2.72_nrd0.3154_nrs0.4077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa1.36_sb2.27_nrd0.4077_nrs0.4077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w0.65_l0.15_sa1.59_sb2.04_nrd0.4077_nrs0.4077: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.68_nrd0.135_nrs0.135: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.26_sb0.7151_nrd0.135_nrs0.295: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb0.695_nrd0.14_nrs0.14: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.265_sb1.555_nrd0.14_nrs0.14: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.27_sb0.5411_nrd0.145_nrs0.365: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.28_sb1.0698_nrd0.135_nrs0.135: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.3_sb0.3_nrd0.175_nrs0.175: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.5411_sb0.7_nrd0.135_nrs0.365: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)
- pfet_01v8_hvt_w1.00_l0.15_sa0.695_sb1.125_nrd0.14_nrs0.14: FFT against least-squares harmonics, worst < 1e-09 relative (bar 1e-06) (ok)

## Verdict

- acceptance: all tables pass at the stated bias

## Figures

![symmetry_harmonics_nfet_01v8.png](symmetry_harmonics_nfet_01v8.png)
![symmetry_gummel_nfet_01v8.png](symmetry_gummel_nfet_01v8.png)
![symmetry_harmonics_pfet_01v8.png](symmetry_harmonics_pfet_01v8.png)
![symmetry_gummel_pfet_01v8.png](symmetry_gummel_pfet_01v8.png)
