# Test shapes for the layout-dependent device parameters (tests/test_lod.py): five nfets
# (no wells, not a cell of the library), each with labelled nets; coordinates in um.
# Expected values are worked out by hand in the test.

proc net {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.1um 0 0 0 c $layer
}

# 1. unequal sides: W 0.50, L 0.15; diffusion 0.30 left of the gate, 0.55 right
bw_rect ndiff 0.00 0.00 1.00 0.50
bw_rect nmos 0.30 0.00 0.45 0.50
bw_rect poly 0.30 -0.13 0.45 0.00
bw_rect poly 0.30 0.50 0.45 0.63
bw_rect ndiffc 0.04 0.165 0.21 0.335
bw_rect ndiffc 0.75 0.165 0.92 0.335
net G1 poly 0.30 0.50 0.45 0.63
net S1 ndiffc 0.04 0.165 0.21 0.335
net D1 ndiffc 0.75 0.165 0.92 0.335

# 2. two-transistor stack: W 0.42; gates at 0.30 and 0.72, no contact between them
bw_rect ndiff 0.00 2.00 1.25 2.42
bw_rect nmos 0.30 2.00 0.45 2.42
bw_rect nmos 0.72 2.00 0.87 2.42
bw_rect poly 0.30 1.87 0.45 2.00
bw_rect poly 0.30 2.42 0.45 2.55
bw_rect poly 0.72 1.87 0.87 2.00
bw_rect poly 0.72 2.42 0.87 2.55
bw_rect ndiffc 0.04 2.125 0.21 2.295
bw_rect ndiffc 1.04 2.125 1.21 2.295
net G2A poly 0.30 2.42 0.45 2.55
net G2B poly 0.72 2.42 0.87 2.55
net S2 ndiffc 0.04 2.125 0.21 2.295
net D2 ndiffc 1.04 2.125 1.21 2.295

# 3. two fingers: W 0.50; gates at 0.30 and 0.85 joined below, drain in the middle,
#    the two outer sources joined by local interconnect above
bw_rect ndiff 0.00 4.00 1.30 4.50
bw_rect nmos 0.30 4.00 0.45 4.50
bw_rect nmos 0.85 4.00 1.00 4.50
bw_rect poly 0.30 3.72 1.00 3.87
bw_rect poly 0.30 3.87 0.45 4.00
bw_rect poly 0.85 3.87 1.00 4.00
bw_rect poly 0.30 4.50 0.45 4.63
bw_rect poly 0.85 4.50 1.00 4.63
bw_rect ndiffc 0.04 4.165 0.21 4.335
bw_rect ndiffc 0.565 4.165 0.735 4.335
bw_rect ndiffc 1.09 4.165 1.26 4.335
bw_rect locali 0.04 4.165 0.21 4.90
bw_rect locali 1.09 4.165 1.26 4.90
bw_rect locali 0.04 4.73 1.26 4.90
net G3 poly 0.30 3.72 1.00 3.87
net S3 locali 0.04 4.73 1.26 4.90
net D3 ndiffc 0.565 4.165 0.735 4.335

# 4. notched diffusion: W 0.60; left of the gate the lower half runs 0.80 to the edge,
#    the upper half 0.20 (the notch); right of the gate 0.25
bw_rect ndiff 0.00 6.00 0.60 6.30
bw_rect ndiff 0.60 6.00 1.20 6.60
bw_rect nmos 0.80 6.00 0.95 6.60
bw_rect poly 0.80 5.87 0.95 6.00
bw_rect poly 0.80 6.60 0.95 6.73
bw_rect ndiffc 0.04 6.065 0.21 6.235
bw_rect ndiffc 1.00 6.215 1.17 6.385
net G4 poly 0.80 6.60 0.95 6.73
net S4 ndiffc 0.04 6.065 0.21 6.235
net D4 ndiffc 1.00 6.215 1.17 6.385

# 5. channel along y: W 0.50 (across x), L 0.15; 0.35 below the gate, 0.40 above
bw_rect ndiff 3.00 0.00 3.50 0.90
bw_rect nmos 3.00 0.35 3.50 0.50
bw_rect poly 2.87 0.35 3.00 0.50
bw_rect poly 3.50 0.35 3.63 0.50
bw_rect ndiffc 3.165 0.04 3.335 0.21
bw_rect ndiffc 3.165 0.69 3.335 0.86
net G5 poly 3.50 0.35 3.63 0.50
net S5 ndiffc 3.165 0.04 3.335 0.21
net D5 ndiffc 3.165 0.69 3.335 0.86
