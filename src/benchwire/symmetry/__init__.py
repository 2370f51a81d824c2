"""Stage ``symmetry``: the distortion paper's harmonic and Gummel tests on kit FETs and on the device tables."""
