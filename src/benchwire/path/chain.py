"""The timed chain: stages, tie-offs and fanout loads, and its structural Verilog for OpenSTA.

One description serves both tools: :func:`chain_verilog` writes it for OpenSTA
(tie-offs as ``1'b1``/``1'b0`` constants) and :mod:`benchwire.path.spice`
builds the ngspice instances from it (tie-offs to the supply and to ground).
Stage ``i`` (instance ``x<i>``) drives net ``i + 1``; net 0 is the input
port, net N the output port. Each net ``k`` >= 1 also drives ``fanout`` extra
input pins of the load cell (instances ``l<k>_<j>``, outputs left open).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

from ..cells import Cell, get_cell
from ..errors import BenchwireError
from ..logic import parse_function

_ID_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


@dataclass(frozen=True)
class Stage:
    """One cell of the chain.

    Attributes
    ----------
    cell : str
        Cell name.
    ties : tuple of (str, int)
        Side inputs tied to a constant (pin, 0 or 1); the one remaining input is on the path.
    fanout : int
        Extra input pins of the chain's load cell on this stage's output net (count).
    """

    cell: str
    ties: tuple[tuple[str, int], ...] = ()
    fanout: int = 0


@dataclass(frozen=True)
class Chain:
    """A chain of stages from ``in_port`` to ``out_port``.

    Attributes
    ----------
    stages : tuple of Stage
    load_cell : str
        Cell whose input pin is each fanout load.
    top : str
        Verilog module name.
    in_port, out_port : str
        Port names (also the ngspice node names).
    """

    stages: tuple[Stage, ...]
    load_cell: str = "bw_inv_1"
    top: str = "path6"
    in_port: str = "path_in"
    out_port: str = "path_out"

    def net(self, k: int) -> str:
        """Name of net ``k`` (0 is the input port, N the output port)."""
        if k == 0:
            return self.in_port
        if k == len(self.stages):
            return self.out_port
        return f"n{k}"

    def loads(self) -> list[tuple[str, int]]:
        """(load instance name, net index) of every fanout load, in net order."""
        return [(f"l{i + 1}_{j}", i + 1) for i, s in enumerate(self.stages) for j in range(s.fanout)]

    @property
    def cells(self) -> list[str]:
        """Every distinct cell the chain and its loads use, in first-use order."""
        names = [s.cell for s in self.stages] + ([self.load_cell] if self.loads() else [])
        return list(dict.fromkeys(names))


#: The chain benchwire times: six stages mixing every cell, loads as stated per net.
#: in -> bw_inv_1 -> bw_nand2_1 (B high) -> bw_nor2_1 (B low) -> bw_inv_4 -> bw_buf_1 -> bw_inv_2 -> out;
#: extra bw_inv_1 input pins: 1 on n1, 2 on n2, 1 on n3, 2 on n4, 1 on n5, none on out.
CHAIN = Chain(stages=(
    Stage("bw_inv_1", fanout=1),
    Stage("bw_nand2_1", ties=(("B", 1),), fanout=2),
    Stage("bw_nor2_1", ties=(("B", 0),), fanout=1),
    Stage("bw_inv_4", fanout=2),
    Stage("bw_buf_1", fanout=1),
    Stage("bw_inv_2", fanout=0),
))


@dataclass(frozen=True)
class Resolved:
    """A stage with its cell and the pins on the path.

    Attributes
    ----------
    inst : str
        Instance name ``x<i>``.
    cell : Cell
    in_pin, out_pin : str
        The input on the path and the output.
    ties : dict
        Tied input pin -> 0 or 1.
    inverting : bool
        True when the output falls as the path input rises (with the ties applied).
    """

    inst: str
    cell: Cell
    in_pin: str
    out_pin: str
    ties: dict
    inverting: bool


def resolve(chain: Chain) -> list[Resolved]:
    """Check the chain against the cells' declared logic and resolve each stage's pins.

    Raises
    ------
    BenchwireError
        Naming the stage when a cell is unknown, has more than one output, a
        tie names no input of the cell or is not 0/1, not exactly one input is
        left free, or the ties block the path (the output does not follow the
        free input); or when a name is not a plain identifier.
    """
    for name in (chain.top, chain.in_port, chain.out_port, chain.load_cell):
        if not _ID_RE.match(name):
            raise BenchwireError(f"path chain: {name!r} is not a plain identifier")
    if not chain.stages:
        raise BenchwireError("path chain: no stages")
    load = get_cell(chain.load_cell)
    if len(load.inputs) != 1:
        raise BenchwireError(f"path chain: load cell {load.name} must have one input")
    out = []
    for i, st in enumerate(chain.stages):
        where = f"path chain stage x{i} ({st.cell})"
        cell = get_cell(st.cell)
        if len(cell.outputs) != 1 or not cell.outputs[0].function:
            raise BenchwireError(f"{where}: needs one output with a function")
        if st.fanout < 0:
            raise BenchwireError(f"{where}: fanout {st.fanout} is negative")
        inputs = [p.name for p in cell.inputs]
        ties = dict(st.ties)
        bad = [p for p in ties if p not in inputs]
        if bad or any(v not in (0, 1) for v in ties.values()):
            raise BenchwireError(f"{where}: ties {st.ties} must set inputs of {', '.join(inputs)} to 0 or 1")
        free = [p for p in inputs if p not in ties]
        if len(free) != 1:
            raise BenchwireError(f"{where}: {len(free)} inputs left free ({', '.join(free)}); needs exactly one")
        f = parse_function(cell.outputs[0].function)
        lo, hi = f.eval({**ties, free[0]: 0}), f.eval({**ties, free[0]: 1})
        if lo == hi:
            raise BenchwireError(f"{where}: ties {st.ties} hold the output at {lo}; the path is blocked")
        out.append(Resolved(f"x{i}", cell, free[0], cell.outputs[0].name, ties, hi < lo))
    return out


def inverting(chain: Chain) -> bool:
    """True when the chain's output edge is opposite to its input edge."""
    return sum(r.inverting for r in resolve(chain)) % 2 == 1


def _conn(pins: list[tuple[str, str]]) -> str:
    return ", ".join(f".{p}({n})" for p, n in pins)


def chain_verilog(chain: Chain = CHAIN) -> str:
    """Structural Verilog of the chain and its loads; tie-offs are ``1'b1``/``1'b0`` constants."""
    stages = resolve(chain)
    load = get_cell(chain.load_cell)
    la, ly = load.inputs[0].name, load.outputs[0].name
    n = len(stages)
    inner = [chain.net(k) for k in range(1, n)]
    loads = chain.loads()
    lines = [
        f"// benchwire: {n}-stage path {chain.in_port} -> {chain.out_port} with fanout loads of "
        f"{chain.load_cell} (written by benchwire.path.chain)",
        f"module {chain.top} ({chain.in_port}, {chain.out_port});",
        f"  input {chain.in_port};",
        f"  output {chain.out_port};",
    ]
    if inner:
        lines.append("  wire " + ", ".join(inner) + ";")
    if loads:
        lines.append("  wire " + ", ".join(f"{name}_{ly.lower()}" for name, _ in loads) + ";")
    for i, r in enumerate(stages):
        pins = [(r.in_pin, chain.net(i))] + [(p, f"1'b{v}") for p, v in r.ties.items()]
        pins.append((r.out_pin, chain.net(i + 1)))
        lines.append(f"  {r.cell.name} {r.inst} ({_conn(pins)});")
    for name, k in loads:
        lines.append(f"  {load.name} {name} ({_conn([(la, chain.net(k)), (ly, f'{name}_{ly.lower()}')])});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
