"""Read NLDM tables and pin capacitances of one cell back from a Liberty file (SI units).

Everything read is checked on the way in, each failure a :class:`LibertyError` naming the
file and line: a cell defined twice in the file, a pin twice in a cell, a timing group twice
in a pin (same ``related_pin``, ``timing_type``, ``timing_sense`` and ``when``), a table twice
in a timing group; a value that is not a finite number, or of a sign its quantity does not
allow; axes that are not positive and increasing, that differ from the other tables of their
arc, or whose ``lu_table_template`` declares other variables than transition and load.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..fsutil import read_text
from .header import LibertyError, read_header
from .merge import group_spans

#: Relative tolerance of two axes being the same. Values are written with 7 significant digits
#: (half a unit of the 7th digit is at most 5e-7 relative); no absolute tolerance: the axes are
#: seconds and farads, far below any absolute tolerance of a general comparison.
AXIS_RTOL = 1e-6
#: The NLDM tables of an arc and their quantity: a delay may have either sign (an input ramp
#: much slower than the output's gives a negative delay: the committed bw_inv_4 cell_fall
#: reaches -40 ps at 1.5 ns, 0.5 fF), a transition must be > 0.
TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
          "fall_transition": "transition"}
#: What the reader takes ``index_1`` and ``index_2`` to be; a template declaring others is refused.
VARIABLES = ("input_net_transition", "total_output_net_capacitance")
#: The one other template read: a table over the input transition alone (a three-state disable
#: arc's delays, whose output is held so that no load enters).
VARIABLES_1D = ("input_net_transition", "")
#: The attributes that tell two timing groups of one pin apart, with their defaults (a MUX2's two
#: S->X groups differ in ``timing_sense`` and are legal).
TIMING_KEY = (("related_pin", ""), ("timing_type", "combinational"), ("timing_sense", ""), ("when", ""))
#: Pin attributes read by :func:`read_pin_attrs`, with their SI scale: "cap" or "time" (each > 0).
PIN_ATTRS = {"capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap",
             "max_capacitance": "cap", "max_transition": "time"}

_ATTR = re.compile(r'^[ \t]*(\w+)[ \t]*:[ \t]*("(?:[^"\\]|\\.)*"|[^;\n]*?)[ \t]*;', re.M)
_COMPLEX = r'^[ \t]*{}[ \t]*\(((?:[^()"]|"[^"]*")*)\)[ \t]*;'
_TOKEN = re.compile(r'[^\s,"\\]+')


@dataclass(frozen=True)
class Span:
    """One group ``kind (name) { ... }`` of a Liberty text, from ``start`` to just past ``end``."""

    kind: str
    name: str
    start: int
    end: int


def line_of(text: str, offset: int) -> int:
    """1-based line number of character ``offset`` of ``text``."""
    return text.count("\n", 0, offset) + 1


def children(text: str, group: Span) -> list[Span]:
    """The groups directly inside ``group``, comments and strings skipped."""
    start = text.index("{", group.start) + 1
    return [Span(k, n, s, e) for k, n, s, e in group_spans(text, start, group.end - 1)]


def own_attrs(text: str, group: Span) -> dict[str, tuple[str, int]]:
    """Simple attributes of ``group`` itself, not of its nested groups: name -> (value without
    quotes, whitespace collapsed; offset of the name in ``text``). The first of a repeated name counts."""
    base = text.index("{", group.start) + 1
    body = list(text[base: group.end - 1])
    for c in children(text, group):
        body[c.start - base: c.end - base] = " " * (c.end - c.start)
    out: dict[str, tuple[str, int]] = {}
    for m in _ATTR.finditer("".join(body)):
        out.setdefault(m.group(1), (" ".join(m.group(2).strip('"').split()), base + m.start(1)))
    return out


def complex_attr(text: str, group: Span, name: str) -> tuple[str, int] | None:
    """Text inside the parentheses of ``name (...);`` in ``group``, and its offset; None when absent."""
    m = re.compile(_COMPLEX.format(re.escape(name)), re.M).search(text, group.start, group.end)
    return (m.group(1), m.start(1)) if m else None


def tokens(raw: str, offset: int) -> list[tuple[str, int]]:
    """The tokens of a Liberty number list (commas, quotes and line continuations dropped), each
    with its offset in the file (``offset`` is that of ``raw``)."""
    return [(m.group(0), offset + m.start()) for m in _TOKEN.finditer(raw)]


def _close(text: str, open_brace: int) -> int:
    """Offset just past the ``}`` closing the ``{`` at ``open_brace`` (comments and strings skipped); -1 if none."""
    depth, i, n = 0, open_brace, len(text)
    while i < n:
        ch = text[i]
        if ch == "/" and text.startswith("/*", i):
            j = text.find("*/", i + 2)
            i = n if j < 0 else j + 2
            continue
        if ch == '"':
            j = i + 1
            while j < n and text[j] != '"':
                j += 2 if text[j] == "\\" else 1
            i = j + 1
            continue
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        i += 1
    return -1


def in_comment(text: str, offset: int) -> bool:
    """Whether ``offset`` of ``text`` lies inside a ``/* ... */`` comment."""
    opened = text.rfind("/*", 0, offset)
    if opened < 0:
        return False
    closed = text.find("*/", opened + 2)
    return closed < 0 or closed >= offset


def find_cell(text: str, path: Path, cell: str) -> Span:
    """The one ``cell (<cell>)`` group of a library text.

    Raises
    ------
    LibertyError
        Naming ``path`` when there is none; at the second copy's line when the cell is defined
        twice (one tool reads the first copy, another the last); when the group is not closed.
    """
    pat = re.compile(r'^[ \t]*(cell)[ \t]*\([ \t]*"?' + re.escape(cell) + r'"?[ \t]*\)\s*\{', re.M)
    hits = [m for m in pat.finditer(text) if not in_comment(text, m.start(1))]
    if not hits:
        raise LibertyError(f"{path}: no cell {cell}")
    if len(hits) > 1:
        raise LibertyError(f"{path}:{line_of(text, hits[1].start(1))}: cell {cell} is defined twice "
                           f"(first at line {line_of(text, hits[0].start(1))})")
    m = hits[0]
    end = _close(text, m.end() - 1)
    if end < 0:
        raise LibertyError(f"{path}:{line_of(text, m.start(1))}: cell {cell} group is not closed")
    return Span("cell", cell, m.start(1), end)


def timing_key(text: str, timing: Span) -> tuple[str, ...]:
    """(related_pin, timing_type, timing_sense, when) of a timing group, defaults filled in."""
    attrs = own_attrs(text, timing)
    return tuple(attrs.get(k, (d, 0))[0] for k, d in TIMING_KEY)


def duplicates(text: str, path: Path, cell: Span) -> None:
    """Refuse a pin defined twice in ``cell``, a timing group twice in a pin, a table twice in a
    timing group: a LibertyError at the second one's line (tools differ on which copy counts)."""
    def twice(what: str, first: int, again: int) -> LibertyError:
        return LibertyError(f"{path}:{line_of(text, again)}: cell {cell.name} {what} is defined twice "
                            f"(first at line {line_of(text, first)})")

    pins: dict[str, int] = {}
    for p in children(text, cell):
        if p.kind != "pin":
            continue
        if p.name in pins:
            raise twice(f"pin {p.name}", pins[p.name], p.start)
        pins[p.name] = p.start
        groups: dict[tuple, int] = {}
        for t in children(text, p):
            if t.kind != "timing":
                continue
            key = timing_key(text, t)
            if key in groups:
                extra = f", when {key[3]}" if key[3] else ""
                raise twice(f"pin {p.name} timing group {key[0]}->{p.name} ({key[1]}, {key[2]}{extra})",
                            groups[key], t.start)
            groups[key] = t.start
            tables: dict[str, int] = {}
            for tab in children(text, t):
                if tab.kind in TABLES and tab.kind in tables:
                    raise twice(f"arc {key[0]}->{p.name} table {tab.kind}", tables[tab.kind], tab.start)
                tables[tab.kind] = tab.start


def _load(path: Path, cell: str):
    """The text of ``path``, the span of ``cell`` and its group parsed by liberty-parser, after
    :func:`find_cell` and :func:`duplicates`."""
    text = read_text(path, "Liberty", LibertyError)
    span = find_cell(text, path, cell)
    duplicates(text, path, span)
    try:
        lib = parse_liberty("library (x) {\n" + text[span.start: span.end] + "\n}\n")
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        raise LibertyError(f"{path}:{line_of(text, span.start)}: malformed cell {cell}: {exc}") from None
    return text, span, lib.get_groups("cell")[0]


def cell_text(path: Path, cell: str) -> str:
    """Text of the ``cell (<cell>) { ... }`` group (LibertyError if absent, twice, or not closed)."""
    text = read_text(path, "Liberty", LibertyError)
    span = find_cell(text, path, cell)
    return text[span.start: span.end]


def read_cell(path: Path, cell: str):
    """Parse one cell group of ``path`` with liberty-parser, after :func:`find_cell` and :func:`duplicates`.

    Raises
    ------
    LibertyError
        Naming ``path`` (and the line) when the group is missing, duplicated or malformed.
    """
    return _load(path, cell)[2]


def _number(tok: str, at: int, text: str, path: Path, what: str) -> float:
    """``tok`` as a float; a non-number is a LibertyError at its line."""
    try:
        return float(tok)
    except ValueError:
        raise LibertyError(f"{path}:{line_of(text, at)}: {what}: {tok!r} is not a number") from None


def check_axis(values: np.ndarray, name: str) -> str | None:
    """Why ``values`` is not a usable table axis (finite, > 0, strictly increasing), or None."""
    if values.size == 0:
        return f"{name} is empty"
    if not np.all(np.isfinite(values)):
        return f"{name} holds {float(values[~np.isfinite(values)][0])!r}, not a finite number"
    if np.any(values <= 0):
        return f"{name} holds {values[values <= 0][0]:.7g}, not > 0"
    if np.any(np.diff(values) <= 0):
        k = int(np.argmax(np.diff(values) <= 0))
        return f"{name} is not increasing ({values[k]:.7g} then {values[k + 1]:.7g})"
    return None


def same_axis(a: np.ndarray, b: np.ndarray, rtol: float = AXIS_RTOL) -> bool:
    """Whether two axes have the same length and agree knot by knot within ``rtol`` (relative, no
    absolute tolerance)."""
    a, b = np.asarray(a, float), np.asarray(b, float)
    return a.shape == b.shape and bool(np.all(np.abs(a - b) <= rtol * np.maximum(np.abs(a), np.abs(b))))


def bad_value(values: np.ndarray, quantity: str) -> tuple[int, str] | None:
    """(flat index, reason) of the first value not allowed for ``quantity`` (``"delay"``: finite;
    ``"transition"``: finite and > 0), or None when all are."""
    for k, v in enumerate(np.asarray(values, float).ravel().tolist()):
        if not np.isfinite(v):
            return k, f"{v!r} is not a finite number"
        if quantity == "transition" and v <= 0:
            return k, f"{v:.7g} is not > 0 (a transition)"
    return None


def _template(text: str, path: Path, name: str, before: int) -> Span:
    """The ``lu_table_template (<name>)`` group ahead of offset ``before``."""
    m = re.compile(r'^[ \t]*(lu_table_template)[ \t]*\([ \t]*"?' + re.escape(name) + r'"?[ \t]*\)\s*\{',
                   re.M).search(text, 0, before)
    end = _close(text, m.end() - 1) if m else -1
    if end < 0:
        raise LibertyError(f"{path}: no lu_table_template {name}")
    return Span("lu_table_template", name, m.start(1), end)


def _axis(text: str, path: Path, tab: Span, tpl: Span, name: str, scale: float, what: str) -> np.ndarray:
    """``index_1`` or ``index_2`` of a table in SI (the template's when the table has none), checked."""
    got = complex_attr(text, tab, name) or complex_attr(text, tpl, name)
    if got is None:
        raise LibertyError(f"{path}:{line_of(text, tab.start)}: {what}: no {name}, nor in template {tpl.name}")
    toks = tokens(*got)
    axis = np.array([_number(t, at, text, path, f"{what} {name}") for t, at in toks]) * scale
    why = check_axis(axis / scale, name)
    if why:
        raise LibertyError(f"{path}:{line_of(text, got[1])}: {what}: {why}")
    return axis


def read_arc_tables(path: Path, cell: str, related_pin: str, pin: str, timing_type: str = "",
                    when: str = "", timing_sense: str = "") -> dict[str, np.ndarray]:
    """Tables of the (first) timing group ``related_pin -> pin`` of ``cell``, each checked.

    ``timing_type``, ``when`` and ``timing_sense``, where given, pick the group among several of one pin
    pair (the three-state enable and disable groups; a MUX2's two S->X groups, by their side-input
    state or, in a library that writes no ``when``, their sense).

    Returns
    -------
    dict
        ``index_1`` (s), ``index_2`` (F; absent for a table over the input transition alone) and
        each table present among ``cell_rise``, ``cell_fall``, ``rise_transition``,
        ``fall_transition`` (s), plus ``timing_sense``, ``timing_type`` and ``when`` strings under
        those keys.

    Raises
    ------
    LibertyError
        Naming ``path:line``, the cell, the arc and the table: a value that is not a finite
        number or (transitions) not > 0; an axis not > 0 and increasing, or differing from the
        arc's first table's (relative :data:`AXIS_RTOL`); a template whose variables are not
        :data:`VARIABLES` or :data:`VARIABLES_1D`; a value count unlike the axes'; and whatever
        :func:`read_cell` refuses.
    """
    h = read_header(path)
    text, span, _ = _load(path, cell)
    arc = (f"{related_pin}->{pin}" + (f" {timing_type}" if timing_type else "") + (f" when {when}" if when else "")
           + (f" {timing_sense}" if timing_sense else ""))
    for p in children(text, span):
        if p.kind != "pin" or p.name != pin:
            continue
        for t in children(text, p):
            if t.kind != "timing":
                continue
            key = timing_key(text, t)
            if key[0] != related_pin or (timing_type and key[1] != timing_type) or (when and key[3] != when) or (
                    timing_sense and key[2] != timing_sense):
                continue
            out: dict = {"timing_sense": key[2], "timing_type": key[1], "when": key[3]}
            first = None
            for tab in children(text, t):
                if tab.kind not in TABLES:
                    continue
                what = f"cell {cell} pin {pin} arc {related_pin} {tab.kind}"
                tpl = _template(text, path, tab.name, span.start)
                tvars = own_attrs(text, tpl)
                declared = tuple(tvars.get(f"variable_{k}", ("", 0))[0] for k in (1, 2))
                if declared not in (VARIABLES, VARIABLES_1D):
                    raise LibertyError(f"{path}:{line_of(text, tpl.start)}: {what}: template {tpl.name} declares "
                                       f"variables {declared}, not {VARIABLES} or {VARIABLES_1D}")
                i1 = _axis(text, path, tab, tpl, "index_1", h.time_scale, what)
                i2 = _axis(text, path, tab, tpl, "index_2", h.cap_scale, what) if declared == VARIABLES else None
                n2 = 1 if i2 is None else i2.size
                got = complex_attr(text, tab, "values")
                if got is None:
                    raise LibertyError(f"{path}:{line_of(text, tab.start)}: {what}: no values")
                toks = tokens(*got)
                vals = np.array([_number(v, at, text, path, f"{what} values") for v, at in toks])
                if vals.size != i1.size * n2:
                    shape = f"{i1.size}" if i2 is None else f"{i1.size} x {i2.size}"
                    raise LibertyError(f"{path}:{line_of(text, got[1])}: {what}: {vals.size} values for a "
                                       f"{shape} table")
                bad = bad_value(vals, TABLES[tab.kind])
                if bad:
                    k, why = bad
                    raise LibertyError(f"{path}:{line_of(text, toks[k][1])}: {what}: value at index_1 "
                                       f"{k // n2}" + ("" if i2 is None else f", index_2 {k % n2}") + f": {why}")
                if first is None:
                    first = tab.kind
                elif not (same_axis(out["index_1"], i1) and ((i2 is None and "index_2" not in out) or (
                        i2 is not None and "index_2" in out and same_axis(out["index_2"], i2)))):
                    raise LibertyError(f"{path}:{line_of(text, tab.start)}: {what} has axes unlike the arc's "
                                       f"{first} (relative tolerance {AXIS_RTOL:g})")
                out["index_1"] = i1
                if i2 is None:
                    out[tab.kind] = vals * h.time_scale
                else:
                    out["index_2"], out[tab.kind] = i2, vals.reshape(i1.size, i2.size) * h.time_scale
            return out
    raise LibertyError(f"{path}: cell {cell} has no arc {arc}")


def arc_selector(arc) -> dict[str, str]:
    """The keyword arguments of :func:`read_arc_tables` that pick ``arc``'s group
    (a :class:`benchwire.cells.Arc`): its timing type when three-state, its ``when`` when it has one."""
    return {"timing_type": arc.timing_type.value if arc.is_three_state else "", "when": arc.when}


def _pin_values(path: Path, cell: str, keys: dict[str, str], only_inputs: bool) -> dict[str, dict]:
    """Pin -> {direction, function, three_state (when declared), and each of ``keys`` present (SI,
    checked finite and > 0)}."""
    h = read_header(path)
    scale = {"cap": h.cap_scale, "time": h.time_scale}
    text, span, _ = _load(path, cell)
    out: dict[str, dict] = {}
    for p in children(text, span):
        if p.kind != "pin":
            continue
        attrs = own_attrs(text, p)
        direction = attrs.get("direction", ("", 0))[0]
        if only_inputs and direction != "input":
            continue
        got: dict = {"direction": direction, "function": attrs["function"][0] if "function" in attrs else None}
        if "three_state" in attrs:
            got["three_state"] = attrs["three_state"][0]
        for key, kind in keys.items():
            if key not in attrs:
                continue
            raw, at = attrs[key]
            value = _number(raw, at, text, path, f"cell {cell} pin {p.name} {key}")
            if not (np.isfinite(value) and value > 0):
                raise LibertyError(f"{path}:{line_of(text, at)}: cell {cell} pin {p.name} {key}: "
                                   f"{value!r} is not a finite number > 0")
            got[key] = float(value * scale[kind])
        out[p.name] = got
    return out


def read_pin_caps(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """Input pin capacitances (F): pin -> {capacitance, rise_capacitance, fall_capacitance}."""
    keys = {k: "cap" for k in ("capacitance", "rise_capacitance", "fall_capacitance")}
    return {name: {k: v for k, v in attrs.items() if k in keys}
            for name, attrs in _pin_values(path, cell, keys, True).items()}


def read_pin_attrs(path: Path, cell: str) -> dict[str, dict]:
    """Every pin of ``cell``: pin -> {direction, function (or None), and each of :data:`PIN_ATTRS`
    present, in SI units (F, s)}."""
    return _pin_values(path, cell, PIN_ATTRS, False)
