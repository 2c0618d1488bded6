# ============================================================================
# test_sizing_comparator.py  Hand sizing of kc_comparator against ngspice
# ============================================================================

import dataclasses
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import spice  # noqa: E402
from kristalcells.sizing import comparator  # noqa: E402
from kristalcells.spice import SimulationError  # noqa: E402

SCHEMATIC = ROOT / "cells" / "kc_comparator.spice"
BUILD     = ROOT / "build" / "tests" / "sizing"
IREF      = 1.7e-6

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# VDDF hangs on VDD12 through a 0 V source, whose current is the follower
# idle current. The ac source of 1 A makes v(y) the input impedance.
BENCH = """Vdd   vdd  0    {vdd}
Vf    vdd  vddf 0
Iref  iref 0    {iref:g}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0    100f
Iin   0    y    dc 0 ac 1
"""

NODES      = ("y", "yr", "gn", "gp", "mid", "nb", "s1a", "s2a", "s3a", "s4a", "t2", "t3", "t4", "t5", "m7")
PARAMETERS = {
    "N1": ("gm", "gmb", "gds", "ids"),
    "P1": ("gm", "gds", "ids"),
    "N2": ("gm", "gds", "ids", "vds", "vdss"),
    "P3": ("gds", "ids", "vds", "vdss"),
    "P2": ("gds", "ids", "vds", "vdss"),
    "ND": ("vds", "vdss"),
    "PD": ("vds", "vdss"),
    "NB": ("ids",),
    "T2": ("ids", "vds", "vdss"),
    "T3": ("ids", "vds", "vdss"),
    "T4": ("ids", "vds", "vdss"),
    "T5": ("ids", "vds", "vdss"),
}


def instance(name, parameter):
    model = comparator.DEVICES[name][0]
    return f"@n.xdut.x{name.lower()}.n{model}[{parameter}]"


def bench_control():
    lines = ["op", "let idle_ua = i(vf)*1e6", "print idle_ua"]
    for node in NODES:
        path = node if node == "y" else f"xdut.{node}"
        lines += [f"let v_{node} = v({path})", f"print v_{node}"]
    for name, parameters in PARAMETERS.items():
        for parameter in parameters:
            lines += [f"let {name.lower()}_{parameter} = {instance(name, parameter)}",
                      f"print {name.lower()}_{parameter}"]
    lines += ["ac lin 1 1k 1k",
              "let zin_kohm = mag(v(y))/1e3", "let gp_kohm = mag(v(xdut.gp))/1e3",
              "let zin_degrees = ph(v(y))*180/pi",
              "print zin_kohm", "print gp_kohm", "print zin_degrees"]
    return "\n".join(lines) + "\n"


def bench_names():
    names = ["idle_ua", "zin_kohm", "gp_kohm", "zin_degrees", *(f"v_{node}" for node in NODES)]
    names += [f"{name.lower()}_{parameter}" for name, parameters in PARAMETERS.items() for parameter in parameters]
    return names


@pytest.fixture(scope="module")
def output():
    corner = spice.corner("tt")
    return spice.run(BENCH.format(vdd=corner.vdd, iref=IREF), corner, bench_control(), name="sizing-bench",
                     include=[SCHEMATIC])


@pytest.fixture(scope="module")
def measured(output):
    return spice.values(output, bench_names())


@pytest.fixture(scope="module")
def predicted():
    return comparator.predict("tt")


# ----------------------------------------------------------------------------
# Devices against the schematic
# ----------------------------------------------------------------------------

def schematic_devices(text):
    """The MOS devices and resistors of the kc_comparator subcircuit, keyed by name without the X."""
    start = text.lower().index(".subckt kc_comparator")
    body = text[start:text.lower().index(".ends", start)]
    transistors, resistors = {}, {}
    for line in body.splitlines():
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        name, model = positional[0][1:].upper(), positional[-1]

        def size(key):
            found = re.fullmatch(rf"({spice.NUMBER})u", settings.get(key, ""))
            if found is None:
                raise ValueError(f"{positional[0]} gives {key} as {settings.get(key)!r}, not in um")
            return float(found.group(1))

        if model == "rhigh":
            resistors[name] = (model, size("w"), size("l"))
        else:
            transistors[name] = (model, size("w"), size("l"), int(settings["ng"]))
    return transistors, resistors


def test_devices_equal_the_schematic():
    transistors, resistors = schematic_devices(SCHEMATIC.read_text())
    assert transistors == comparator.DEVICES
    assert resistors == comparator.RESISTORS


def test_changed_width_in_the_schematic_is_found():
    text = SCHEMATIC.read_text().replace("XN2    GP   Y    VSS   VSS   sg13_lv_nmos w=1u ",
                                         "XN2    GP   Y    VSS   VSS   sg13_lv_nmos w=2u ")
    transistors, _ = schematic_devices(text)
    assert transistors != comparator.DEVICES
    assert transistors["N2"][1] == 2.0


def test_ratios_follow_the_devices():
    assert comparator.STACK_RATIO == 6
    assert comparator.DEVICES["PD"][1] / comparator.DEVICES["P1"][1] == comparator.STACK_RATIO
    assert (comparator.MIRROR_P2, comparator.MIRROR_P3) == (1, 3)


# ----------------------------------------------------------------------------
# Predictions against .op and .ac at tt
# ----------------------------------------------------------------------------

def measured_figures(m):
    vt = comparator.thermal_voltage(spice.corner("tt").temp)
    follower = m["n1_gm"] + m["n1_gmb"] + m["n1_gds"] + m["p1_gm"] + m["p1_gds"]
    return {
        "idle_ua":         m["idle_ua"],
        "zin_open_kohm":   1e-3 / follower,
        "loop_gain":       m["gp_kohm"] / m["zin_kohm"],
        "zin_closed_kohm": m["zin_kohm"],
        "swing_mv_per_ua": m["gp_kohm"],
        "slope_n":         m["n1_ids"] / (vt * m["n1_gm"]),
        **{f"node {node}": m[f"v_{node}"] for node in NODES if node != "yr"},
        **{f"current {name}": 1e6 * m[f"{name.lower()}_ids"] for name in ("N2", "P3", "P2", "NB", "T2", "T3", "T4", "T5")},
        **{f"headroom {name}": m[f"{name.lower()}_vds"] - m[f"{name.lower()}_vdss"]
           for name in ("N2", "P3", "P2", "ND", "PD", "T2", "T3", "T4", "T5")},
    }


def predicted_figures(p):
    nodes = {"s1a": "s1", "s2a": "s2", "s3a": "s3", "s4a": "s4"}
    return {
        "idle_ua":         p.idle_ua,
        "zin_open_kohm":   p.zin_open_kohm,
        "loop_gain":       p.loop_gain,
        "zin_closed_kohm": p.zin_closed_kohm,
        "swing_mv_per_ua": p.swing_mv_per_ua,
        "slope_n":         p.slope_n,
        **{f"node {node}": p.nodes_v[nodes.get(node, node)] for node in NODES if node != "yr"},
        **{f"current {name}": p.currents_ua[name] for name in ("N2", "P3", "P2", "NB", "T2", "T3", "T4", "T5")},
        **{f"headroom {name}": {**p.headroom_v, **p.tail_headroom_v}[name]
           for name in ("N2", "P3", "P2", "ND", "PD", "T2", "T3", "T4", "T5")},
    }


# Each tolerance is (relative, absolute). The idle current moves 1.5 % per
# mV of loop voltage, so 10 % holds 7 mV of loop error, and a factor of 2
# takes 48 mV. Zin, the loop gain and the swing leave out the stack and gate
# terms at GN and GP, worth a few percent, and 15 % catches a missing or
# doubled conductance. The slope factor comes from the weak-inversion end of
# the sweep and N1 idles close to it, so 10 %. Each node is one Vgs from a
# sweep, and 10 mV is below the 22 mV that a factor of 2 in any current
# moves a weak-inversion Vgs. The headroom uses the EKV Vdsat against the
# PSP vdss, which differ by up to 20 mV in moderate inversion, so 25 mV. It
# catches a Vdsat off by a factor of 2 for every device above 50 mV of
# Vdsat.
TOLERANCES = {
    "idle_ua":         (0.10, 0.0),
    "zin_open_kohm":   (0.15, 0.0),
    "loop_gain":       (0.15, 0.0),
    "zin_closed_kohm": (0.15, 0.0),
    "swing_mv_per_ua": (0.15, 0.0),
    "slope_n":         (0.10, 0.0),
    "node":            (0.0,  0.010),
    "current":         (0.10, 0.0),
    "headroom":        (0.0,  0.025),
}

FIGURES = [
    "idle_ua", "zin_open_kohm", "loop_gain", "zin_closed_kohm", "swing_mv_per_ua", "slope_n",
    *(f"node {node}" for node in NODES if node != "yr"),
    *(f"current {name}" for name in ("N2", "P3", "P2", "NB", "T2", "T3", "T4", "T5")),
    *(f"headroom {name}" for name in ("N2", "P3", "P2", "ND", "PD", "T2", "T3", "T4", "T5")),
]


def within(predicted_value, measured_value, tolerance):
    relative, absolute = tolerance
    return abs(predicted_value - measured_value) <= max(relative * abs(measured_value), absolute)


@pytest.mark.parametrize("figure", FIGURES)
def test_prediction_matches_the_schematic(figure, predicted, measured):
    value, target = predicted_figures(predicted)[figure], measured_figures(measured)[figure]
    assert within(value, target, TOLERANCES[figure.split()[0]]), f"{figure}: predicted {value:.4g}, simulated {target:.4g}"


def test_zin_is_read_below_the_loop_pole(measured):
    assert abs(measured["zin_degrees"]) < 5.0


def test_replica_sits_at_the_input(measured):
    assert measured["v_yr"] == pytest.approx(measured["v_y"], abs=1e-3)


def test_missing_op_line_fails_the_comparison(output):
    kept = "\n".join(line for line in output.splitlines() if not line.startswith("idle_ua"))
    with pytest.raises(SimulationError, match="idle_ua 0 times"):
        spice.values(kept, bench_names())


def test_repeated_op_line_fails_the_comparison(output):
    line = next(line for line in output.splitlines() if line.startswith("n2_gm"))
    with pytest.raises(SimulationError, match="n2_gm 2 times"):
        spice.values(output + "\n" + line + "\n", bench_names())


def test_garbled_op_line_fails_the_comparison(output):
    garbled = re.sub(r"(?m)^(zin_kohm\s*=\s*)\S+", r"\g<1>4.2e+0x3", output)
    with pytest.raises(SimulationError, match="zin_kohm"):
        spice.values(garbled, bench_names())


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

# N1 and P1 alone, with their gates and Y held at the .op levels of the
# schematic. The second pair has both gates dVt/2 lower, which is a Vt
# difference dVt between the followers and a replica split evenly.
FOLLOWERS = """Vdd   vdd  0 {vdd}
Vy    y    0 {y}
Vgn   gn   0 {gn}
Vgp   gp   0 {gp}
Vys   ys   0 {y}
Vgns  gns  0 {gn_shifted}
Vgps  gps  0 {gp_shifted}
XN1   vdd  gn  y  0  sg13_lv_nmos w={n1[1]:g}u l={n1[2]:g}u ng={n1[3]}
XP1   0    gp  y  y  sg13_lv_pmos w={p1[1]:g}u l={p1[2]:g}u ng={p1[3]}
XN1S  vdd  gns ys 0  sg13_lv_nmos w={n1[1]:g}u l={n1[2]:g}u ng={n1[3]}
XP1S  0    gps ys ys sg13_lv_pmos w={p1[1]:g}u l={p1[2]:g}u ng={p1[3]}
"""


def test_open_loop_offset_matches_the_followers(predicted, measured):
    corner = spice.corner("tt")
    shift = predicted.dvt_mv * 1e-3 / 2
    body = FOLLOWERS.format(vdd=corner.vdd, y=measured["v_y"], gn=measured["v_gn"], gp=measured["v_gp"],
                            gn_shifted=measured["v_gn"] - shift, gp_shifted=measured["v_gp"] - shift,
                            n1=comparator.DEVICES["N1"], p1=comparator.DEVICES["P1"])
    control = "op\nlet offset_ua = (i(vy) - i(vys))*1e6\nprint offset_ua\n"
    text = spice.run(body, corner, control, name="sizing-followers")
    offset = spice.values(text, ["offset_ua"])["offset_ua"]
    assert within(predicted.offset_open_ua, offset, (0.15, 0.0)), f"predicted {predicted.offset_open_ua:.4g} uA, simulated {offset:.4g} uA"


# The closed-loop offset holds P3, P2 and the stack voltage from separate
# curves while GP moves by more than 100 mV, and the followers leave weak
# inversion on the way. 25 % covers that and catches a factor of 2.
@pytest.mark.parametrize("sign", [1, -1])
def test_closed_loop_offset_matches_a_shifted_n2(sign):
    """A Vt difference on N2 moves Y by itself over 1 + gds/gm of N2, and the predicted current returns Y to YR."""
    corner = spice.corner("tt")
    shift = sign * comparator.pair_sigma("N2")
    shifted = SCHEMATIC.read_text().replace("XN2    GP   Y    VSS", f"VN2OS  Y    YN2  {shift:.6g}\nXN2    GP   YN2  VSS")
    assert "VN2OS" in shifted
    BUILD.mkdir(parents=True, exist_ok=True)
    schematic = BUILD / f"kc_comparator_n2_shift_{'up' if sign > 0 else 'down'}.spice"
    schematic.write_text(shifted)
    current = comparator.closed_loop_offset("tt", shift)
    body = BENCH.format(vdd=corner.vdd, iref=IREF).replace("dc 0 ac 1", "dc 0")
    control = (f"op\nlet open_mv = (v(y) - v(xdut.yr))*1e3\nprint open_mv\n"
               f"dc iin 0 {3 * current:.6g} {current / 200:.6g}\nlet held = v(y) - v(xdut.yr)\n"
               f"meas dc balance when held=0\nlet balance_ua = balance*1e6\nprint balance_ua\n")
    text = spice.run(body, corner, control, name="sizing-n2-shift", include=[schematic])
    found = spice.values(text, ["open_mv", "balance_ua"])
    n2 = comparator.core("tt")["N2"]
    assert found["open_mv"] == pytest.approx(shift * 1e3 * n2.gm / (n2.gm + n2.gds), rel=0.10)
    assert within(current * 1e6, found["balance_ua"], (0.25, 0.0)), f"predicted {current * 1e6:.4g} uA, simulated {found['balance_ua']:.4g} uA"


def test_pelgrom_terms_are_the_kit_values():
    assert comparator.pelgrom("sg13_lv_nmos") == 0.0039
    assert comparator.pelgrom("sg13_lv_pmos") == 0.0022


def test_pelgrom_without_the_kit_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="mismatch file"):
        comparator.pelgrom("sg13_lv_nmos")


def test_pelgrom_set_twice_raises(tmp_path, monkeypatch):
    path = tmp_path / comparator.MISMATCH_FILE
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n.param sg13g2_lv_nmos_delvto_mm = 0.0050\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="2 times"):
        comparator.pelgrom("sg13_lv_nmos")


def test_pelgrom_of_a_thick_oxide_device_raises():
    with pytest.raises(SimulationError, match="sg13_hv_nmos"):
        comparator.pelgrom("sg13_hv_nmos")


# ----------------------------------------------------------------------------
# Decision delay at slow_cold
# ----------------------------------------------------------------------------

def test_one_microampere_step_drives_out_through_half_supply():
    corner = spice.corner("slow_cold")
    half = corner.vdd / 2
    body = (BENCH.format(vdd=corner.vdd, iref=IREF).replace("Iin   0    y    dc 0 ac 1",
                                                            "Iin   0    y    pwl(0 -1u 10n -1u 10.05n 1u)")
            + "Cl    out  0    20f\n")
    control = (f"tran 5p 20n\nmeas tran out_before find v(out) at=9.9n\n"
               f"meas tran out_rise when v(out)={half:g} rise=1 from=10n\n"
               f"let delay_ns = (out_rise - 10.025n)*1e9\nprint delay_ns\n")
    text = spice.run(body, corner, control, name="sizing-step", include=[SCHEMATIC])
    found = spice.values(text, ["out_before", "delay_ns"])
    print(f"slow_cold delay from the input zero crossing to OUT at {half:g} V: {found['delay_ns']:.3f} ns")
    assert found["out_before"] < 0.2 * corner.vdd
    assert 0.0 < found["delay_ns"] < 10.0


# ----------------------------------------------------------------------------
# Least headroom, worst offset and worst corner
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offsets, expected", [
    ([-7e-5, 4e-6], -7e-5),
    ([4e-6, -7e-5], -7e-5),
    ([-4e-6, 7e-5], 7e-5),
    ([7e-5, -4e-6], 7e-5),
])
def test_worst_offset_picks_the_largest_magnitude(offsets, expected):
    assert comparator.worst_offset(offsets) == expected


def fake(corner, core, tails):
    zero = {field.name: 0.0 for field in dataclasses.fields(comparator.Prediction)}
    return comparator.Prediction(**{**zero, "corner": corner, "currents_ua": {}, "nodes_v": {},
                                    "headroom_v": core, "tail_headroom_v": tails})


@pytest.mark.parametrize("core, tails, expected", [
    ({"N2": 0.05, "P2": 0.20}, {"T2": 0.10}, ("N2", 0.05)),
    ({"N2": 0.20, "P2": 0.05}, {"T2": 0.10}, ("P2", 0.05)),
    ({"N2": 0.20, "P2": 0.10}, {"T2": 0.03}, ("T2", 0.03)),
    ({"N2": 0.03, "P2": 0.10}, {"T2": 0.20}, ("N2", 0.03)),
])
def test_least_headroom_picks_the_smallest(core, tails, expected):
    assert comparator.least_headroom(fake("tt", core, tails)) == expected


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_picks_the_least_headroom(order):
    predictions = [fake("slow_cold", {"N2": 0.02}, {"T2": 0.3}), fake("fast_hot", {"N2": 0.2}, {"T2": 0.1})]
    assert comparator.worst_corner([predictions[index] for index in order]).corner == "slow_cold"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_corner_compares_tails_with_core(order):
    predictions = [fake("slow_cold", {"N2": 0.08}, {"T2": 0.3}), fake("fast_hot", {"N2": 0.2}, {"T2": 0.05})]
    assert comparator.worst_corner([predictions[index] for index in order]).corner == "fast_hot"


# ----------------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------------

def test_bisect_finds_the_root():
    assert comparator.bisect(lambda x: math.log(x / 3e-7), 1e-9, 1e-4) == pytest.approx(3e-7, rel=1e-9)


def test_bisect_without_a_sign_change_raises():
    with pytest.raises(SimulationError, match="no root"):
        comparator.bisect(lambda x: x, 1e-9, 1e-4)


def test_settle_without_a_fixed_point_raises():
    with pytest.raises(SimulationError, match="did not settle"):
        comparator._settle(lambda value: (value + 0.1, None), 0.0, "a runaway")


# ----------------------------------------------------------------------------
# Corners and table
# ----------------------------------------------------------------------------

def test_every_corner_settles_with_positive_headroom():
    for name in spice.corners():
        device, margin = comparator.least_headroom(comparator.predict(name))
        assert margin > 0.0, f"{device} at {name} has {margin * 1e3:.1f} mV"


def test_table_lists_every_corner_and_figure():
    text = comparator.table()
    lines = text.splitlines()
    assert lines[0].split()[2:] == list(spice.corners())
    assert len(lines) == len(comparator.ROWS) + 2
    assert "nan" not in text.lower()
