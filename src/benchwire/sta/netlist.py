"""Structural Verilog for OpenSTA: rings and chains of one inverting cell.

OpenSTA cannot time a closed ring: it finds the combinational loop when it
levelises the graph and silently disables one cell arc (``report_disabled_edges``
lists it as ``loop``; ``check_setup -loops`` warns ``There is 1 combinational
loop in the design``), and the SDF it writes then carries a zero IOPATH delay
for that cell. ``set_disable_timing`` on a cell arc, on a pin or on the closing
net does not remove the warning. benchwire therefore times the *opened* ring:
the closing net is cut into an input port ``ring_in`` (stage 0's input) and an
output port ``ring_out`` (the last stage's output), and the last stage also
drives one extra load instance of the cell so that every stage sees exactly
one input pin of the cell, as in the ring. The loop closure becomes a boundary
condition: the input transition at ``ring_in`` is made equal to the slew at
``ring_out`` (see :mod:`benchwire.ring.predict`).
"""
from __future__ import annotations

import re

_ID_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def _check_id(kind: str, name: str) -> str:
    if not _ID_RE.match(name):
        raise ValueError(f"{kind} {name!r} is not a plain Verilog identifier")
    return name


def _inst(cell: str, inst: str, in_pin: str, in_net: str, out_pin: str, out_net: str) -> str:
    return f"  {cell} {inst} (.{in_pin}({in_net}), .{out_pin}({out_net}));"


def ring_open_verilog(
    cell: str, stages: int, top: str | None = None, in_pin: str = "A", out_pin: str = "Y"
) -> str:
    """Verilog of an N-stage ring opened at the net from the last stage to stage 0.

    Parameters
    ----------
    cell : str
        Inverting single-input cell, e.g. ``"bw_inv_1"``.
    stages : int
        Number of stages N (odd, at least 3).
    top : str, optional
        Module name; ``ring<N>_open`` by default.
    in_pin, out_pin : str
        Cell input and output pin names.

    Returns
    -------
    str
        Module with ports ``ring_in``, ``ring_out``; instances ``x0`` .. ``x<N-1>``
        and the load instance ``xload`` on ``ring_out``.
    """
    _check_stages(stages)
    for kind, name in (("cell", cell), ("pin", in_pin), ("pin", out_pin)):
        _check_id(kind, name)
    top = _check_id("module", top or f"ring{stages}_open")
    nets = ["ring_in"] + [f"n{i}" for i in range(1, stages)] + ["ring_out"]
    lines = [
        f"// {stages}-stage ring of {cell}, opened at ring_out -> ring_in (written by benchwire)",
        f"module {top} (ring_in, ring_out);",
        "  input ring_in;",
        "  output ring_out;",
    ]
    if stages > 1:
        lines.append("  wire " + ", ".join(nets[1:-1]) + ";")
    lines.append("  wire load_y;")
    for i in range(stages):
        lines.append(_inst(cell, f"x{i}", in_pin, nets[i], out_pin, nets[i + 1]))
    lines.append(_inst(cell, "xload", in_pin, "ring_out", out_pin, "load_y"))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def ring_closed_verilog(
    cell: str, stages: int, top: str | None = None, in_pin: str = "A", out_pin: str = "Y"
) -> str:
    """Verilog of a closed N-stage ring (nets ``n0`` .. ``n<N-1>``; stage i drives n(i+1 mod N)).

    OpenSTA reads it but warns about the combinational loop in ``check_setup``.
    """
    _check_stages(stages)
    for kind, name in (("cell", cell), ("pin", in_pin), ("pin", out_pin)):
        _check_id(kind, name)
    top = _check_id("module", top or f"ring{stages}")
    nets = [f"n{i}" for i in range(stages)]
    lines = [
        f"// {stages}-stage closed ring of {cell} (written by benchwire)",
        f"module {top} ();",
        "  wire " + ", ".join(nets) + ";",
    ]
    for i in range(stages):
        lines.append(_inst(cell, f"x{i}", in_pin, nets[i], out_pin, nets[(i + 1) % stages]))
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _check_stages(stages: int) -> None:
    if not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring of inverters needs an odd number of stages >= 3, not {stages!r}")
