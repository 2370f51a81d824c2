"""The groups of a written library, so that a ``--cell`` run replaces its cells and keeps the others."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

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


def _line(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


def _indent(text: str, offset: int) -> int:
    """Columns of blank before the first character of the line holding ``offset``."""
    start = text.rfind("\n", 0, offset) + 1
    return len(text[start:offset]) - len(text[start:offset].lstrip(" \t"))


def _next_line(text: str, i: int) -> str:
    """The line of ``text`` from offset ``i``, stripped, at most 40 characters."""
    end = text.find("\n", i)
    return text[i:end if end >= 0 else len(text)].strip()[:40]


def _head(text: str, brace: int) -> str:
    """``kind (name)`` of the group whose ``{`` is at ``brace``, from its line."""
    start = text.rfind("\n", 0, brace) + 1
    m = None
    for m in _HEAD.finditer(text, start, brace + 1):
        pass
    return f"{m.group(1)} ({m.group(2).strip()})" if m else _next_line(text, start)


def check_structure(text: str, path: Path | str) -> None:
    """Refuse a Liberty text that is not one whole group (braces, comments and strings).

    Every ``{`` must be closed, no ``}`` may close nothing, no comment or string may run to the
    end of the file, and nothing but blanks and comments may follow the one top group: a stray
    ``}`` otherwise closes the library early and the cells after it are silently lost.

    The line named is where the structure breaks, unless the indentation of a written library
    (a group's lines deeper than its parent's, each ``}`` alone on its line as indented as the
    line of its ``{``) goes wrong ahead of it: a stray or missing brace shifts every close
    after it, so the first such place is named instead.

    Raises
    ------
    LibertyError
        One line, ``<path>:<line>: <what>``.
    """
    stack: list[int] = []
    hint: tuple[int, int, str] | None = None  # (offset, line to name, what) of the first misfit
    closed_at: int | None = None
    i, n = 0, len(text)

    def fail(at: int, what: str) -> LibertyError:
        if hint is not None and hint[0] <= at:
            return LibertyError(f"{path}:{hint[1]}: {hint[2]} ({what})")
        return LibertyError(f"{path}:{_line(text, at)}: {what}")

    while i < n:
        j = _skip(text, i)
        if j > n or (j != i and text[i] == "/" and not text.endswith("*/", 0, j)):
            raise fail(i, f"{'string' if text[i] == chr(34) else 'comment'} opened at line {_line(text, i)} "
                          "is not closed")
        if j != i:
            if hint is None and text[i] == '"' and "\n" in text[i:j].replace("\\\n", ""):
                hint = (i, _line(text, i), "string is not closed on its line")
            i = j
            continue
        ch = text[i]
        if ch.isspace() or ch == "\\":
            i += 1
            continue
        if closed_at is not None:
            raise fail(closed_at, f"{_head(text, top)} closes at line {_line(text, closed_at)}, but the file "
                                  f"goes on at line {_line(text, i)}: {_next_line(text, i)}")
        if ch == "{":
            if stack and hint is None and _line(text, stack[-1]) != _line(text, i) \
                    and _indent(text, i) <= _indent(text, stack[-1]):
                hint = (i, _line(text, stack[-1]), f"{_head(text, stack[-1])} is not closed before "
                                                   f"{_head(text, i)} at line {_line(text, i)}")
            if not stack:
                top = i
            stack.append(i)
        elif ch == "}":
            if not stack:
                raise fail(i, "'}' closes no group")
            opened = stack.pop()
            alone = not text[text.rfind("\n", 0, i) + 1:i].strip()
            if hint is None and alone and _indent(text, i) != _indent(text, opened):
                hint = (i, _line(text, i), f"'}}' closes {_head(text, opened)} of line {_line(text, opened)}, "
                                           "which is indented otherwise: a stray '}'?")
            if not stack:
                closed_at = i
        i += 1
    if stack:
        what = f"{_head(text, stack[0])} is not closed by the end of the file (line {_line(text, n)})"
        if hint is not None:
            raise LibertyError(f"{path}:{hint[1]}: {hint[2]} ({what})")
        raise LibertyError(f"{path}:{_line(text, stack[0])}: {what}")
    if closed_at is None:
        raise LibertyError(f"{path}: no library group")


def check_library(text: str, path: Path | str) -> None:
    """The whole file read as Liberty: :func:`check_structure`, then the Liberty grammar.

    Raises
    ------
    LibertyError
        One line naming the file and line.
    """
    check_structure(text, path)
    try:
        parse_liberty(text)
    except Exception as exc:  # liberty-parser raises lark errors of several kinds
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        # liberty-parser counts lines from 0
        m = re.match(r"Error on line (\d+), position \d+:\s*", first)
        where = f"{path}:{int(m.group(1)) + 1}" if m else str(path)
        raise LibertyError(f"{where}: malformed Liberty: {first[m.end():] if m else first}") from None


def library_parts(path: Path, text: str | None = None) -> LibraryParts:
    """The templates, cells and cell notes of the library in ``path`` (or of ``text``, named ``path``).

    The whole file is read first (:func:`check_library`): a merge never takes the groups of
    a file that is not one whole library.

    Raises
    ------
    LibertyError
        Naming the file and line when it is not one whole library (a stray or missing brace,
        an unclosed comment, text the grammar refuses), or a cell is defined twice (a reader
        would silently take one of the copies).
    """
    if text is None:
        text = read_text(path, "Liberty", LibertyError)
    check_library(text, path)
    top = group_spans(text, 0, len(text))
    if not top or top[0][0] != "library":
        raise LibertyError(f"{path}:{_line(text, top[0][2]) if top else 1}: the top group is "
                           f"{top[0][0] if top else 'none'}, not a library")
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
