"""Ring oscillators: ngspice reference frequency and the OpenSTA prediction."""
