"""Process-kit discovery: paths of the tool set-ups and model files of one installed kit."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError
from .scope import check_kit


@dataclass(frozen=True)
class Kit:
    """An installed process kit.

    Attributes
    ----------
    name : str
        Kit name, e.g. ``"sky130A"``.
    root : Path
        ``$PDK_ROOT/<name>``.
    """

    name: str
    root: Path

    @property
    def magicrc(self) -> Path:
        return self.root / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def netgen_setup(self) -> Path:
        return self.root / "libs.tech" / "netgen" / f"{self.name}_setup.tcl"

    @property
    def klayout_drc(self) -> Path:
        return self.root / "libs.tech" / "klayout" / "drc" / f"{self.name}_mr.drc"

    @property
    def model_dir(self) -> Path:
        """Folder of the combined (continuous) model files chosen for ngspice."""
        return self.root / "libs.tech" / "combined" / "continuous"

    @property
    def hd_liberty_dir(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    def hd_liberty(self, corner: str = "tt_025C_1v80") -> Path:
        """Path of the shipped sky130_fd_sc_hd Liberty of one corner (comparison peer only)."""
        return self.hd_liberty_dir / f"sky130_fd_sc_hd__{corner}.lib"

    @property
    def hd_spice(self) -> Path:
        return self.root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def pdk_root() -> Path:
    """Return ``$PDK_ROOT`` (read at call time), or raise KitError."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("nokit: PDK_ROOT is not set")
    return Path(root)


def load_kit(name: str = "sky130A", root: Path | None = None) -> Kit:
    """Find an installed kit.

    Parameters
    ----------
    name : str
        Kit name.
    root : Path, optional
        Folder holding the kits; ``$PDK_ROOT`` by default.

    Raises
    ------
    KitError
        With ``nokit`` in the message when the kit is not one benchwire runs
        (:mod:`benchwire.scope`) or is not installed.
    """
    check_kit(name)
    base = Path(root) if root is not None else pdk_root()
    kit = Kit(name=name, root=base / name)
    if not kit.root.is_dir():
        raise KitError(f"nokit: kit {name!r} is not installed at {kit.root}")
    for need in (kit.magicrc, kit.netgen_setup, kit.model_dir):
        if not need.exists():
            raise KitError(f"nokit: kit {name!r} lacks {need}")
    return kit
