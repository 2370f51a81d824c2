"""Layout: draw cells in Magic from their Tcl source, and check them (Magic and KLayout DRC)."""
