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


def _group_end(text: str, open_brace: int) -> int:
    """Index just past the ``}`` closing the group whose ``{`` is at ``open_brace``."""
    depth = 0
    for i in range(open_brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return i + 1
    raise BenchwireError("unbalanced braces in Liberty text")


def _group(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """(start, end) of the first group whose header matches regex ``head`` inside ``text[start:end]``."""
    end = len(text) if end is None else end
    m = re.compile(head + r"\s*\{", re.M).search(text, start, end)
    if not m:
        raise BenchwireError(f"no Liberty group matching {head!r}")
    return m.start(), _group_end(text, m.end() - 1)


def _cell(text: str, cell: str) -> tuple[int, int]:
    return _group(text, r"^\s*cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)")


def _pin(text: str, cell: str, pin: str) -> tuple[int, int]:
    c0, c1 = _cell(text, cell)
    return _group(text, r"^\s*pin\s*\(\s*\"?" + re.escape(pin) + r"\"?\s*\)", c0, c1)


def _timing(text: str, cell: str, pin: str, related_pin: str) -> tuple[int, int]:
    p0, p1 = _pin(text, cell, pin)
    pos = p0
    while True:
        t0, t1 = _group(text, r"^\s*timing\s*\(\s*\)", pos, p1)
        if re.search(r"related_pin\s*:\s*\"?" + re.escape(related_pin) + r"\"?\s*;", text[t0:t1]):
            return t0, t1
        pos = t1


def set_timing_sense(text: str, cell: str, related_pin: str, pin: str, sense: str) -> str:
    """Liberty text with the ``timing_sense`` of one arc replaced by ``sense``."""
    t0, t1 = _timing(text, cell, pin, related_pin)
    body, n = re.subn(r"timing_sense\s*:\s*\w+\s*;", f"timing_sense : {sense};", text[t0:t1])
    if n != 1:
        raise BenchwireError(f"cell {cell} arc {related_pin}->{pin}: no timing_sense")
    return text[:t0] + body + text[t1:]


def _values(block: str) -> tuple[int, int]:
    m = re.search(r"values\s*\((.*?)\)\s*;", block, re.S)
    if not m:
        raise BenchwireError("table without values")
    return m.start(1), m.end(1)


def scale_table(text: str, cell: str, related_pin: str, pin: str, table: str, factor: float) -> str:
    """Liberty text with every value of one table of one arc multiplied by ``factor``."""
    t0, t1 = _timing(text, cell, pin, related_pin)
    g0, g1 = _group(text, r"^\s*" + re.escape(table) + r"\s*\([^)]*\)", t0, t1)
    block = text[g0:g1]
    v0, v1 = _values(block)
    scaled = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?",
                    lambda m: f"{float(m.group(0)) * factor:.7g}", block[v0:v1])
    return text[:g0] + block[:v0] + scaled + block[v1:] + text[g1:]


def swap_tables(text: str, cell: str, related_pin: str, pin: str, a: str, b: str) -> str:
    """Liberty text with the values of tables ``a`` and ``b`` of one arc exchanged."""
    t0, t1 = _timing(text, cell, pin, related_pin)
    ga, gb = (_group(text, r"^\s*" + re.escape(n) + r"\s*\([^)]*\)", t0, t1) for n in (a, b))
    va, vb = (_values(text[g0:g1]) for g0, g1 in (ga, gb))
    sa = text[ga[0] + va[0]: ga[0] + va[1]]
    sb = text[gb[0] + vb[0]: gb[0] + vb[1]]
    # replace the later one first so the earlier offsets stay valid
    edits = sorted([(ga[0] + va[0], ga[0] + va[1], sb), (gb[0] + vb[0], gb[0] + vb[1], sa)], reverse=True)
    for s, e, new in edits:
        text = text[:s] + new + text[e:]
    return text


def set_pin_attr(text: str, cell: str, pin: str, attr: str, value: float) -> str:
    """Liberty text with a simple attribute of one pin (e.g. ``max_capacitance``) set to ``value``
    (in the library's units)."""
    p0, p1 = _pin(text, cell, pin)
    body, n = re.subn(r"(^\s*" + re.escape(attr) + r"\s*:\s*)[^;]+;", lambda m: f"{m.group(1)}{value:.7g};",
                      text[p0:p1], count=1, flags=re.M)
    if n != 1:
        raise BenchwireError(f"cell {cell} pin {pin}: no {attr}")
    return text[:p0] + body + text[p1:]


def pin_attr(text: str, cell: str, pin: str, attr: str) -> float:
    """Value of a simple numeric attribute of one pin, in the library's units."""
    p0, p1 = _pin(text, cell, pin)
    m = re.search(r"^\s*" + re.escape(attr) + r"\s*:\s*([^;]+);", text[p0:p1], re.M)
    if not m:
        raise BenchwireError(f"cell {cell} pin {pin}: no {attr}")
    return float(m.group(1))


def scale_delay_tables(text: str, factor: float) -> str:
    """Liberty text with every ``cell_rise`` and ``cell_fall`` table of every cell multiplied by ``factor``."""
    out, pos, n = [], 0, 0
    for m in re.finditer(r"\bcell_(rise|fall)\s*\([^)]*\)\s*\{", text):
        if m.start() < pos:
            continue
        end = _group_end(text, m.end() - 1)
        block = text[m.start():end]
        v0, v1 = _values(block)
        nums = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group(0)) * factor:.9g}", block[v0:v1])
        out.append(text[pos:m.start()] + block[:v0] + nums + block[v1:])
        pos, n = end, n + 1
    if n == 0:
        raise BenchwireError("no cell_rise or cell_fall table in Liberty text")
    return "".join(out) + text[pos:]


def set_library_unit(text: str, attr: str, value: str) -> str:
    """Liberty text with the value of one library-level attribute (a unit) replaced by ``value``.

    Both forms of a Liberty attribute are handled: a simple attribute
    (``time_unit : "1ns";``) gets ``value`` between ``:`` and ``;``, a complex
    one (``capacitive_load_unit (1, pf);``) gets it inside the parentheses. Only
    the library group's own attribute (brace depth 1) is replaced, never one of a
    nested group; the numbers written elsewhere are left as they are, so the
    change rescales every value the attribute applies to.

    Parameters
    ----------
    text : str
        Liberty text of a whole library.
    attr : str
        Attribute name, e.g. ``time_unit`` or ``capacitive_load_unit``.
    value : str
        Text written in its place, as Liberty holds it: ``'"1ps"'`` (with the
        quotes) for ``time_unit``, ``"1, ff"`` for ``capacitive_load_unit``.

    Returns
    -------
    str
        The text with that one attribute's value replaced.

    Raises
    ------
    BenchwireError
        Naming ``attr`` when the library group has no such attribute.
    """
    pat = re.compile(r"^[ \t]*" + re.escape(attr)
                     + r"[ \t]*(?::[ \t]*([^;\n]*?)[ \t]*;|\([ \t]*([^)\n]*?)[ \t]*\)[ \t]*;)", re.M)
    for m in pat.finditer(text):
        if text.count("{", 0, m.start()) - text.count("}", 0, m.start()) == 1:
            g = 1 if m.group(1) is not None else 2
            return text[:m.start(g)] + value + text[m.end(g):]
    raise BenchwireError(f"no library-level {attr} in Liberty text")
