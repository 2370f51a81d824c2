"""Read NLDM tables and pin capacitances of one cell back from a Liberty file (SI units)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..fsutil import read_text
from .header import LibertyError, read_header


def cell_text(path: Path, cell: str) -> str:
    """Text of the ``cell (<cell>) { ... }`` group, found by brace matching."""
    text = read_text(path, "Liberty", LibertyError)
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
    if not m:
        raise LibertyError(f"{path}: no cell {cell}")
    depth, i = 0, m.end() - 1
    while i < len(text):
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return text[m.start(): i + 1]
        i += 1
    raise LibertyError(f"{path}: cell {cell} group is not closed")


def _floats(s, path: Path, cell: str, what: str) -> np.ndarray:
    """Numbers of a Liberty list attribute; a non-number is a LibertyError at its file line."""
    if isinstance(s, (list, tuple)):
        s = ",".join(str(x) for x in s)
    out = []
    for tok in str(s).replace('"', "").replace("\\", "").split(","):
        if not tok.strip():
            continue
        try:
            out.append(float(tok))
        except ValueError:
            raise LibertyError(f"{_where(path, cell, tok.strip())}: cell {cell} {what}: "
                               f"{tok.strip()!r} is not a number") from None
    return np.array(out)


def _where(path: Path, cell: str, token: str) -> str:
    """``path:line`` of the first ``token`` inside the group of ``cell`` (``path`` alone if not found)."""
    text = read_text(path, "Liberty", LibertyError)
    m = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text, re.M)
    at = text.find(token, m.start() if m else 0)
    return f"{path}:{text.count(chr(10), 0, at) + 1}" if at >= 0 else str(path)


def read_cell(path: Path, cell: str):
    """Parse one cell group of ``path`` with liberty-parser.

    Raises
    ------
    LibertyError
        Naming ``path`` when the group is malformed.
    """
    try:
        lib = parse_liberty("library (x) {\n" + cell_text(path, cell) + "\n}\n")
    except LibertyError:
        raise
    except Exception as exc:
        raise LibertyError(f"{path}: malformed cell {cell}: {exc}") from None
    return lib.get_groups("cell")[0]


def read_arc_tables(path: Path, cell: str, related_pin: str, pin: str) -> dict[str, np.ndarray]:
    """Tables of the timing arc ``related_pin -> pin`` of ``cell``.

    Returns
    -------
    dict
        ``index_1`` (s), ``index_2`` (F) and each table present among
        ``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition`` (s),
        plus ``timing_sense`` and ``timing_type`` strings under those keys.
    """
    h = read_header(path)
    grp = read_cell(path, cell)
    for p in grp.get_groups("pin"):
        if str(p.args[0]).strip('"') != pin:
            continue
        for t in p.get_groups("timing"):
            if str(t["related_pin"]).strip('"') != related_pin:
                continue
            out: dict = {"timing_sense": str(t["timing_sense"]).strip('"'),
                         "timing_type": str(t["timing_type"] or "combinational").strip('"')}
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tabs = t.get_groups(name)
                if not tabs:
                    continue
                tab = tabs[0]
                what = f"pin {pin} arc {related_pin} {name}"
                i1 = _floats(tab["index_1"], path, cell, what + " index_1") * h.time_scale
                i2 = _floats(tab["index_2"], path, cell, what + " index_2") * h.cap_scale
                vals = _floats(tab["values"], path, cell, what + " values")
                if vals.size != i1.size * i2.size:
                    raise LibertyError(f"{path}: cell {cell} {what}: {vals.size} values for a "
                                       f"{i1.size} x {i2.size} table")
                vals = vals.reshape(i1.size, i2.size) * h.time_scale
                if "index_1" in out and not (np.allclose(out["index_1"], i1) and np.allclose(out["index_2"], i2)):
                    raise LibertyError(f"{path}: {cell} {name} has axes unlike the arc's other tables")
                out["index_1"], out["index_2"], out[name] = i1, i2, vals
            return out
    raise LibertyError(f"{path}: cell {cell} has no arc {related_pin} -> {pin}")


def read_pin_caps(path: Path, cell: str) -> dict[str, dict[str, float]]:
    """Input pin capacitances (F): pin -> {capacitance, rise_capacitance, fall_capacitance}."""
    h = read_header(path)
    grp = read_cell(path, cell)
    out = {}
    for p in grp.get_groups("pin"):
        if str(p["direction"]).strip('"') != "input":
            continue
        name = str(p.args[0]).strip('"')
        out[name] = {k: _floats(p[k], path, cell, f"pin {name} {k}")[0] * h.cap_scale
                     for k in ("capacitance", "rise_capacitance", "fall_capacitance") if p[k] is not None}
    return out


#: Pin attributes read by :func:`read_pin_attrs`, with their SI scale: "cap" or "time".
PIN_ATTRS = {"capacitance": "cap", "rise_capacitance": "cap", "fall_capacitance": "cap",
             "max_capacitance": "cap", "max_transition": "time"}


def read_pin_attrs(path: Path, cell: str) -> dict[str, dict]:
    """Every pin of ``cell``: pin -> {direction, function (or None), and each of :data:`PIN_ATTRS`
    present, in SI units (F, s)}."""
    h = read_header(path)
    grp = read_cell(path, cell)
    scale = {"cap": h.cap_scale, "time": h.time_scale}
    out: dict[str, dict] = {}
    for p in grp.get_groups("pin"):
        name = str(p.args[0]).strip('"')
        fn = p["function"]
        attrs: dict = {"direction": str(p["direction"]).strip('"'),
                       "function": str(fn).strip('"') if fn is not None else None}
        for key, kind in PIN_ATTRS.items():
            if p[key] is not None:
                attrs[key] = float(_floats(p[key], path, cell, f"pin {name} {key}")[0] * scale[kind])
        out[name] = attrs
    return out
