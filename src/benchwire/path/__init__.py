"""Whole-path check: a chain of mixed cells timed by OpenSTA and by ngspice."""
