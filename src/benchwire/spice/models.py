"""Model-file subsets: only the FET subcircuits a deck needs, and of those only the usable bins.

The chosen model set is the kit's ``libs.tech/combined`` continuous BSIM4 models
(``sky130.lib.spice``'s own sections, as files). Loading only the needed
subcircuits is some fifty times faster than loading the whole library. Each FET
subcircuit holds dozens of binned ``.model`` cards (``lmin``/``lmax``/``wmin``/
``wmax``); ngspice parses every card of every deck, so only the bins that a
device of benchwire's cells (or of the kit peer cells), as drawn, can select are
kept, in their original order, so that ngspice picks the same card as from the
whole file. A device of any other size selects no card and ngspice stops with
"could not find a valid modelname", which the runner reports as an error naming
the deck.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import BenchwireError, KitError
from ..fsutil import cache_root, read_text, sha256_of, write_atomic
from ..kit import Kit
from .netlist import logical_lines

#: Human-readable name of the model set, quoted in every Liberty header.
MODEL_SET = "sky130A libs.tech/combined/continuous (BSIM4), subset of sky130_fd_pr subcircuits"

#: FET subcircuits benchwire's cells use.
DEFAULT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")

_CORNER_FET = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}

#: Kit cells whose own netlists the verify stage simulates with these models (its KIT_PEERS).
PEER_CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1")
#: Slack (m) on bin limits when choosing which cards to keep. ngspice takes a value within
#: 1e-9 (absolute, in m) of a limit as on it; keeping a wider margin only keeps more cards.
BIN_SLACK = 2e-9

#: SPICE number suffixes (case-insensitive; ``meg`` before ``m``).
_SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUMBER_RE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_PARAM_RE = re.compile(r"(\w+)\s*=\s*([^\s=]+)")
_BIN_KEYS = ("lmin", "lmax", "wmin", "wmax")


def spice_number(text: str) -> float:
    """Value of a SPICE number such as ``0.65``, ``650000u`` or ``1e+06u``.

    Raises
    ------
    ValueError
        When ``text`` is not a plain number with an optional scale suffix.
    """
    m = _NUMBER_RE.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, unit = float(m.group(1)), m.group(2).lower()
    for suffix, factor in _SUFFIX:
        if unit.startswith(suffix):
            return value * factor
    return value


@dataclass(frozen=True, order=True)
class Geometry:
    """Channel width and length of a device as ngspice bins it (m, after ``.option scale``)."""

    w: float
    l: float


def netlist_geometries(text: str, source: str, devices: tuple[str, ...], scale: float) -> set[Geometry]:
    """Width and length of every subcircuit instance of ``devices`` in a netlist.

    Parameters
    ----------
    text : str
        SPICE netlist.
    source : str
        File name for messages.
    devices : tuple of str
        FET subcircuit names to look for.
    scale : float
        ``.option scale`` of the models (m per netlist unit).

    Returns
    -------
    set of Geometry
        Each instance's ``w`` and ``l`` in m; with ``nf`` above 1 also the
        per-finger width (ngspice bins on ``w/nf`` when ``wnflag`` is set).

    Raises
    ------
    BenchwireError
        Naming ``source`` when a device has no numeric ``w`` or ``l``.
    """
    want = set(devices)
    out: set[Geometry] = set()
    for line in logical_lines(text):
        tok = line.split()
        if tok[0][0].upper() != "X" or not want.intersection(tok):
            continue
        params = {k.lower(): v for k, v in _PARAM_RE.findall(line)}
        try:
            w, l = spice_number(params["w"]) * scale, spice_number(params["l"]) * scale
            nf = spice_number(params.get("nf", "1"))
        except (KeyError, ValueError) as exc:
            raise BenchwireError(f"{source}: device {tok[0]}: no numeric w and l ({exc})") from None
        out.add(Geometry(w, l))
        if nf > 1:
            out.add(Geometry(w / nf, l))
    return out


def bin_limits(card: str, source: str) -> tuple[float, float, float, float] | None:
    """(lmin, lmax, wmin, wmax) of a ``.model`` card (m), or None for a card that is not a bin.

    ngspice treats a card as a bin only when it gives all four limits.

    Raises
    ------
    KitError
        Naming ``source`` (and ``nokit``) when a limit is given but is not a number.
    """
    params = {k.lower(): v for k, v in _PARAM_RE.findall(card)}
    if not all(k in params for k in _BIN_KEYS):
        return None
    try:
        return tuple(spice_number(params[k]) for k in _BIN_KEYS)  # type: ignore[return-value]
    except ValueError as exc:
        raise KitError(f"nokit: {source}: model card {card.split()[1]}: bad bin limit ({exc})") from None


def bin_selectable(limits: tuple[float, float, float, float], geometries, slack: float = BIN_SLACK) -> bool:
    """True when some geometry lies within the bin's closed limits, widened by ``slack`` (m)."""
    lmin, lmax, wmin, wmax = limits
    return any(lmin - slack <= g.l <= lmax + slack and wmin - slack <= g.w <= wmax + slack for g in geometries)


def keep_bins(text: str, geometries, source: str) -> tuple[str, list[str]]:
    """``text`` without the binned ``.model`` cards that no geometry can select.

    Parameters
    ----------
    text : str
        Model text (subcircuits with ``.model`` cards and ``+`` continuation lines).
    geometries : iterable of Geometry
        Device sizes (m) that decks will use.
    source : str
        File name for messages.

    Returns
    -------
    (str, list of str)
        The filtered text, every other line as it was and in its order, and
        the names of the cards kept.
    """
    geoms = tuple(geometries)
    lines = text.splitlines(keepends=True)
    out: list[str] = []
    kept: list[str] = []
    i = 0
    while i < len(lines):
        tok = lines[i].split()
        if not (tok and tok[0].lower() == ".model"):
            out.append(lines[i])
            i += 1
            continue
        j = i + 1
        while j < len(lines) and lines[j].lstrip().startswith("+"):
            j += 1
        card = " ".join(ln.strip().lstrip("+") for ln in lines[i:j])
        limits = bin_limits(card, source)
        if limits is None or bin_selectable(limits, geoms):
            out.extend(lines[i:j])
            kept.append(tok[1] if len(tok) > 1 else "")
        i = j
    return "".join(out), kept


def model_scale(models_global: Path) -> float:
    """The ``.option scale`` of the kit's global model file (m per netlist unit; 1 when unset)."""
    for line in logical_lines(read_text(models_global, "model file")):
        m = re.match(r"\.options?\s+(?:.*\s)?scale\s*=\s*(\S+)", line, re.I)
        if m:
            try:
                return spice_number(m.group(1))
            except ValueError:
                raise KitError(f"nokit: {models_global}: bad .option scale {m.group(1)!r}") from None
    return 1.0


#: The checkout this package was installed from (editable install): its ``cells/``.
CHECKOUT = Path(__file__).resolve().parents[3]


def cell_geometries(kit: Kit, devices: tuple[str, ...] = DEFAULT_DEVICES, checkout: Path = CHECKOUT,
                    peers: tuple[str, ...] = PEER_CELLS) -> set[Geometry]:
    """Device sizes (m) that benchwire simulates, read from the netlists.

    Every ``.spice`` file under ``<checkout>/cells/<kit>/`` (plain, extracted
    ``.rc.spice`` and schematic ``.sch.spice``) and the kit's own netlists of
    ``peers``, as drawn.

    Raises
    ------
    BenchwireError
        Naming the file, when there are no cell netlists or one is unreadable or
        has a device without a numeric size (KitError, with ``nokit``, for the
        kit's files).
    """
    scale = model_scale(kit.model_dir / "models_global.spice")
    folder = Path(checkout) / "cells" / kit.name
    files = sorted(folder.glob("*/*.spice"))
    if not files:
        raise BenchwireError(f"{folder}: no cell netlists to take device sizes from")
    found: set[Geometry] = set()
    for path in files:
        found |= netlist_geometries(read_text(path, "cell netlist"), str(path), devices, scale)
    peer_text = read_text(kit.hd_spice, "kit cell netlist")
    for cell in peers:
        block = _peer_block(peer_text, cell)
        if block is None:
            raise KitError(f"nokit: {kit.hd_spice}: no subckt {cell}")
        found |= netlist_geometries(block, f"{kit.hd_spice} ({cell})", devices, scale)
    return found


def _peer_block(text: str, cell: str) -> str | None:
    """The ``.subckt cell ... .ends`` lines of a library netlist, or None."""
    keep: list[str] = []
    for line in logical_lines(text):
        tok = line.split()
        if not keep and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            keep.append(line)
        elif keep:
            keep.append(line)
            if tok[0].lower() == ".ends":
                return "\n".join(keep)
    return None


@dataclass(frozen=True)
class ModelSet:
    """A model include file for ngspice and the digest of everything it loads."""

    include: Path
    digest: str
    corner: str
    description: str = MODEL_SET

    def line(self) -> str:
        """The ``.include`` line for a deck."""
        return f'.include "{self.include}"'


def subckt_text(models_fet: Path, names: tuple[str, ...]) -> str:
    """Copy the ``.subckt ... .ends`` blocks of ``names`` out of the kit's FET model file."""
    want = set(names)
    found: set[str] = set()
    out: list[str] = []
    inside = False
    with open(models_fet) as fh:
        for line in fh:
            tok = line.split()
            if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] in want:
                inside = True
                found.add(tok[1])
            if inside:
                out.append(line)
                if tok and tok[0].lower() == ".ends":
                    inside = False
    missing = want - found
    if missing:
        raise KitError(f"nokit: {models_fet} has no subcircuit {', '.join(sorted(missing))}")
    return "".join(out)


def model_set(kit: Kit, corner: str = "tt", devices: tuple[str, ...] = DEFAULT_DEVICES,
              geometries=None) -> ModelSet:
    """Build (or reuse) the model subset for ``corner`` in the cache folder.

    Parameters
    ----------
    kit : Kit
        The installed kit.
    corner : str
        FET corner, one of tt, ss, ff, sf, fs.
    devices : tuple of str
        Subcircuit names to keep.
    geometries : iterable of Geometry, optional
        Device sizes (m) whose bins are kept, for every kept subcircuit alike;
        :func:`cell_geometries` (benchwire's cells and the kit peers) by
        default. A deck with a device of another size fails in
        ngspice ("could not find a valid modelname"): pass its size here.
    """
    if corner not in _CORNER_FET:
        raise KitError(f"nokit: corner {corner!r} unknown for {kit.name}")
    cdir = kit.model_dir
    params = [
        cdir / f"parameters_fet_{_CORNER_FET[corner]}.spice",
        cdir / "parameters_res_nom.spice",
        cdir / "parameters_cap_nom.spice",
        cdir / "models_global.spice",
    ]
    fet = cdir / "models_fet.spice"
    for p in params + [fet]:
        if not p.exists():
            raise KitError(f"nokit: model file {p} missing")
    geoms = sorted(set(geometries) if geometries is not None else cell_geometries(kit, tuple(devices)))
    if not geoms:
        raise BenchwireError(f"{kit.name} models: no device sizes to keep model bins for")
    sub, _ = keep_bins(subckt_text(fet, tuple(devices)), geoms, str(fet))
    contents = [p.read_bytes() for p in params]
    digest = sha256_of(corner, sub, *contents)
    folder = cache_root() / "models" / f"{kit.name}-{corner}-{digest[:16]}"
    inc, fets = folder / "models.lib", folder / "fets.spice"
    head = [
        f"* benchwire model subset: {MODEL_SET}, corner {corner}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    head += [f'.include "{p}"' for p in params]
    head.append(f'.include "{fets}"')
    # written when missing or unlike what this code writes (a cache kept from an older benchwire)
    for path, text in ((fets, sub), (inc, "\n".join(head) + "\n")):
        try:
            same = path.read_text() == text
        except (OSError, UnicodeDecodeError):
            same = False
        if not same:
            write_atomic(path, text)
    return ModelSet(include=inc, digest=digest, corner=corner)
