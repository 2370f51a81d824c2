"""The table of a source-drain asymmetric device (``nrd != nrs``): one symmetric table per direction.

The symmetric form (:mod:`.table`) is odd in Vds by construction, so it describes a device
whose drain and source are alike. Where the drawn diffusion gives the two terminals different
squares (``nrd != nrs``; in the landed library only bw_buf_1's four devices, whose shared
contact lies far from the gates) the kit's current depends on which terminal is the source:
the series resistance of the source degenerates the gate drive, that of the drain only
lowers Vds. Measured (ngspice 45, tt, 25 C, on-state current with the instance's own ``sa``/``sb``;
terminals exchanged against as drawn):

====  =====================  =====  ======  ======  =========
      kit device             W um   nrd     nrs     exchanged
====  =====================  =====  ======  ======  =========
X0    nfet_01v8              0.65   0.2231  0.6231  +8.19 %
X1    nfet_01v8              0.42   0.6905  0.3452  -4.86 %
X2    pfet_01v8_hvt          0.65   0.5077  0.2231  -7.45 %
X3    pfet_01v8_hvt          1.00   0.145   0.365   +8.75 %
====  =====================  =====  ======  ======  =========

A transient of bw_buf_1 (50 ps input ramp, 5 and 20 fF) with every device's ``nrd``/``nrs``
exchanged is 5.5 to 6.6 % faster; with both at their mean, 2.7 to 3.3 % faster. Two of the
four devices (X1, X2) conduct with the terminal written as drain at their rail, i.e. in the
direction a table of the drawn set would only mirror. Neither a symmetric table of the drawn set
nor one of the mean squares (on-current 2.5 to 4.2 % off either way) describes them: the drawn
set's symmetric table misses the devices stage's bars above threshold (|Vds| >= 0.1 V, rms <=
2 %, p95 <= 4 %) on all four devices, rms 2.3 to 3.4 %, p95 4.9 to 7.3 %.

The choice: two tables of the symmetric form, each fitted to a sweep in which the drain is the
high side (n-type), the *forward* one with the drawn ``nrd``/``nrs`` and the *reverse* one with
them exchanged (the device seen from its other terminal; measured: the same current as the drawn
device reversed to 4e-5). The channel current is the forward table's where vd >= vs and the
reverse table's where vd < vs: each direction is what its sweep measured, and the pair is
checked over the whole box (either side of Vds = 0) against the kit device as drawn
(:mod:`.accuracy`): above threshold, rms 0.15 to 0.54 %, p95 0.36 to 0.94 %. Cost: one more
sweep per asymmetric device (four in the landed library).

At Vds = 0 both tables are zero and have the same Vds = 0 conductance (the same network seen
from either end: the two sweeps agree to 1e-7), so the current is continuous; its slope there is
that conductance times each table's own M(Vds = 0), which the window form fits (it does not hold
it at 1, see :mod:`.table`), so the slope may step at Vds = 0: measured up to 2.9 % (nfet X0, vg
1.2 V, vm 0), 1.4 to 2.9 % over the four devices. The kit's current has an even part in Vds
there that no odd form carries. Each terminal's leakage to the bulk is the forward table's (the
two sweeps' Vds = 0 leakage differs only by the drop on a few hundred ohms). A symmetric device
(``nrd == nrs``) takes its one table.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import BenchwireError
from .spec import DeviceSpec
from .table import DeviceTable, _Terminals


@dataclass
class DirectedTable(_Terminals):
    """The two direction tables of an asymmetric device (n-type coordinates inside).

    Attributes
    ----------
    spec : DeviceSpec
        The device as drawn (``nrd`` for the terminal written as drain).
    forward : DeviceTable
        Fitted to the sweep of ``spec``: used where vd >= vs.
    reverse : DeviceTable
        Fitted to the sweep of ``spec.reversed()``: used where vd < vs.
    """

    spec: DeviceSpec
    forward: DeviceTable
    reverse: DeviceTable

    label = "table"

    def __post_init__(self) -> None:
        if self.forward.spec != self.spec or self.reverse.spec != self.spec.reversed():
            raise BenchwireError(f"directed table {self.spec.name}: forward table {self.forward.spec.name} and "
                                 f"reverse table {self.reverse.spec.name} are not the device and its reverse")

    def channel(self, vg, vs, vd) -> np.ndarray:
        """Channel current (A) from drain to source, n-type coordinates (V): the forward table's
        where vd >= vs, the reverse table's elsewhere."""
        vg, vs, vd = (np.ravel(x) for x in np.broadcast_arrays(*(np.asarray(x, float) for x in (vg, vs, vd))))
        self.check_range(vg=vg, vs=vs, vd=vd)
        out = np.empty(vg.shape)
        fwd = vd >= vs
        for sel, tab in ((fwd, self.forward), (~fwd, self.reverse)):
            if sel.any():
                out[sel] = tab.channel(vg[sel], vs[sel], vd[sel])
        return out

    def junction(self, vg, v) -> np.ndarray:
        """Current (A) into a source/drain terminal at ``v`` to the bulk, the gate at ``vg`` (V)."""
        return self.forward.junction(vg, v)

    def g(self, vg, u) -> np.ndarray:
        """Channel conductance at Vds = 0 (S): the forward table's."""
        return self.forward.g(vg, u)

    # -- what the devices stage reports of a table -------------------------------------------
    @property
    def g_on(self) -> float:
        return self.forward.g_on

    @property
    def i_on(self) -> float:
        """On-current (A) with the terminal written as drain at the supply (the forward sweep's)."""
        return self.forward.i_on

    @property
    def floor(self) -> float:
        """The larger of the two sweeps' current floors (A)."""
        return max(self.forward.floor, self.reverse.floor)

    @property
    def continued_g(self) -> int:
        return self.forward.continued_g + self.reverse.continued_g

    @property
    def strong_nodes(self) -> int:
        return self.forward.strong_nodes + self.reverse.strong_nodes

    @property
    def weak_nodes(self) -> int:
        return self.forward.weak_nodes + self.reverse.weak_nodes

    @property
    def held_nodes(self) -> int:
        return self.forward.held_nodes + self.reverse.held_nodes

    @property
    def source(self) -> str:
        return f"{self.forward.source} + {self.reverse.source}"
