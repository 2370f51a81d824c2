"""Stage ``devices``: MOSFET current tables from ngspice DC sweeps, in a source-drain symmetric form."""
