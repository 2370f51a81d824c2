"""OpenSTA: Tcl templates, a strict runner and pure report parsers."""
