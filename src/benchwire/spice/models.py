"""Model-file subsets: only the FET subcircuits a deck needs, copied to a cache folder.

The chosen model set is the kit's ``libs.tech/combined`` continuous BSIM4 models
(``sky130.lib.spice``'s own sections, as files). Loading only the needed
subcircuits is some fifty times faster than loading the whole library.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import KitError
from ..fsutil import cache_root, sha256_of, write_atomic
from ..kit import Kit

#: Human-readable name of the model set, quoted in every Liberty header.
MODEL_SET = "sky130A libs.tech/combined/continuous (BSIM4), subset of sky130_fd_pr subcircuits"

#: FET subcircuits benchwire's cells use.
DEFAULT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")

_CORNER_FET = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


@dataclass(frozen=True)
class ModelSet:
    """A model include file for ngspice and the digest of everything it loads."""

    include: Path
    digest: str
    corner: str
    description: str = MODEL_SET

    def line(self) -> str:
        """The ``.include`` line for a deck."""
        return f".include {self.include}"


def _subckt_text(models_fet: Path, names: tuple[str, ...]) -> str:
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


def model_set(kit: Kit, corner: str = "tt", devices: tuple[str, ...] = DEFAULT_DEVICES) -> ModelSet:
    """Build (or reuse) the model subset for ``corner`` in the cache folder.

    Parameters
    ----------
    kit : Kit
        The installed kit.
    corner : str
        FET corner, one of tt, ss, ff, sf, fs.
    devices : tuple of str
        Subcircuit names to keep.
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
    sub = _subckt_text(fet, tuple(devices))
    contents = [p.read_bytes() for p in params]
    digest = sha256_of(corner, sub, *contents)
    folder = cache_root() / "models" / f"{kit.name}-{corner}-{digest[:16]}"
    inc = folder / "models.lib"
    if not inc.exists():
        write_atomic(folder / "fets.spice", sub)
        head = [
            f"* benchwire model subset: {MODEL_SET}, corner {corner}",
            ".param MC_MM_SWITCH=0",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1",
        ]
        head += [f".include {p}" for p in params]
        head.append(f".include {folder / 'fets.spice'}")
        write_atomic(inc, "\n".join(head) + "\n")
    return ModelSet(include=inc, digest=digest, corner=corner)
