# ============================================================================
# comparator.py  Hand sizing of the current comparator kc_comparator
# ============================================================================

import dataclasses
import functools
import math
import os
import re
from pathlib import Path

from .. import spice
from ..spice import SimulationError
from . import devices

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# Each device as (model, total width um, length um, fingers). The schematic
# cells/kc_comparator.spice holds the same values, which a test compares.
DEVICES = {
    "MR":   ("sg13_lv_pmos", 2.0,  0.5,  2),
    "MP":   ("sg13_lv_pmos", 2.0,  0.5,  2),
    "MN":   ("sg13_lv_nmos", 2.0,  0.5,  2),
    "PB":   ("sg13_lv_pmos", 2.0,  0.5,  2),
    "NS":   ("sg13_lv_nmos", 2.0,  0.5,  2),
    "ND":   ("sg13_lv_nmos", 5.0,  0.26, 2),
    "PD":   ("sg13_lv_pmos", 10.0, 0.26, 4),
    "N1":   ("sg13_lv_nmos", 5.0,  0.26, 2),
    "P1":   ("sg13_lv_pmos", 10.0, 0.26, 4),
    "P2":   ("sg13_lv_pmos", 1.6,  0.26, 4),
    "N2":   ("sg13_lv_nmos", 0.8,  0.26, 2),
    "P3":   ("sg13_lv_pmos", 1.6,  0.26, 4),
    "N3":   ("sg13_lv_nmos", 0.8,  0.26, 2),
    "PBR":  ("sg13_lv_pmos", 1.0,  0.5,  1),
    "NSR":  ("sg13_lv_nmos", 1.0,  0.5,  1),
    "NDR":  ("sg13_lv_nmos", 2.5,  0.26, 1),
    "PDR":  ("sg13_lv_pmos", 5.0,  0.26, 2),
    "N1R":  ("sg13_lv_nmos", 2.5,  0.26, 1),
    "P1R":  ("sg13_lv_pmos", 5.0,  0.26, 2),
    "P2R":  ("sg13_lv_pmos", 0.8,  0.26, 2),
    "N2R":  ("sg13_lv_nmos", 0.4,  0.26, 1),
    "P3R":  ("sg13_lv_pmos", 0.8,  0.26, 2),
    "N3R":  ("sg13_lv_nmos", 0.4,  0.26, 1),
    "NA":   ("sg13_lv_nmos", 1.0,  0.26, 1),
    "NAR":  ("sg13_lv_nmos", 1.0,  0.26, 1),
    "TL":   ("sg13_lv_nmos", 16.0, 0.5,  16),
    "PL":   ("sg13_lv_pmos", 2.0,  0.26, 4),
    "PM":   ("sg13_lv_pmos", 2.0,  0.26, 4),
    "PC":   ("sg13_lv_pmos", 1.0,  0.26, 2),
    "NC":   ("sg13_lv_nmos", 4.0,  0.5,  4),
    "I1P":  ("sg13_lv_pmos", 1.0,  0.13, 2),
    "I1N":  ("sg13_lv_nmos", 0.5,  0.13, 1),
    "I2P":  ("sg13_lv_pmos", 4.0,  0.13, 2),
    "I2N":  ("sg13_lv_nmos", 2.0,  0.13, 2),
    "UA":   ("sg13_lv_nmos", 1.5,  0.26, 6),
    "UB":   ("sg13_lv_nmos", 0.25, 0.26, 1),
    "TU":   ("sg13_lv_nmos", 4.0,  0.5,  4),
    "UL":   ("sg13_lv_pmos", 0.5,  0.26, 1),
    "UM":   ("sg13_lv_pmos", 0.5,  0.26, 1),
    "UP":   ("sg13_lv_pmos", 1.0,  0.13, 1),
}

# Reference current into IREF, and the pairs of core and replica devices
# whose mismatch moves the trip
IREF      = 1.7e-6
THRESHOLD = 3.5e-6
REPLICA   = {"P2": "P2R", "N2": "N2R", "P3": "P3R", "N3": "N3R", "N1": "N1R", "ND": "NDR", "P1": "P1R",
             "PD": "PDR", "NA": "NAR"}

# The headroom rules of the architecture, section 2.5
DRAIN_RULE      = 0.25
SATURATION_RULE = 0.05
GAIN_RULE       = 10.0

# Fixed-point iterations stop when no node voltage moves by more than this.
SETTLED    = 0.2e-3
ITERATIONS = 20


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner:          str
    vdd:             float
    stack_ua:        float
    idle_ua:         float
    nodes_v:         dict
    inverter_ua:     float
    gain:            float
    zin_open_kohm:   float
    zin_closed_kohm: float
    swing_mv_per_ua: float
    headroom_v:      dict
    power_mw:        float
    sigma_ua:        float


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Device look-ups
# ----------------------------------------------------------------------------

def _sweep(corner_name, name, vds, vsb=0.0):
    model, w, l, ng = DEVICES[name]
    return devices.sweep(corner_name, model, round(w, 4), round(l, 4), int(ng), round(vds, 3), round(vsb, 3))


def _point(corner_name, name, current, vds, vsb=0.0):
    model, w, l, ng = DEVICES[name]
    return devices.point(corner_name, model, w, l, ng, current, vds, vsb)


def _diode(corner_name, name, current, vsb=0.0):
    """Operating point of a diode-connected device, whose Vds equals its Vgs."""
    vgs = 0.4
    for _ in range(ITERATIONS):
        found = _point(corner_name, name, current, vgs, vsb)
        if abs(found.vgs - vgs) < SETTLED:
            return found
        vgs = found.vgs
    raise SimulationError(f"the diode {name} at {corner_name} did not settle in {ITERATIONS} iterations")


def slope_factor(corner_name, name, vds, vsb, temp_c):
    """The slope factor n = 1/(VT max gm/Id), from the weak-inversion end of a sweep."""
    sweep = _sweep(corner_name, name, vds, vsb)
    return 1.0 / (thermal_voltage(temp_c) * float(max(sweep.gm / sweep.ids)))


def saturation_voltage(point, slope, vt):
    """EKV estimate of Vdsat, 4 VT in weak inversion and Vgs - Vt + 2 VT in strong inversion."""
    return 2.0 * point.ids / (slope * point.gm) + 2.0 * vt


def bisect(function, low, high, steps=60):
    """Root of an increasing function between low and high, halving the interval on a log scale."""
    if not function(low) < 0.0 < function(high):
        raise SimulationError(f"no root between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) < 0.0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def linear_bisect(function, low, high, steps=60):
    """Root of an increasing function between low and high on a linear scale."""
    if not function(low) < 0.0 < function(high):
        raise SimulationError(f"no root between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) < 0.0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def mirrored(corner_name, name, vgs, vds):
    """Drain current of a mirror output device at a gate voltage and drain voltage."""
    return _sweep(corner_name, name, vds).at_voltage(vgs).ids


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# The kit draws delvto per device with a sigma of delvto_mm/sqrt(m*w*l), w
# and l in um (sg13g2_moslv_mod_mismatch.lib).
MISMATCH_FILE = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"


def pelgrom(model):
    """The kit's one-device Vt mismatch coefficient in V um for sg13_lv_nmos or sg13_lv_pmos."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MISMATCH_FILE
    if not path.is_file():
        raise SimulationError(f"the kit's mismatch file {path} is missing")
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(model)
    if kind is None:
        raise SimulationError(f"no mismatch coefficient for {model}")
    hits = re.findall(rf"(?im)^\s*\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*({spice.NUMBER})\s*$", path.read_text())
    if len(hits) != 1:
        raise SimulationError(f"{path} sets sg13g2_lv_{kind}_delvto_mm {len(hits)} times, not once")
    return float(hits[0])


def device_sigma(name):
    """One-sigma Vt shift in V of one device."""
    model, w, l, _ = DEVICES[name]
    return pelgrom(model) / math.sqrt(w * l)


def pair_sigma(name):
    """One-sigma Vt difference in V between a core device and its replica partner."""
    return math.hypot(device_sigma(name), device_sigma(REPLICA[name]))


# ----------------------------------------------------------------------------
# Input core
# ----------------------------------------------------------------------------

def inverter_point(corner_name, p_name, n_name, vdd, load_v=None):
    """Self-bias point of an inverter whose output sits at its input, or at load_v: (input V, current A)."""
    def excess(vin):
        out = vin if load_v is None else load_v
        return (_sweep(corner_name, n_name, out).at_voltage(vin).ids
                - _sweep(corner_name, p_name, vdd - out).at_voltage(vdd - vin).ids)
    vin = linear_bisect(excess, 0.2, vdd - 0.2)
    out = vin if load_v is None else load_v
    return vin, _sweep(corner_name, n_name, out).at_voltage(vin).ids


def follower_currents(corner_name, stack_v, y, vdd, net):
    """Currents of N1 and P1 whose gate drops add up to the stack voltage, with net = I_N1 - I_P1."""
    n1_sweep = _sweep(corner_name, "N1", vdd - y, y)
    p1_sweep = _sweep(corner_name, "P1", y)
    low = 1.01 * max(n1_sweep.ids[0], p1_sweep.ids[0] + max(net, 0.0))
    high = 0.99 * min(n1_sweep.ids[-1], p1_sweep.ids[-1])

    def loop(n1_current):
        p1_current = n1_current - net
        return n1_sweep.at_current(n1_current).vgs + p1_sweep.at_current(p1_current).vgs - stack_v

    n1_current = bisect(loop, low, high)
    return n1_sweep.at_current(n1_current), p1_sweep.at_current(n1_current - net)


@functools.lru_cache(maxsize=None)
def core(corner_name):
    """Node voltages and operating points of the core at zero input and with THRESHOLD drawn from Y."""
    corner = spice.corner(corner_name)
    vdd = corner.vdd
    reference = _diode(corner_name, "MR", IREF)
    y, mid, gn = 0.55, 0.55, 1.0
    for _ in range(ITERATIONS):
        stack = mirrored(corner_name, "PB", reference.vgs, vdd - gn)
        nd = _diode(corner_name, "ND", stack, mid)
        pd = _diode(corner_name, "PD", stack)
        y_next, inverter = inverter_point(corner_name, "P2", "N2", vdd, load_v=mid)
        n1, p1 = follower_currents(corner_name, nd.vgs + pd.vgs, y_next, vdd, 0.0)
        gn_next = y_next + n1.vgs
        mid_next = gn_next - nd.vgs
        settled = max(abs(y_next - y), abs(mid_next - mid), abs(gn_next - gn)) < SETTLED
        y, mid, gn = y_next, mid_next, gn_next
        if settled:
            break
    else:
        raise SimulationError(f"the input core at {corner_name} did not settle in {ITERATIONS} iterations")
    return {"y": y, "mid": mid, "gn": gn, "gp": y - p1.vgs, "stack": stack, "stack_v": nd.vgs + pd.vgs,
            "inverter": inverter, "MR": reference, "ND": nd, "PD": pd, "N1": n1, "P1": p1}


def gain_y_to_mid(corner_name):
    """Gain of the inverter P2, N2 at MID, loaded by its own output conductance and the stack's source and sink,
    which MID sees through the diodes ND and PD."""
    found = core(corner_name)
    vdd = spice.corner(corner_name).vdd
    y, mid = found["y"], found["mid"]
    p2 = _sweep(corner_name, "P2", vdd - mid).at_voltage(vdd - y)
    n2 = _sweep(corner_name, "N2", mid).at_voltage(y)
    pb = _sweep(corner_name, "PB", vdd - found["gn"]).at_voltage(found["MR"].vgs)
    nb = _diode(corner_name, "MN", mirrored(corner_name, "MP", found["MR"].vgs, vdd - 0.5))
    ns = _sweep(corner_name, "NS", found["gp"]).at_voltage(nb.vgs)
    load = p2.gds + n2.gds + pb.gds + ns.gds
    return (p2.gm + n2.gm) / load


def follower_conductance(corner_name):
    """Conductance seen at Y through both followers with their gates held: gm, gmb and gds of N1, gm and gds of P1."""
    found = core(corner_name)
    vdd = spice.corner(corner_name).vdd
    y = found["y"]
    step = 0.02
    n1 = found["N1"]
    # gmb of N1 from two sweeps with the source-bulk voltage moved by one step either way
    lower = _sweep(corner_name, "N1", vdd - y, y - step).at_voltage(n1.vgs).ids
    upper = _sweep(corner_name, "N1", vdd - y, y + step).at_voltage(n1.vgs).ids
    gmb = (lower - upper) / (2 * step)
    return n1.gm + gmb + n1.gds + found["P1"].gm + found["P1"].gds


def headroom(corner_name):
    """Margin of each rule of the architecture, section 2.5, at zero input and with THRESHOLD drawn from Y."""
    found = core(corner_name)
    corner = spice.corner(corner_name)
    vdd, vt = corner.vdd, thermal_voltage(corner.temp)
    n1, p1 = follower_currents(corner_name, found["stack_v"], found["y"], vdd, THRESHOLD)
    gn, gp = found["y"] + n1.vgs, found["y"] - p1.vgs
    mid = found["mid"] + THRESHOLD * swing(corner_name)
    pb = _sweep(corner_name, "PB", vdd - gn).at_voltage(found["MR"].vgs)
    nb = _diode(corner_name, "MN", mirrored(corner_name, "MP", found["MR"].vgs, vdd - 0.5))
    ns = _sweep(corner_name, "NS", gp).at_voltage(nb.vgs)
    pb_slope = slope_factor(corner_name, "PB", vdd - gn, 0.0, corner.temp)
    ns_slope = slope_factor(corner_name, "NS", gp, 0.0, corner.temp)
    return {
        "P2 zero":  vdd - found["mid"] - DRAIN_RULE,
        "N2 zero":  found["mid"] - DRAIN_RULE,
        "P2 thr":   vdd - mid - DRAIN_RULE,
        "N2 thr":   mid - DRAIN_RULE,
        "PB thr":   vdd - gn - saturation_voltage(pb, pb_slope, vt) - SATURATION_RULE,
        "NS thr":   gp - saturation_voltage(ns, ns_slope, vt) - SATURATION_RULE,
        "gain":     gain_y_to_mid(corner_name) / GAIN_RULE - 1.0,
    }


def swing(corner_name):
    """Volts of MID per ampere of input, closed loop."""
    gain = gain_y_to_mid(corner_name)
    return 1.0 / (follower_conductance(corner_name) * (1.0 + 1.0 / gain))


# ----------------------------------------------------------------------------
# Power and trip sigma
# ----------------------------------------------------------------------------

# Branches from VDD12 at idle: the reference, the stack sources, the
# followers at the threshold, both cores' inverters, both copies at their
# self-bias, the pair's tail and the pull-up's tail. The common-source stage
# PC and NC and the output inverters carry no current while OUT is low.
REPLICA_RATIO = DEVICES["P2R"][1] / DEVICES["P2"][1]


def power(corner_name):
    found = core(corner_name)
    vdd = spice.corner(corner_name).vdd
    reference = found["MR"]
    nb_current = mirrored(corner_name, "MP", reference.vgs, vdd - 0.5)
    nb = _diode(corner_name, "MN", nb_current)
    n1, _ = follower_currents(corner_name, found["stack_v"], found["y"], vdd, 3e-6)
    inverter = found["inverter"]
    copy = inverter_point(corner_name, "P3", "N3", vdd)[1]
    tail = mirrored(corner_name, "TL", nb.vgs, 0.2)
    pull_up = mirrored(corner_name, "TU", nb.vgs, 0.3)
    currents = [IREF, nb_current, found["stack"] * (1 + REPLICA_RATIO), n1.ids, found["N1"].ids * REPLICA_RATIO,
                inverter * (1 + REPLICA_RATIO), copy * (1 + REPLICA_RATIO), tail, pull_up]
    return vdd * sum(currents) * 1e3


def trip_sigma(corner_name):
    """One-sigma trip in A from the kit's mismatch coefficients.

    A Vt difference between a core device and its replica partner moves MID against MIDR by the part of it
    that the device's share of the node's transconductance gives: the inverters by gm over both gm, the
    followers and the stack diodes by the other follower's share, and the pair by its difference over the
    copy's gain. The closed-loop transconductance at MID turns that voltage into input current."""
    found = core(corner_name)
    vdd = spice.corner(corner_name).vdd
    y, mid = found["y"], found["mid"]
    p2 = _sweep(corner_name, "P2", vdd - mid).at_voltage(vdd - y)
    n2 = _sweep(corner_name, "N2", mid).at_voltage(y)
    p3 = _sweep(corner_name, "P3", vdd - mid).at_voltage(vdd - mid)
    n3 = _sweep(corner_name, "N3", mid).at_voltage(mid)
    copy_gain = (p3.gm + n3.gm) / (p3.gds + n3.gds)
    n1, p1 = found["N1"].gm, found["P1"].gm
    weights = {
        "P2": p2.gm / (p2.gm + n2.gm), "N2": n2.gm / (p2.gm + n2.gm),
        "P3": p3.gm / (p3.gm + n3.gm), "N3": n3.gm / (p3.gm + n3.gm),
        "N1": p1 / (n1 + p1), "ND": p1 / (n1 + p1), "P1": n1 / (n1 + p1), "PD": n1 / (n1 + p1),
        "NA": 1.0 / copy_gain,
    }
    volts = math.sqrt(sum((weights[name] * pair_sigma(name)) ** 2 for name in weights))
    return volts / swing(corner_name)


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(corner_name):
    found = core(corner_name)
    gain = gain_y_to_mid(corner_name)
    conductance = follower_conductance(corner_name)
    return Prediction(
        corner=corner_name,
        vdd=spice.corner(corner_name).vdd,
        stack_ua=found["stack"] * 1e6,
        idle_ua=found["N1"].ids * 1e6,
        nodes_v={node: found[node] for node in ("y", "mid", "gn", "gp")},
        inverter_ua=found["inverter"] * 1e6,
        gain=gain,
        zin_open_kohm=1e-3 / conductance,
        zin_closed_kohm=1e-3 / (conductance * (1 + gain)),
        swing_mv_per_ua=swing(corner_name) * 1e-3,
        headroom_v=headroom(corner_name),
        power_mw=power(corner_name),
        sigma_ua=trip_sigma(corner_name) * 1e6,
    )


def table(names=None):
    """The predictions at the given corners, one line each."""
    names = names or list(spice.corners())
    lines = [f"{'corner':13s} {'stack':>6s} {'idle':>6s} {'Y':>6s} {'MID':>6s} {'GN':>6s} {'GP':>6s} {'inv':>6s} "
             f"{'gain':>5s} {'Zopen':>6s} {'Zclosed':>7s} {'MIDswing':>8s} {'worst margin':>16s} {'power':>6s} {'sigma':>6s}",
             f"{'':13s} {'uA':>6s} {'uA':>6s} {'V':>6s} {'V':>6s} {'V':>6s} {'V':>6s} {'uA':>6s} "
             f"{'':>5s} {'kohm':>6s} {'kohm':>7s} {'mV/uA':>8s} {'':>16s} {'mW':>6s} {'uA':>6s}"]
    for name in names:
        p = predict(name)
        worst = min(p.headroom_v, key=p.headroom_v.get)
        lines.append(f"{name:13s} {p.stack_ua:6.2f} {p.idle_ua:6.2f} {p.nodes_v['y']:6.3f} {p.nodes_v['mid']:6.3f} "
                     f"{p.nodes_v['gn']:6.3f} {p.nodes_v['gp']:6.3f} {p.inverter_ua:6.1f} {p.gain:5.1f} "
                     f"{p.zin_open_kohm:6.2f} {p.zin_closed_kohm:7.3f} {p.swing_mv_per_ua:8.2f} "
                     f"{worst:>8s} {p.headroom_v[worst]:+7.3f} {p.power_mw:6.3f} {p.sigma_ua:6.2f}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
