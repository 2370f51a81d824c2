"""Verification: Liberty tables against direct ngspice runs and against the kit's peer tables."""
