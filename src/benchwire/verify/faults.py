"""Planted faults: mutated netlists and Liberty texts that a check must catch by value."""
from __future__ import annotations

import re

from ..errors import BenchwireError
from ..spice.netlist import logical_lines

_L_RE = re.compile(r"(\bl\s*=\s*)([0-9.eE+-]+)(u?)", re.I)


def scale_length(netlist: str, model: str, factor: float) -> str:
    """Netlist with the channel length of every ``model`` device multiplied by ``factor``.

    Parameters
    ----------
    netlist : str
        SPICE text (continuation lines are joined first).
    model : str
        Device model name, e.g. ``sky130_fd_pr__nfet_01v8``.

    Raises
    ------
    BenchwireError
        If no device of ``model`` is found.
    """
    out, hits = [], 0
    for line in logical_lines(netlist):
        tok = line.split()
        if tok[0][0].upper() == "X" and model in tok:
            m = _L_RE.search(line)
            if not m:
                raise BenchwireError(f"device {tok[0]} of {model} has no l= parameter")
            new = float(m.group(2)) * factor
            line = line[: m.start(2)] + f"{new:.6g}" + line[m.end(2):]
            hits += 1
        out.append(line)
    if hits == 0:
        raise BenchwireError(f"no {model} device in netlist")
    return "\n".join(out) + "\n"
