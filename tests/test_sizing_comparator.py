# ============================================================================
# test_sizing_comparator.py  Hand sizing of kc_comparator against ngspice
# ============================================================================

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import netlist, spice  # noqa: E402
from kristalcells.sizing import comparator  # noqa: E402
from kristalcells.spice import SimulationError  # noqa: E402

SCHEMATIC = ROOT / "cells" / "kc_comparator.spice"
BENCHES   = ROOT / "benches" / "comparator"

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# VDDF hangs on VDD12 through a 0 V source, whose current is the follower
# idle current. The ac source of 1 A makes v(y) the input impedance and
# v(mid) the swing of MID per ampere.
BENCH = """Vdd   vdd  0    {vdd}
Vf    vdd  vddf 0
Iref  iref 0    {iref:g}
Xdut  y iref out vddf vdd 0 kc_comparator
Cy    y    0    20f
Iin   0    y    dc 0 ac 1
"""

NODES      = ("y", "mid", "gn", "gp")
PARAMETERS = {"N1": ("gm", "gmb", "gds"), "P1": ("gm", "gds"), "P2": ("ids",)}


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
              "let zin_kohm = mag(v(y))/1e3", "let mid_mv_per_ua = mag(v(xdut.mid))*1e-3",
              "let gain = mag(v(xdut.mid))/mag(v(y))",
              "print zin_kohm", "print mid_mv_per_ua", "print gain"]
    return "\n".join(lines) + "\n"


def bench_names():
    names = ["idle_ua", "zin_kohm", "mid_mv_per_ua", "gain", *(f"v_{node}" for node in NODES)]
    names += [f"{name.lower()}_{parameter}" for name, parameters in PARAMETERS.items() for parameter in parameters]
    return names


@pytest.fixture(scope="module")
def output():
    corner = spice.corner("tt")
    return spice.run(BENCH.format(vdd=corner.vdd, iref=comparator.IREF), corner, bench_control(), name="sizing-bench",
                     include=[SCHEMATIC])


@pytest.fixture(scope="module")
def measured(output):
    return spice.values(output, bench_names())


@pytest.fixture(scope="module")
def predicted():
    return comparator.predict("tt")


def run_bench(name, corner_name="tt", control_lines=None):
    """A deck of benches/comparator at one corner, its title dropped, with the schematic."""
    text = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    body, control = text.split(".control", 1)
    control = control.rsplit(".endc", 1)[0]
    return spice.run(body, spice.corner(corner_name), control, name=f"sizing-{name}", include=[SCHEMATIC])


# ----------------------------------------------------------------------------
# Devices against the schematic
# ----------------------------------------------------------------------------

def schematic_devices(text):
    _, found = netlist.subcircuit(text, "kc_comparator")
    return {device.name: (device.model, device.length("w"), device.length("l"), device.fingers) for device in found}


def test_devices_equal_the_schematic():
    assert schematic_devices(SCHEMATIC.read_text()) == comparator.DEVICES


def test_changed_width_in_the_schematic_is_found():
    text = SCHEMATIC.read_text().replace("XN2    MID  Y    VSS   VSS   sg13_lv_nmos w=0.8u ",
                                         "XN2    MID  Y    VSS   VSS   sg13_lv_nmos w=1.6u ")
    found = schematic_devices(text)
    assert found != comparator.DEVICES
    assert found["N2"][1] == 1.6


def test_replica_is_half_of_the_core_at_the_same_finger_width():
    for core, replica in comparator.REPLICA.items():
        if core == "NA":
            continue
        model, width, length, fingers = comparator.DEVICES[core]
        r_model, r_width, r_length, r_fingers = comparator.DEVICES[replica]
        assert (r_model, r_length) == (model, length)
        assert r_width / width == pytest.approx(0.5)
        assert r_width / r_fingers == pytest.approx(width / fingers)


# ----------------------------------------------------------------------------
# Predictions against .op and .ac at tt
# ----------------------------------------------------------------------------

def measured_figures(m):
    return {
        "idle_ua":         m["idle_ua"],
        "inverter_ua":     m["p2_ids"] * 1e6,
        "zin_open_kohm":   1e-3 / (m["n1_gm"] + m["n1_gmb"] + m["n1_gds"] + m["p1_gm"] + m["p1_gds"]),
        "zin_closed_kohm": m["zin_kohm"],
        "swing_mv_per_ua": m["mid_mv_per_ua"],
        "gain":            m["gain"],
        **{f"node {node}": m[f"v_{node}"] for node in NODES},
    }


def predicted_figures(p):
    return {
        "idle_ua":         p.idle_ua,
        "inverter_ua":     p.inverter_ua,
        "zin_open_kohm":   p.zin_open_kohm,
        "zin_closed_kohm": p.zin_closed_kohm,
        "swing_mv_per_ua": p.swing_mv_per_ua,
        "gain":            p.gain,
        **{f"node {node}": p.nodes_v[node] for node in NODES},
    }


# Each tolerance is (relative, absolute). The idle current moves about
# 3 percent per mV of loop voltage, and a factor of 2 takes 20 mV, so 15
# percent. The inverter's self-bias current, Zin and the swing rest on a
# single sweep each and leave out the copy's load, and 20 percent catches a
# missing or doubled conductance. The gain is a ratio of conductances of
# about 25, where the stack's load is estimated, so 25 percent. Each node
# is one Vgs from a sweep, and 12 mV is below the 18 mV that a factor of 2
# in any current moves a weak-inversion Vgs.
TOLERANCES = {
    "idle_ua":         (0.15, 0.0),
    "inverter_ua":     (0.20, 0.0),
    "zin_open_kohm":   (0.20, 0.0),
    "zin_closed_kohm": (0.20, 0.0),
    "swing_mv_per_ua": (0.20, 0.0),
    "gain":            (0.25, 0.0),
    "node":            (0.0, 0.012),
}


def within(predicted_value, measured_value, tolerance):
    relative, absolute = tolerance
    return abs(predicted_value - measured_value) <= max(relative * abs(measured_value), absolute)


@pytest.mark.parametrize("figure", ["idle_ua", "inverter_ua", "zin_open_kohm", "zin_closed_kohm", "swing_mv_per_ua",
                                    "gain", *(f"node {node}" for node in NODES)])
def test_prediction_matches_the_schematic(figure, predicted, measured):
    value, target = predicted_figures(predicted)[figure], measured_figures(measured)[figure]
    assert within(value, target, TOLERANCES[figure.split()[0]]), f"{figure}: predicted {value:.4g}, simulated {target:.4g}"


def test_zin_is_read_below_the_loop_pole(measured):
    assert measured["zin_kohm"] < 0.2 * measured_figures(measured)["zin_open_kohm"]


def test_missing_op_line_fails_the_comparison(output):
    text = "\n".join(line for line in output.splitlines() if not line.lstrip().startswith("n1_gm "))
    with pytest.raises(SimulationError, match="n1_gm 0 times"):
        spice.values(text, bench_names())


def test_repeated_op_line_fails_the_comparison(output):
    with pytest.raises(SimulationError, match="2 times"):
        spice.values(output + "\ngain = 3.0\n", bench_names())


def test_garbled_op_line_fails_the_comparison(output):
    text = output.replace("gain = ", "gain = x", 1)
    with pytest.raises(SimulationError):
        spice.values(text, bench_names())


# ----------------------------------------------------------------------------
# Headroom, power and trip sigma against the benches at tt
# ----------------------------------------------------------------------------

def test_stack_margins_match_the_headroom_bench(predicted):
    # The EKV Vdsat and PSP's vdss differ by up to 20 mV in moderate inversion, so 25 mV.
    figures = spice.values(run_bench("headroom"), ["pb_margin", "ns_margin"])
    assert predicted.headroom_v["PB thr"] == pytest.approx(figures["pb_margin"], abs=0.025)
    assert predicted.headroom_v["NS thr"] == pytest.approx(figures["ns_margin"], abs=0.025)


def test_power_matches_the_power_bench(predicted):
    # The copy is taken at its self-bias, where at idle MID sits 24 mV above it, so 10 percent.
    figures = spice.values(run_bench("power"), ["static_mw"])
    assert predicted.power_mw == pytest.approx(figures["static_mw"], rel=0.10)


SAMPLES = 16


def test_trip_sigma_matches_a_monte_carlo_within_a_factor_of_1_6(predicted):
    # Sixteen samples give the sigma to about 18 percent, and a factor of 2 lies outside 1.6.
    body = (BENCHES / "offset_wide.sp").read_text().split("\n", 1)[1].split(".control", 1)[0]
    corner = dataclasses.replace(spice.corner("tt"), process="tt_mismatch")
    control = "dc Iin -10u 10u 10n\nmeas dc trip when v(out)=0.6 rise=1\nlet wide_ua = trip*1e6\nprint wide_ua\n"
    trips = []
    for seed in range(SAMPLES):
        text = spice.run(f".option seed={seed + 1}\n" + body, corner, control, name="sizing-mc", include=[SCHEMATIC])
        trips.append(spice.values(text, ["wide_ua"])["wide_ua"])
    sigma = float(np.std(trips, ddof=1))
    assert sigma / 1.6 < predicted.sigma_ua < sigma * 1.6, f"predicted {predicted.sigma_ua:.3g} uA, {SAMPLES} samples {sigma:.3g} uA"


# ----------------------------------------------------------------------------
# Mismatch coefficients
# ----------------------------------------------------------------------------

def test_pelgrom_terms_are_the_kit_values():
    assert comparator.pelgrom("sg13_lv_nmos") == pytest.approx(3.9e-3)
    assert comparator.pelgrom("sg13_lv_pmos") == pytest.approx(2.2e-3)


def test_pelgrom_without_the_kit_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="missing"):
        comparator.pelgrom("sg13_lv_nmos")


def test_pelgrom_set_twice_raises(tmp_path, monkeypatch):
    path = tmp_path / comparator.MISMATCH_FILE
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 1e-3\n.param sg13g2_lv_nmos_delvto_mm = 2e-3\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="2 times"):
        comparator.pelgrom("sg13_lv_nmos")


def test_pelgrom_of_a_thick_oxide_device_raises():
    with pytest.raises(SimulationError, match="no mismatch coefficient"):
        comparator.pelgrom("sg13_hv_nmos")


def test_pair_sigma_adds_core_and_replica_in_quadrature():
    core = comparator.device_sigma("N2")
    replica = comparator.device_sigma("N2R")
    assert replica == pytest.approx(core * math.sqrt(2))
    assert comparator.pair_sigma("N2") == pytest.approx(math.hypot(core, replica))


# ----------------------------------------------------------------------------
# Solvers
# ----------------------------------------------------------------------------

def test_bisect_finds_the_root():
    assert comparator.bisect(lambda x: x - 2e-6, 1e-9, 1e-3) == pytest.approx(2e-6, rel=1e-6)


def test_linear_bisect_finds_the_root():
    assert comparator.linear_bisect(lambda x: x - 0.37, 0.0, 1.0) == pytest.approx(0.37, abs=1e-9)


@pytest.mark.parametrize("solver", [comparator.bisect, comparator.linear_bisect])
def test_solver_without_a_sign_change_raises(solver):
    with pytest.raises(SimulationError, match="no root"):
        solver(lambda x: x + 1.0, 0.1, 1.0)


# ----------------------------------------------------------------------------
# Every corner
# ----------------------------------------------------------------------------

def test_table_lists_every_corner_and_figure():
    text = comparator.table()
    lines = text.splitlines()
    assert len(lines) == 2 + len(spice.corners())
    for name in spice.corners():
        assert any(line.startswith(name) for line in lines)


def test_worst_margin_picks_the_smallest_rule():
    margins = comparator.headroom("slow_cold")
    worst = min(margins, key=margins.get)
    assert all(margins[worst] <= value for value in margins.values())


# ----------------------------------------------------------------------------
# The single pulse at slow_cold before any layout
# ----------------------------------------------------------------------------

@pytest.mark.xfail(reason="the comparator misses the single pulse at slow_cold on the schematic (signoff/pending)",
                   strict=False)
def test_single_pulse_is_detected_at_slow_cold_on_the_schematic():
    figures = spice.values(run_bench("pulse", "slow_cold"), ["detected"])
    assert figures["detected"] == 1
