"""Prove that yosys reads each cell of a Liberty as the logic benchwire declares of it.

``read_liberty`` without ``-lib`` makes every cell a module computing its output's ``function``; an
output with a ``three_state`` condition becomes one ``$tribuf`` whose data is the function and whose
enable is the negated condition. A plain cell is proved equal to a reference module of its declared
function with a SAT miter. A three-state cell is proved in its two parts, each a copy of the module
with the ``$tribuf`` replaced by that part (template ``tbuf_part.v``): the data equal to the declared
function (the output's value wherever it drives), and the enable equal to the negation of the
declared ``three_state`` (it drives exactly while the condition is false).
"""
from __future__ import annotations

from pathlib import Path
from typing import NamedTuple

from ..errors import CheckError, ToolError
from ..fsutil import write_atomic
from ..logic import Expr, parse_function
from .runner import check_proof, library_logic, render, run_yosys, template_text, ys_path


class Logic(NamedTuple):
    """A cell's declared logic: its inputs, output, the output's ``function`` and, for a three-state
    output, its ``three_state`` condition (Liberty syntax)."""

    inputs: tuple[str, ...]
    output: str
    function: str
    three_state: str | None = None


def verilog_expr(e: Expr) -> str:
    """A parsed Liberty function as a Verilog expression."""
    if e.op == "var":
        return e.name
    if e.op == "const":
        return f"1'b{e.value}"
    args = [verilog_expr(a) for a in e.args]
    if e.op == "not":
        return f"~{args[0]}"
    sep = {"and": " & ", "or": " | ", "xor": " ^ "}[e.op]
    return "(" + sep.join(args) + ")"


def reference_module(name: str, inputs: tuple[str, ...], output: str, function: str) -> str:
    """Verilog module ``name`` computing ``function`` (Liberty syntax) of ``inputs`` on ``output``."""
    ports = ", ".join((*inputs, output))
    return "\n".join([
        f"module {name} ({ports});",
        *(f"  input {p};" for p in inputs),
        f"  output {output};",
        f"  assign {output} = {verilog_expr(parse_function(function))};",
        "endmodule",
    ]) + "\n"


def proofs(expected: dict[str, Logic]) -> list[tuple[str, str, str, str]]:
    """Every SAT proof of :func:`prove_cell_functions`: (cell, part, reference module, module proved),
    part ``"function"`` or ``"three_state"`` (pure)."""
    out = []
    for c, logic in expected.items():
        if logic.three_state is None:
            out.append((c, "function", f"ref_{c}", c))
        else:
            out += [(c, "function", f"ref_{c}", f"bw_data_{c}"),
                    (c, "three_state", f"ref_enable_{c}", f"bw_enable_{c}")]
    return out


def prove_cell_functions(liberty: Path, expected: dict[str, tuple], workdir: Path) -> list[str]:
    """Prove that yosys reads each cell of ``liberty`` as the logic ``expected`` of it.

    Parameters
    ----------
    liberty : Path
        Liberty file; read with ``read_liberty`` (no ``-lib``), so each cell is
        a module implementing its ``function`` (and ``three_state``).
    expected : dict
        Cell name -> :class:`Logic` (or the tuple (inputs, output, function[, three_state])).
    workdir : Path
        Run folder.

    Returns
    -------
    list of str
        The cells proved, in ``expected`` order.

    Raises
    ------
    CheckError
        Naming the cell when its logic differs (function, or three-state condition), when the
        library declares a ``three_state`` the cell has not, or not one it has, or lacks the cell.
    ToolError
        On a yosys error.
    """
    expected = {c: Logic(*v) for c, v in expected.items()}
    have = library_logic(liberty)
    missing = [c for c in expected if c not in have]
    if missing:
        raise CheckError(f"{liberty}: no cell {', '.join(missing)}")
    for c, logic in expected.items():
        if (have[c].three_state is None) != (logic.three_state is None):
            raise CheckError(f"{liberty}: cell {c} output {logic.output} three_state {have[c].three_state!r} "
                             f"against {logic.three_state!r}")
    workdir = Path(workdir)
    refs = "".join(reference_module(f"ref_{c}", lg.inputs, lg.output, lg.function) for c, lg in expected.items())
    refs += "".join(reference_module(f"ref_enable_{c}", lg.inputs, lg.output, f"!({lg.three_state})")
                    for c, lg in expected.items() if lg.three_state is not None)
    ref_file = write_atomic(workdir / "cell_refs.v", f"// benchwire: expected logic of each cell\n{refs}")
    lines = [f"read_liberty {ys_path(Path(liberty).resolve())}", f"read_verilog {ys_path(ref_file.resolve())}"]
    if any(lg.three_state is not None for lg in expected.values()):
        parts = write_atomic(workdir / "tbuf_part.v", render(template_text("tbuf_part.v"), "tbuf_part.v"))
        for c in (c for c, lg in expected.items() if lg.three_state is not None):
            lines += [f"copy {c} bw_data_{c}", f"copy {c} bw_enable_{c}",
                      f"techmap -map {ys_path(parts.resolve())} bw_data_{c}",
                      f"techmap -D BW_ENABLE -map {ys_path(parts.resolve())} bw_enable_{c}"]
    todo = proofs(expected)
    for c, part, ref, gate in todo:
        lines += [f"miter -equiv -flatten -make_assert {ref} {gate} miter_{gate}",
                  f"sat -prove-asserts -show-ports miter_{gate}"]
    res = run_yosys("\n".join(lines) + "\n", workdir, name="cell_functions")
    chunks = res.log.split("Executing SAT pass")[1:]
    if len(chunks) != len(todo):
        raise ToolError(f"yosys {res.script}: {len(chunks)} SAT runs for {len(todo)} proofs")
    for (c, part, _, _), chunk in zip(todo, chunks):
        read, declared = ((have[c].function, expected[c].function) if part == "function"
                          else (have[c].three_state, expected[c].three_state))
        check_proof(chunk, f"{liberty}: cell {c} {part} {read!r} against {declared!r}", res.script)
    return list(expected)
