"""The groups of a written library, so that a ``--cell`` run replaces its cells and keeps the others."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..fsutil import read_text
from .header import LibertyError

_HEAD = re.compile(r"(\w+)\s*\(\s*\"?([^\"()]*?)\"?\s*\)\s*\{")
_NOTE = re.compile(r"^ \* (\S+) characterised by the run at .*$", re.M)


@dataclass
class LibraryParts:
    """Top-level groups of one library, as text.

    Attributes
    ----------
    templates : dict
        ``lu_table_template`` name -> its group text.
    cells : dict
        Cell name -> its ``cell`` group text, in file order.
    notes : dict
        Cell name -> its provenance line of the header comment.
    """

    templates: dict[str, str] = field(default_factory=dict)
    cells: dict[str, str] = field(default_factory=dict)
    notes: dict[str, str] = field(default_factory=dict)


def _skip(text: str, i: int) -> int:
    """Index past a comment or string starting at ``i`` (``i`` itself when there is none)."""
    if text.startswith("/*", i):
        end = text.find("*/", i + 2)
        return len(text) if end < 0 else end + 2
    if text[i] == '"':
        j = i + 1
        while j < len(text) and text[j] != '"':
            j += 2 if text[j] == "\\" else 1
        return j + 1
    return i


def group_spans(text: str, start: int, end: int) -> list[tuple[str, str, int, int]]:
    """(kind, name, start, end) of the groups directly inside ``text[start:end]``."""
    out, i, depth, head = [], start, 0, start
    while i < end:
        j = _skip(text, i)
        if j != i:
            i = j
            continue
        ch = text[i]
        if ch == "{":
            if depth == 0:
                m = None
                for m in _HEAD.finditer(text, head, i + 1):
                    pass
                opened = (m.group(1), m.group(2).strip(), text.rfind("\n", 0, m.start()) + 1) if m else None
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                break
            if depth == 0:
                if opened:
                    out.append((opened[0], opened[1], opened[2], i + 1))
                head = i + 1
        elif ch == ";" and depth == 0:
            head = i + 1
        i += 1
    return out


def library_parts(path: Path) -> LibraryParts:
    """The templates, cells and cell notes of the library in ``path``.

    Raises
    ------
    LibertyError
        Naming the file when it holds no library group, a group is not closed, or a cell
        is defined twice (a reader would silently take one of the copies).
    """
    text = read_text(path, "Liberty", LibertyError)
    top = [g for g in group_spans(text, 0, len(text)) if g[0] == "library"]
    if not top:
        raise LibertyError(f"{path}: no closed library group")
    _, _, lib_start, lib_end = top[0]
    body = text.index("{", lib_start) + 1
    parts = LibraryParts()
    for kind, name, g0, g1 in group_spans(text, body, lib_end - 1):
        group = text[g0:g1]
        if kind == "cell":
            if name in parts.cells:
                line = text.count("\n", 0, g0) + 1
                raise LibertyError(f"{path}:{line}: cell {name} is defined twice")
            parts.cells[name] = group
        elif kind == "lu_table_template":
            parts.templates[name] = group
    for m in _NOTE.finditer(text[:lib_start]):
        parts.notes[m.group(1)] = m.group(0)
    return parts
