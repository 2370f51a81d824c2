"""Small readers of SPICE netlists: subcircuit port lists."""
from __future__ import annotations

from pathlib import Path

from ..errors import SpiceError
from ..fsutil import read_text


def logical_lines(text: str) -> list[str]:
    """Join ``+`` continuation lines and drop comments."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(path: Path, name: str) -> list[str]:
    """Port names of subcircuit ``name`` in ``path``, in order.

    Raises
    ------
    BenchwireError
        Naming the file when it is unreadable or not text (SpiceError when it
        has no such subcircuit).
    """
    return subckt_ports_in(read_text(path, "netlist"), name, str(path))


def subckt_ports_in(text: str, name: str, source: str) -> list[str]:
    """Port names of ``.subckt name`` in netlist ``text``; errors name ``source``."""
    for line in logical_lines(text):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == name:
            return [t for t in tok[2:] if "=" not in t]
    raise SpiceError(f"{source}: no .subckt {name}")
