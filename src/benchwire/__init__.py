"""benchwire: stage-delay and wire models for ring oscillators, characterised with ngspice."""

__version__ = "0.1.0"
