"""Exceptions raised by benchwire, each carrying the file or deck it concerns."""


class BenchwireError(Exception):
    """Base class of benchwire errors."""


class KitError(BenchwireError):
    """A process kit is missing or incomplete; the message contains ``nokit``."""


class SpiceError(BenchwireError):
    """An ngspice run failed or did not converge; the message names the deck."""


class ToolError(BenchwireError):
    """An EDA tool (magic, netgen, sta, yosys, klayout) failed or warned."""


class CheckError(BenchwireError):
    """A measured figure is outside its tolerance."""
