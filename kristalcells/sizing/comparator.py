# ============================================================================
# comparator.py  Hand sizing of the current comparator kc_comparator
# ============================================================================

import dataclasses
import functools
import math
import os
import re
from pathlib import Path

import numpy as np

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
    "MR":  ("sg13_lv_pmos", 1.0,  0.5,  2),
    "P2":  ("sg13_lv_pmos", 1.0,  0.5,  2),
    "P3":  ("sg13_lv_pmos", 3.0,  0.5,  6),
    "ND":  ("sg13_lv_nmos", 48.0, 0.5,  12),
    "PD":  ("sg13_lv_pmos", 24.0, 0.5,  6),
    "N2":  ("sg13_lv_nmos", 1.0,  0.13, 1),
    "N1":  ("sg13_lv_nmos", 8.0,  0.5,  2),
    "P1":  ("sg13_lv_pmos", 4.0,  0.5,  1),
    "P2R": ("sg13_lv_pmos", 1.0,  0.5,  2),
    "P3R": ("sg13_lv_pmos", 3.0,  0.5,  6),
    "NDR": ("sg13_lv_nmos", 48.0, 0.5,  12),
    "PDR": ("sg13_lv_pmos", 24.0, 0.5,  6),
    "N2R": ("sg13_lv_nmos", 1.0,  0.13, 1),
    "N1R": ("sg13_lv_nmos", 8.0,  0.5,  2),
    "P1R": ("sg13_lv_pmos", 4.0,  0.5,  1),
    "NB":  ("sg13_lv_nmos", 1.0,  0.5,  2),
    "N3":  ("sg13_lv_nmos", 0.8,  0.13, 1),
    "N3R": ("sg13_lv_nmos", 0.8,  0.13, 1),
    "N4A": ("sg13_lv_nmos", 0.6,  0.13, 1),
    "N4B": ("sg13_lv_nmos", 0.6,  0.13, 1),
    "T2":  ("sg13_lv_nmos", 4.0,  0.5,  8),
    "N5A": ("sg13_lv_nmos", 2.0,  0.13, 2),
    "N5B": ("sg13_lv_nmos", 2.0,  0.13, 2),
    "T3":  ("sg13_lv_nmos", 4.0,  0.5,  8),
    "N6A": ("sg13_lv_nmos", 1.3,  0.13, 1),
    "N6B": ("sg13_lv_nmos", 1.3,  0.13, 1),
    "T4":  ("sg13_lv_nmos", 4.0,  0.5,  8),
    "N7A": ("sg13_lv_nmos", 0.5,  0.13, 1),
    "N7B": ("sg13_lv_nmos", 0.5,  0.13, 1),
    "T5":  ("sg13_lv_nmos", 4.0,  0.5,  8),
    "P7D": ("sg13_lv_pmos", 1.3,  0.3,  1),
    "P7":  ("sg13_lv_pmos", 1.3,  0.3,  1),
    "I1P": ("sg13_lv_pmos", 0.8,  0.13, 1),
    "I1N": ("sg13_lv_nmos", 0.4,  0.13, 1),
    "I2P": ("sg13_lv_pmos", 2.1,  0.13, 2),
    "I2N": ("sg13_lv_nmos", 1.05, 0.13, 1),
}

# Each resistor as (model, width um, length um)
RESISTORS = {
    "RB1": ("rhigh", 0.5, 12.5),
    "RB2": ("rhigh", 0.5, 12.5),
    "RB3": ("rhigh", 0.5, 12.5),
    "RB4": ("rhigh", 0.5, 12.5),
    "RB5": ("rhigh", 0.5, 12.5),
    "RB6": ("rhigh", 0.5, 12.5),
    "R1A": ("rhigh", 0.5, 9.5),
    "R1B": ("rhigh", 0.5, 9.5),
    "R2A": ("rhigh", 0.5, 7.5),
    "R2B": ("rhigh", 0.5, 7.5),
    "R3A": ("rhigh", 0.5, 10.2),
    "R3B": ("rhigh", 0.5, 10.2),
    "R4A": ("rhigh", 0.5, 12.5),
    "R4B": ("rhigh", 0.5, 12.5),
    "RD1": ("rhigh", 0.5, 8.35),
    "RD2": ("rhigh", 0.5, 8.35),
    "RD3": ("rhigh", 0.5, 8.35),
    "RD4": ("rhigh", 0.5, 8.35),
    "RD5": ("rhigh", 0.5, 8.35),
    "RD6": ("rhigh", 0.5, 8.35),
}

# Reference current into IREF, the stack ratio ND/N1 = PD/P1, and the
# mirror multiples of P2 and P3 against the IREF diode MR.
IREF        = 1.7e-6
STACK_RATIO = DEVICES["ND"][1] / DEVICES["N1"][1]
MIRROR_P2   = DEVICES["P2"][1] / DEVICES["MR"][1]
MIRROR_P3   = DEVICES["P3"][1] / DEVICES["MR"][1]

# Decision chain stages as (pair device, tail device, load resistor)
STAGES = {
    "2": ("N4A", "T2", "R2A"),
    "3": ("N5A", "T3", "R3A"),
    "4": ("N6A", "T4", "R4A"),
    "5": ("N7A", "T5", None),
}

# Fixed-point iterations stop when no node voltage moves by more than this.
SETTLED    = 0.5e-3
ITERATIONS = 12

# Resistance is read at this voltage across the resistor, about the drop of
# one segment of the bias string.
RESISTOR_TEST_V = 0.15

# Source shift that gives gmb by a central difference
BODY_STEP = 0.05

# The decision chain is estimated on a coarser grid of bias voltages, so
# that its fixed point reuses sweeps.
TAIL_GRID = 0.01


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner:           str
    vdd:              float
    idle_ua:          float
    currents_ua:      dict
    nodes_v:          dict
    zin_open_kohm:    float
    loop_gain:        float
    zin_closed_kohm:  float
    swing_mv_per_ua:  float
    skew_mv:          float
    slope_n:          float
    dvt_mv:           float
    offset_open_ua:   float
    offset_closed_ua: float
    headroom_v:       dict
    tail_headroom_v:  dict


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ----------------------------------------------------------------------------
# Device look-ups
# ----------------------------------------------------------------------------

def _sweep(corner_name, name, vds, vsb=0.0):
    model, w, l, ng = DEVICES[name]
    return devices.sweep(corner_name, model, round(w, 4), round(l, 4), int(ng), round(vds, 3), round(vsb, 3))


def _grid(voltage):
    return round(round(voltage / TAIL_GRID) * TAIL_GRID, 3)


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


def resistance(corner_name, name):
    """Resistance of one rhigh resistor in ohm, with its bulk at the low end."""
    return _resistance(corner_name, *RESISTORS[name])


@functools.lru_cache(maxsize=None)
def _resistance(corner_name, model, w, l):
    body = f"Va a 0 {RESISTOR_TEST_V:g}\nXR a 0 0 {model} w={w:g}u l={l:g}u\n"
    control = "op\nlet resistance = -v(a)/i(va)\nprint resistance\n"
    text = spice.run(body, spice.corner(corner_name), control, name=f"resistor-{model}")
    return spice.values(text, ["resistance"])["resistance"]


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

# The kit draws delvto per device with a sigma of delvto_mm/sqrt(m*w*l), w
# and l in um (sg13g2_moslv_mod_mismatch.lib). The Vt difference of a pair
# therefore has sqrt(2) times that sigma.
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


def pair_sigma(name):
    """One-sigma Vt difference in V between a device and its replica."""
    model, w, l, _ = DEVICES[name]
    return math.sqrt(2.0) * pelgrom(model) / math.sqrt(w * l)


# ----------------------------------------------------------------------------
# Input core
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def core(corner_name):
    """Node voltages and device operating points of the input core at idle."""
    corner = spice.corner(corner_name)
    vdd = corner.vdd
    reference = _diode(corner_name, "MR", IREF)
    y, gn, gp, mid = 0.5, 0.75, 0.2, 0.5
    nd_vgs, pd_vsg = 0.3, 0.35

    for _ in range(ITERATIONS):

        # Mirror currents
        p2 = _sweep(corner_name, "P2", vdd - gn).at_voltage(reference.vgs)
        p3 = _sweep(corner_name, "P3", vdd - gp).at_voltage(reference.vgs)

        # Y from N2 carrying P3 and the stack
        n2 = _point(corner_name, "N2", p2.ids + p3.ids, gp)
        y_next = n2.vgs

        # Stack voltage GN - GP
        nd = _point(corner_name, "ND", p2.ids, nd_vgs, mid)
        pd = _point(corner_name, "PD", p2.ids, pd_vsg)
        nd_vgs, pd_vsg = nd.vgs, pd.vgs
        stack = nd_vgs + pd_vsg

        # Follower current that gives the same GN - GP
        n1_sweep = _sweep(corner_name, "N1", vdd - y_next, y_next)
        p1_sweep = _sweep(corner_name, "P1", y_next)
        low = 1.01 * max(n1_sweep.ids[0], p1_sweep.ids[0])
        high = 0.99 * min(n1_sweep.ids[-1], p1_sweep.ids[-1])
        loop = lambda current: n1_sweep.at_current(current).vgs + p1_sweep.at_current(current).vgs - stack
        idle = bisect(loop, low, high)

        # Node voltages
        n1, p1 = n1_sweep.at_current(idle), p1_sweep.at_current(idle)
        moved = (y_next, y_next + n1.vgs, y_next - p1.vgs, y_next + n1.vgs - nd_vgs)
        settled = max(abs(a - b) for a, b in zip(moved, (y, gn, gp, mid))) < SETTLED
        y, gn, gp, mid = moved
        if settled:
            break
    else:
        raise SimulationError(f"the input core at {corner_name} did not settle in {ITERATIONS} iterations")

    return {"y": y, "gn": gn, "gp": gp, "mid": mid, "idle": idle, "stack": stack,
            "MR": reference, "P2": p2, "P3": p3, "N2": n2, "ND": nd, "PD": pd, "N1": n1, "P1": p1}


# ----------------------------------------------------------------------------
# Tail bias and decision chain
# ----------------------------------------------------------------------------

def _settle(step, start, what):
    """Repeats value, result = step(value) until the value returns to a grid point it has visited."""
    visited = set()
    value = start
    for _ in range(ITERATIONS):
        value, result = step(value)
        if _grid(value) in visited:
            return value, result
        visited.add(_grid(value))
    raise SimulationError(f"{what} did not settle in {ITERATIONS} iterations")


@functools.lru_cache(maxsize=None)
def tail(corner_name):
    """Node voltages, currents and tail points of the decision chain at idle, with Y at the replica level."""
    corner = spice.corner(corner_name)
    vdd = corner.vdd
    y = core(corner_name)["y"]

    # Bias diode NB under the rhigh string
    string = sum(resistance(corner_name, f"RB{index}") for index in range(1, 7))

    def bias_step(nb_vgs):
        sweep = _sweep(corner_name, "NB", _grid(nb_vgs))
        current = bisect(lambda current: current * string - (vdd - sweep.at_current(current).vgs),
                         1.01 * sweep.ids[0], 0.99 * sweep.ids[-1])
        return sweep.at_current(current).vgs, current

    nb_vgs, bias = _settle(bias_step, 0.4, f"the bias string at {corner_name}")
    nodes = {"nb": nb_vgs}
    currents = {"NB": bias}
    points = {}

    # Stage 1, N3 at the gate voltage of N2
    def first_step(s1):
        n3 = _sweep(corner_name, "N3", _grid(s1)).at_voltage(y)
        return vdd - resistance(corner_name, "R1A") * n3.ids, n3.ids

    nodes["s1"], currents["N3"] = _settle(first_step, vdd - 0.1, f"stage 1 at {corner_name}")

    # Stages 2 to 5, each a pair on a tail mirrored from NB
    gate = nodes["s1"]
    for stage, (pair, tail_device, load) in STAGES.items():

        def stage_step(source):
            current = _sweep(corner_name, tail_device, _grid(source)).at_voltage(nb_vgs).ids
            if load is None:
                drain = vdd - _diode(corner_name, "P7D", current / 2).vgs
            else:
                drain = vdd - resistance(corner_name, load) * current / 2
            half = _sweep(corner_name, pair, _grid(max(drain - source, 0.05)), _grid(source)).at_current(current / 2)
            return gate - half.vgs, (current, drain)

        source, (current, drain) = _settle(stage_step, gate - 0.6, f"stage {stage} at {corner_name}")
        points[tail_device] = _sweep(corner_name, tail_device, _grid(source)).at_voltage(nb_vgs)
        nodes[f"t{stage}"] = source
        nodes["m7" if load is None else f"s{stage}"] = drain
        currents[tail_device] = current
        gate = drain
    return {"nodes": nodes, "currents": currents, "points": points}


# ----------------------------------------------------------------------------
# Closed-loop offset
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def output_curve(corner_name, name, vgs):
    """|Ids| against |Vds| from 0 to 1.3 V at a fixed |Vgs|, with source and bulk at ground."""
    model, w, l, ng = DEVICES[name]
    sign = 1 if devices.MODELS[model] == "n" else -1
    body = f"Vd d 0 0\nVg g 0 {sign * vgs:.6g}\nXM d g 0 0 {model} w={w:g}u l={l:g}u ng={ng}\n"
    control = f"dc vd 0 {sign * devices.TOP:g} {sign * devices.STEP:g}\nwrdata curve.txt i(vd)\n"
    _, table = spice.run(body, spice.corner(corner_name), control, name=f"output-{model}", outputs=("curve.txt",))
    data = spice.table(table, 2, f"the output curve of {name}")
    return np.abs(data[:, 0]), np.abs(data[:, 1])


def _current(curve, vds):
    return float(np.interp(vds, *curve))


def closed_loop_offset(corner_name, shift):
    """Input current in A that holds Y at the replica level YR when N2 needs shift more gate voltage than
    N2R. A Vt difference on N3 against N3R asks Y to move by the same amount, with the sign reversed."""
    corner = spice.corner(corner_name)
    vdd = corner.vdd
    found = core(corner_name)
    y, stack, reference = found["y"], found["stack"], found["MR"].vgs

    # GP where N2, short of shift, still sinks P3 and the stack current
    n2 = output_curve(corner_name, "N2", round(y - shift, 6))
    p3 = output_curve(corner_name, "P3", round(reference, 6))
    p2 = output_curve(corner_name, "P2", round(reference, 6))
    balance = lambda gp: _current(n2, gp) - _current(p3, vdd - gp) - _current(p2, vdd - gp - stack)
    low, high = 1e-3, vdd - stack - 1e-3
    if not balance(low) < 0.0 < balance(high):
        raise SimulationError(f"N2 cannot balance P3 and P2 at {corner_name} with a shift of {shift * 1e3:.1f} mV")
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if balance(middle) < 0.0 else (low, middle)
    gp = 0.5 * (low + high)

    # Follower currents with Y held at YR
    n1 = _sweep(corner_name, "N1", vdd - y, y).at_voltage(gp + stack - y)
    p1 = _sweep(corner_name, "P1", y).at_voltage(y - gp)
    return p1.ids - n1.ids


def worst_offset(offsets):
    """The offset of the largest magnitude."""
    return max(offsets, key=abs)


# ----------------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def predict(corner_name):
    corner = spice.corner(corner_name)
    vdd, vt = corner.vdd, thermal_voltage(corner.temp)
    found = core(corner_name)
    y, gn, gp, mid, idle = found["y"], found["gn"], found["gp"], found["mid"], found["idle"]
    n1, p1, n2, p2, p3, nd, pd = (found[name] for name in ("N1", "P1", "N2", "P2", "P3", "ND", "PD"))

    # Body transconductance of N1, whose bulk sits at VSS
    above = _point(corner_name, "N1", idle, vdd - y - BODY_STEP, y + BODY_STEP).vgs
    below = _point(corner_name, "N1", idle, vdd - y + BODY_STEP, y - BODY_STEP).vgs
    n1_gmb = n1.gm * (above - below) / (2 * BODY_STEP)

    # Open and closed loop at Y
    # The stack ND and PD floats GN on GP, so GP sees gds of N2 and P3 and, through the stack, of P2.
    # KCL at Y with vGN = vGP = -A vY gives Zin = 1/(gY + (gm,N1 + gm,P1) A).
    # The damping string RD1 to RD6 runs to YR, which the replica holds still, so it adds its conductance at Y
    # in closed loop. The open-loop figure is that of the followers alone.
    damping = 1.0 / sum(resistance(corner_name, f"RD{index}") for index in range(1, 7))
    y_conductance = n1.gm + n1_gmb + n1.gds + p1.gm + p1.gds
    loop_gain = n2.gm / (n2.gds + p3.gds + p2.gds)
    zin_open = 1.0 / y_conductance
    zin_closed = 1.0 / (y_conductance + damping + (n1.gm + p1.gm) * loop_gain)

    # Loop skew against the ideal ratio
    # The skew is the stack voltage less the follower Vgs sum at Iref/k. It comes from the body effect of
    # N1 and ND and from the low Vds of the diode ND.
    ideal = IREF * MIRROR_P2 / STACK_RATIO
    ideal_sum = (_point(corner_name, "N1", ideal, vdd - y, y).vgs + _point(corner_name, "P1", ideal, y).vgs)
    skew = found["stack"] - ideal_sum

    # Slope factor, mean of N1 and P1
    slope = 0.5 * (slope_factor(corner_name, "N1", vdd - y, y, corner.temp)
                   + slope_factor(corner_name, "P1", y, 0.0, corner.temp))

    # Offsets against the replica
    # Open loop, a follower Vt difference dVt moves the balance of N1 and P1 by dVt/2 each, so the input
    # returns Y to YR with 2 I0 sinh(dVt/(2 n VT)).
    dvt = math.hypot(pair_sigma("N1"), pair_sigma("P1"))
    offset_open = 2.0 * idle * math.sinh(dvt / (2.0 * slope * vt))
    shift = math.hypot(pair_sigma("N2"), pair_sigma("N3"))
    offset_closed = worst_offset([closed_loop_offset(corner_name, shift), closed_loop_offset(corner_name, -shift)])

    # Headroom Vds - Vdsat
    def margin(name, point, vds, vsb=0.0):
        slope_device = slope_factor(corner_name, name, vds, vsb, corner.temp)
        return vds - saturation_voltage(point, slope_device, vt)

    headroom = {
        "N1": margin("N1", n1, vdd - y, y),
        "P1": margin("P1", p1, y),
        "N2": margin("N2", n2, gp),
        "P3": margin("P3", p3, vdd - gp),
        "P2": margin("P2", p2, vdd - gn),
        "ND": margin("ND", nd, nd.vgs, mid),
        "PD": margin("PD", pd, pd.vgs),
    }
    chain = tail(corner_name)
    tail_headroom = {name: margin(name, point, chain["nodes"][f"t{name[1:]}"])
                     for name, point in chain["points"].items()}

    nodes = {"y": y, "gn": gn, "gp": gp, "mid": mid, **chain["nodes"]}
    currents = {"P2": p2.ids, "P3": p3.ids, "N2": n2.ids, **chain["currents"]}
    return Prediction(
        corner=corner_name, vdd=vdd, idle_ua=idle * 1e6,
        currents_ua={name: value * 1e6 for name, value in currents.items()},
        nodes_v=nodes,
        zin_open_kohm=zin_open / 1e3, loop_gain=loop_gain, zin_closed_kohm=zin_closed / 1e3,
        swing_mv_per_ua=loop_gain * zin_closed / 1e3,
        skew_mv=skew * 1e3, slope_n=slope, dvt_mv=dvt * 1e3,
        offset_open_ua=offset_open * 1e6, offset_closed_ua=offset_closed * 1e6,
        headroom_v=headroom, tail_headroom_v=tail_headroom)


def least_headroom(prediction):
    """The device with the least Vds - Vdsat, core and tails together, as (name, volts)."""
    margins = {**prediction.headroom_v, **prediction.tail_headroom_v}
    name = min(margins, key=margins.get)
    return name, margins[name]


def worst_corner(predictions):
    """The prediction whose least headroom is the smallest."""
    return min(predictions, key=lambda prediction: least_headroom(prediction)[1])


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

ROWS = (
    ("Follower idle I0",          "uA",    lambda p: p.idle_ua),
    ("N2 current",                "uA",    lambda p: p.currents_ua["N2"]),
    ("Y",                         "V",     lambda p: p.nodes_v["y"]),
    ("GN",                        "V",     lambda p: p.nodes_v["gn"]),
    ("GP",                        "V",     lambda p: p.nodes_v["gp"]),
    ("Loop skew",                 "mV",    lambda p: p.skew_mv),
    ("Zin open loop",             "kohm",  lambda p: p.zin_open_kohm),
    ("Loop gain A",               "",      lambda p: p.loop_gain),
    ("Zin closed loop",           "kohm",  lambda p: p.zin_closed_kohm),
    ("GP swing",                  "mV/uA", lambda p: p.swing_mv_per_ua),
    ("Slope factor n",            "",      lambda p: p.slope_n),
    ("Follower dVt, 1 sigma",     "mV",    lambda p: p.dvt_mv),
    ("Offset open, 1 sigma",      "uA",    lambda p: p.offset_open_ua),
    ("Offset closed, 1 sigma, worse sign", "uA",  lambda p: p.offset_closed_ua),
    ("Bias string current",       "uA",    lambda p: p.currents_ua["NB"]),
    ("Tail current T2",           "uA",    lambda p: p.currents_ua["T2"]),
    *((f"Headroom {name}", "mV", (lambda p, name=name: 1e3 * p.headroom_v[name]))
      for name in ("N1", "P1", "N2", "P3", "P2", "ND", "PD")),
    *((f"Headroom {name}", "mV", (lambda p, name=name: 1e3 * p.tail_headroom_v[name]))
      for name in ("T2", "T3", "T4", "T5")),
    ("Least headroom",            "mV",    lambda p: 1e3 * least_headroom(p)[1]),
)


def table(corner_names=None):
    """The predictions at the given corners, all five by default, as a text table."""
    names = list(corner_names or spice.corners())
    predictions = [predict(name) for name in names]
    lines = [f"{'Figure':<36}{'Unit':<7}" + "".join(f"{name:>14}" for name in names)]
    for label, unit, value in ROWS:
        lines.append(f"{label:<36}{unit:<7}" + "".join(f"{value(p):>14.4g}" for p in predictions))
    lines.append(f"{'Least headroom at':<43}" + "".join(f"{least_headroom(p)[0]:>14}" for p in predictions))
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
