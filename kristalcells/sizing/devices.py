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

# Gate voltage at the top of a sweep, the supply of each device family
TOP = {"sg13_lv_nmos": 1.3, "sg13_lv_pmos": 1.3, "sg13_hv_nmos": 2.5, "sg13_hv_pmos": 2.5}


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
    """Sweeps |Vgs| from 0 to the device's supply at a fixed |Vds| and source-to-bulk voltage. For a PMOS
    the bulk sits vsb above the source, for an NMOS vsb below it."""
    if model not in MODELS:
        raise SimulationError(f"no device model {model}")
    corner = spice.corner(corner_name)
    sign = 1 if MODELS[model] == "n" else -1
    instance = f"@n.xm.n{model}"
    body = (f"Vd d 0 {sign * vds:g}\nVg g 0 0\nVb b 0 {-sign * vsb:g}\n"
            f"XM d g 0 b {model} w={w:g}u l={l:g}u ng={ng}\n")
    terms = " ".join(f"{instance}[{name}]" for name in ("gm", "gds", "cgg"))
    control = (f"save i(vd) {terms}\ndc vg 0 {sign * TOP[model]:g} {sign * STEP:g}\n"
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


# ----------------------------------------------------------------------------
# npn13G2
# ----------------------------------------------------------------------------

NPN_TOP = 1.0

# The sweep turns the model's self-heating off, since its thermal node takes a NaN at a few Vce points at
# the hot corners and ngspice then reports a singular matrix. At the buffer's 0.1 mW a device warms by
# about 1 K, which moves Vbe by 2 mV.
SELF_HEATING = 0


@dataclasses.dataclass(frozen=True)
class NpnPoint:
    vbe: float
    ic:  float
    ib:  float
    gm:  float
    gpi: float
    go:  float
    cbe: float
    cbc: float
    ccs: float


@functools.lru_cache(maxsize=None)
def npn_sweep(corner_name, nx, vce):
    """Collector current and small-signal terms of an npn13G2 against Vbe at a fixed Vce."""
    corner = spice.corner(corner_name)
    instance = "@q.xq.qnpn13g2"
    body = f"Vc c 0 {vce:g}\nVb b 0 0\nXQ c b 0 0 npn13G2 Nx={nx} selft={SELF_HEATING}\n"
    terms = ["ic", "ib", "gm", "gpi", "gx", "cbe", "cbep", "cbc", "cbcp"]
    saved = " ".join(f"{instance}[{name}]" for name in terms)
    control = (f"save i(vc) {saved}\ndc vb 0.4 {NPN_TOP:g} 0.002\n"
               f"wrdata npn.txt {saved}\n")
    _, table = spice.run(body, corner, control, name="sweep-npn", outputs=("npn.txt",))
    data = spice.table(table, 2 * len(terms), "the sweep of npn13G2")
    values = {name: data[:, 2 * index + 1] for index, name in enumerate(terms)}
    return data[:, 0], values


def npn_point(corner_name, nx, ic, vce):
    """The operating point of an npn13G2 at a collector current and Vce."""
    # Vce is taken on a 10 mV grid so that the loops of a hand sizing reuse their sweeps.
    vce = round(vce, 2)
    vbe, values = npn_sweep(corner_name, int(nx), vce)
    current = values["ic"]
    if not current[0] < ic < current[-1]:
        raise SimulationError(f"{ic:.3g} A lies outside the swept range {current[0]:.3g} to {current[-1]:.3g} A")
    at = float(np.interp(np.log(ic), np.log(current), vbe))
    pick = lambda name: float(np.interp(at, vbe, values[name]))  # noqa: E731
    higher_vbe, higher = npn_sweep(corner_name, int(nx), round(vce + 0.1, 2))
    go = (float(np.interp(at, higher_vbe, higher["ic"])) - pick("ic")) / 0.1
    # In VBIC the parasitic transistor's base-emitter junction is the npn's outer base-collector junction,
    # and its base-collector junction is the npn's collector-substrate junction.
    return NpnPoint(at, pick("ic"), pick("ib"), pick("gm"), pick("gpi"), go,
                    pick("cbe"), pick("cbc") + pick("cbep"), pick("cbcp"))


@functools.lru_cache(maxsize=None)
def npn_input_capacitance(corner_name, nx, vbe, vce, frequency):
    """Capacitance in F into the base of an npn13G2 at a bias, with its collector held, from the imaginary
    part of the base current in an .ac run. It holds the junctions, the stored charge and what the base
    resistance makes of them at that frequency."""
    corner = spice.corner(corner_name)
    body = (f"Vc c 0 {vce:g}\nVb b 0 dc {vbe:g} ac 1\n"
            f"XQ c b 0 0 npn13G2 Nx={nx} selft={SELF_HEATING}\n")
    control = (f"ac lin 1 {frequency:g} {frequency:g}\n"
               f"let input_f = -imag(i(vb))/(2*pi*{frequency:g})\nprint input_f\n")
    text = spice.run(body, corner, control, name="npn-input")
    return spice.values(text, ["input_f"])["input_f"]


# ----------------------------------------------------------------------------
# Capacitances of one MOS device
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def mos_caps(corner_name, model, w, l, ng, vgs, vds):
    """Gate and drain capacitances in F of a MOS device at a bias: cgg, and at the drain the junction, the
    overlap and the intrinsic gate-drain part."""
    if model not in MODELS:
        raise SimulationError(f"no device model {model}")
    sign = 1 if MODELS[model] == "n" else -1
    instance = f"@n.xm.n{model}"
    body = f"Vd d 0 {sign * vds:g}\nVg g 0 {sign * vgs:g}\nXM d g 0 0 {model} w={w:g}u l={l:g}u ng={ng}\n"
    names = ("cgg", "cjd", "cgdol", "cgd")
    control = "op\n" + "".join(f"let {name}_f = abs({instance}[{name}])\nprint {name}_f\n" for name in names)
    text = spice.run(body, spice.corner(corner_name), control, name=f"caps-{model}")
    found = spice.values(text, [f"{name}_f" for name in names])
    return {name: found[f"{name}_f"] for name in names}
