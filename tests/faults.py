"""Planted faults of the tests: patched copies of netlists and Liberty texts that a check must catch
by value. Test code (``import faults``), never part of benchwire: the product builds no fault."""
from __future__ import annotations

import re

from benchwire.errors import BenchwireError
from benchwire.kit import Kit
from benchwire.spice import models
from benchwire.spice.netlist import logical_lines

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


def scaled_length_models(kit: Kit, factor: float, corner: str = "tt",
                         devices: tuple[str, ...] = models.DEFAULT_DEVICES) -> models.ModelSet:
    """A model subset of the test's own with the bins of every drawn size and of each drawn length
    times ``factor``, so that a deck of a netlist from :func:`scale_length` finds its bin.

    benchwire's own subset keeps only the drawn sizes' bins (a longer channel fails in ngspice
    naming the deck); this one is built beside it in the cache, under its own digest.
    """
    drawn = models.cell_geometries(kit, devices)
    scaled = {models.Geometry(g.w, g.l * factor) for g in drawn}
    return models.model_set(kit, corner, devices, drawn | scaled)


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


def _timing(text: str, cell: str, pin: str, related_pin: str, timing_type: str | None = None,
            nth: int = 0) -> tuple[int, int]:
    """(start, end) of the ``nth`` timing group of ``related_pin`` (of ``timing_type``, when given)."""
    p0, p1 = _pin(text, cell, pin)
    pos, seen = p0, 0
    while True:
        t0, t1 = _group(text, r"^\s*timing\s*\(\s*\)", pos, p1)
        body = text[t0:t1]
        if re.search(r"related_pin\s*:\s*\"?" + re.escape(related_pin) + r"\"?\s*;", body) and (
                timing_type is None or re.search(r"timing_type\s*:\s*\"?" + re.escape(timing_type) + r"\"?\s*;", body)):
            if seen == nth:
                return t0, t1
            seen += 1
        pos = t1


def exchange_senses(text: str, cell: str, related_pin: str, pin: str) -> str:
    """Liberty text with the ``timing_sense`` of the first two timing groups of ``related_pin -> pin``
    exchanged (a MUX2's S->X groups), all else of each group (its ``when``, its tables) left in place."""
    (a0, a1), (b0, b1) = _timing(text, cell, pin, related_pin), _timing(text, cell, pin, related_pin, nth=1)
    sense = re.compile(r"timing_sense\s*:\s*(\w+)\s*;")
    sa, sb = sense.search(text, a0, a1), sense.search(text, b0, b1)
    if not sa or not sb or sa.group(1) == sb.group(1):
        raise BenchwireError(f"cell {cell} arc {related_pin}->{pin}: no two groups of different senses")
    for m, new in sorted([(sa, sb.group(1)), (sb, sa.group(1))], key=lambda x: -x[0].start(1)):
        text = text[:m.start(1)] + new + text[m.end(1):]
    return text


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


def swap_tables(text: str, cell: str, related_pin: str, pin: str, a: str, b: str,
                timing_type: str | None = None) -> str:
    """Liberty text with the values of tables ``a`` and ``b`` of one arc (of ``timing_type``, when
    given) exchanged."""
    t0, t1 = _timing(text, cell, pin, related_pin, timing_type)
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


_TOKEN = re.compile(r'[^\s,"\\]+')


def _table(text: str, cell: str, related_pin: str, pin: str, table: str) -> tuple[int, int]:
    """(start, end) of one table group of one arc."""
    t0, t1 = _timing(text, cell, pin, related_pin)
    return _group(text, r"^\s*" + re.escape(table) + r"\s*\([^)]*\)", t0, t1)


def _complex(text: str, g0: int, g1: int, name: str) -> tuple[int, int]:
    """(start, end) of the text inside ``name ( ... );`` of the group ``text[g0:g1]``."""
    m = re.compile(r"\b" + re.escape(name) + r"\s*\((.*?)\)\s*;", re.S).search(text, g0, g1)
    if not m:
        raise BenchwireError(f"table without {name}")
    return m.start(1), m.end(1)


def edit_knot(text: str, cell: str, related_pin: str, pin: str, table: str, i: int, j: int, edit) -> str:
    """Liberty text with the value at (index_1 ``i``, index_2 ``j``) of one table of one arc replaced
    by ``edit(old_token)``, e.g. ``lambda s: f"{10 * float(s):.7g}"`` or ``lambda s: "nan"``."""
    g0, g1 = _table(text, cell, related_pin, pin, table)
    n2 = len(_TOKEN.findall(text[slice(*_complex(text, g0, g1, "index_2"))]))
    v0, v1 = _complex(text, g0, g1, "values")
    toks = list(_TOKEN.finditer(text, v0, v1))
    k = i * n2 + j
    if not (0 <= j < n2 and 0 <= k < len(toks)):
        raise BenchwireError(f"cell {cell} arc {related_pin}->{pin} {table}: no value at ({i}, {j})")
    m = toks[k]
    return text[:m.start()] + edit(m.group(0)) + text[m.end():]


def swap_axes(text: str, cell: str, related_pin: str, pin: str, table: str) -> str:
    """Liberty text with the ``index_1`` and ``index_2`` lists of one table of one arc exchanged
    (its values left as they are)."""
    g0, g1 = _table(text, cell, related_pin, pin, table)
    a, b = _complex(text, g0, g1, "index_1"), _complex(text, g0, g1, "index_2")
    (s0, e0, new0), (s1, e1, new1) = sorted([(a[0], a[1], text[b[0]:b[1]]), (b[0], b[1], text[a[0]:a[1]])])
    return text[:s0] + new0 + text[e0:s1] + new1 + text[e1:]


def _scale_values(group: str, factor: float) -> str:
    """``group`` with every number of every ``values ( ... );`` multiplied by ``factor``."""
    def scale(m: re.Match) -> str:
        nums = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group(0)) * factor:.7g}", m.group(2))
        return m.group(1) + nums + m.group(3)

    return re.sub(r"(\bvalues\s*\()(.*?)(\)\s*;)", scale, group, flags=re.S)


def duplicate_cell(text: str, cell: str, factor: float = 1.0) -> str:
    """Liberty text with a second copy of ``cell`` right after the first, every table value of the
    copy multiplied by ``factor``."""
    c0, c1 = _cell(text, cell)
    start = text.rfind("\n", 0, text.index("cell", c0)) + 1
    return text[:c1] + "\n" + _scale_values(text[start:c1], factor) + text[c1:]


def duplicate_pin(text: str, cell: str, pin: str) -> str:
    """Liberty text with a second copy of one pin group of ``cell`` right after the first."""
    p0, p1 = _pin(text, cell, pin)
    start = text.rfind("\n", 0, text.index("pin", p0)) + 1
    return text[:p1] + "\n" + text[start:p1] + text[p1:]


def duplicate_timing(text: str, cell: str, related_pin: str, pin: str, sense: str | None = None,
                     when: str | None = None) -> str:
    """Liberty text with a second copy of the timing group ``related_pin -> pin`` right after the
    first; the copy's ``timing_sense`` set to ``sense`` and a ``when`` condition added, if given."""
    t0, t1 = _timing(text, cell, pin, related_pin)
    start = text.rfind("\n", 0, text.index("timing", t0)) + 1
    copy = text[start:t1]
    if sense is not None:
        copy = re.sub(r"timing_sense\s*:\s*\w+\s*;", f"timing_sense : {sense};", copy, count=1)
    if when is not None:
        copy = re.sub(r"(related_pin\s*:[^;]*;)", lambda m: f'{m.group(1)}\n        when : "{when}";', copy, count=1)
    return text[:t1] + "\n" + copy + text[t1:]


def set_template_variables(text: str, template: str, variable_1: str, variable_2: str) -> str:
    """Liberty text with the ``variable_1`` and ``variable_2`` of one ``lu_table_template`` replaced."""
    g0, g1 = _group(text, r"^\s*lu_table_template\s*\(\s*\"?" + re.escape(template) + r"\"?\s*\)")
    body = re.sub(r"variable_1\s*:\s*[^;]+;", f"variable_1 : {variable_1};", text[g0:g1], count=1)
    body = re.sub(r"variable_2\s*:\s*[^;]+;", f"variable_2 : {variable_2};", body, count=1)
    return text[:g0] + body + text[g1:]


def scale_axis(text: str, cell: str, related_pin: str, pin: str, table: str, axis: str, factor: float) -> str:
    """Liberty text with every knot of ``axis`` (``index_1`` or ``index_2``) of one table of one arc
    multiplied by ``factor`` (the arc's other tables left as they are)."""
    g0, g1 = _table(text, cell, related_pin, pin, table)
    a0, a1 = _complex(text, g0, g1, axis)
    nums = _TOKEN.sub(lambda m: f"{float(m.group(0)) * factor:.9g}", text[a0:a1])
    return text[:a0] + nums + text[a1:]


def scale_result_value(text: str, related_pin: str, pin: str, table: str, i: int, j: int, factor: float) -> str:
    """A characterisation result's JSON text (``runs/<kit>/<corner>/<cell>.json``) with one value of one
    table of one arc, at transition index ``i`` and load index ``j``, multiplied by ``factor``."""
    import json

    d = json.loads(text)
    (arc,) = [a for a in d["arcs"] if (a["related_pin"], a["pin"]) == (related_pin, pin)]
    arc["tables"][table][i][j] *= factor
    return json.dumps(d, indent=1)
