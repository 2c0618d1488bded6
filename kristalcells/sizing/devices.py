# ============================================================================
# devices.py  Single-device operating points from ngspice sweeps
# ============================================================================

import dataclasses
import functools

import numpy as np

from .. import spice
from ..spice import SimulationError

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
STEP   = 0.002
TOP    = 1.3


@dataclasses.dataclass(frozen=True)
class Point:
    vgs: float
    ids: float
    gm:  float
    gds: float
    cgg: float

    @property
    def gm_over_id(self):
        return self.gm / self.ids


@dataclasses.dataclass(frozen=True)
class Sweep:
    """Drain current and small-signal terms against the gate voltage, all as magnitudes."""
    vgs: np.ndarray
    ids: np.ndarray
    gm:  np.ndarray
    gds: np.ndarray
    cgg: np.ndarray

    def at_current(self, current):
        if not self.ids[0] < current < self.ids[-1]:
            raise SimulationError(f"{current:.3g} A lies outside the swept range {self.ids[0]:.3g} to {self.ids[-1]:.3g} A")
        logs = np.log(self.ids)
        vgs = float(np.interp(np.log(current), logs, self.vgs))
        return self.at_voltage(vgs)

    def at_voltage(self, vgs):
        pick = lambda values: float(np.interp(vgs, self.vgs, values))
        return Point(vgs, pick(self.ids), pick(self.gm), pick(self.gds), pick(self.cgg))


@functools.lru_cache(maxsize=None)
def sweep(corner_name, model, w, l, ng, vds, vsb):
    """Sweeps |Vgs| from 0 to 1.3 V at a fixed |Vds| and source-to-bulk voltage. For a PMOS the bulk sits
    vsb above the source, for an NMOS vsb below it."""
    if model not in MODELS:
        raise SimulationError(f"no device model {model}")
    corner = spice.corner(corner_name)
    sign = 1 if MODELS[model] == "n" else -1
    instance = f"@n.xm.n{model}"
    body = (f"Vd d 0 {sign * vds:g}\nVg g 0 0\nVb b 0 {-sign * vsb:g}\n"
            f"XM d g 0 b {model} w={w:g}u l={l:g}u ng={ng}\n")
    terms = " ".join(f"{instance}[{name}]" for name in ("gm", "gds", "cgg"))
    control = (f"save i(vd) {terms}\ndc vg 0 {sign * TOP:g} {sign * STEP:g}\n"
               f"wrdata sweep.txt i(vd) {terms}\n")
    _, table = spice.run(body, corner, control, name=f"sweep-{model}", outputs=("sweep.txt",))
    data = spice.table(table, 8, f"the sweep of {model}")
    vgs, ids = np.abs(data[:, 0]), np.abs(data[:, 1])
    if np.any(np.diff(ids) <= 0):
        keep = np.concatenate([[True], np.diff(ids) > 0])
        vgs, ids, data = vgs[keep], ids[keep], data[keep]
    return Sweep(vgs, ids, np.abs(data[:, 3]), np.abs(data[:, 5]), np.abs(data[:, 7]))


def point(corner_name, model, w, l, ng, current, vds, vsb=0.0):
    """The operating point at a drain current, from a sweep at that Vds and Vsb."""
    return sweep(corner_name, model, round(w, 4), round(l, 4), int(ng), round(vds, 3), round(vsb, 3)).at_current(current)
