# ============================================================================
# test_sizing_rgc.py  Hand sizing of kc_rgc and kc_bias against ngspice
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
from kristalcells.sizing import rgc  # noqa: E402
from kristalcells.spice import SimulationError  # noqa: E402

CELLS      = ROOT / "cells"
SCHEMATICS = [CELLS / "kc_sink.spice", CELLS / "kc_rgc.spice", CELLS / "kc_bias.spice"]
BENCHES    = ROOT / "benches" / "rgc"

# The options are those of signoff/rgc.toml, without which fast_hot and one
# mismatch sample fail to converge.
OPTIONS = ".options reltol=1e-4 rshunt=1e12\n"

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------

# The buffer at idle with its bias, Y held at the comparator's idle level.
# The ac source of 1 A into the pad makes v(in) the input impedance and
# v(x) the loop's part of it.
BENCH = """Vdd25 vdd25 0 {vdd25:g}
Vdd12 vdd12 0 {vdd:g}
Ib    0 ibias dc {ibias:g}
Ith   0 x     dc {threshold:g}
Vref  iref 0 0.65
Vy    y 0 dc {y:g} ac 0
Iin   0 in dc 0 ac 1
Xb    ibias vb2 vb3 vbc vgn vbp iref vdd25 vdd12 0 kc_bias
Xdut  in x y vb2 vb3 vbc vgn vbp vdd25 vdd12 0 kc_rgc
"""

NPN_TERMS = {"q1": ("ic", "gm"), "q2": ("ic", "gm")}
NODES     = {"x": "x", "b2": "xdut.b2", "cm": "xdut.cm", "s": "xdut.xss.s"}


def bench_control(vdd25, vdd):
    lines = ["op"]
    for device, terms in NPN_TERMS.items():
        for term in terms:
            lines += [f"let {device}_{term} = @q.xdut.x{device}.qnpn13g2[{term}]", f"print {device}_{term}"]
    for name, path in NODES.items():
        lines += [f"let v_{name} = v({path})", f"print v_{name}"]
    lines += [f"let power_mw = (-i(vdd25)*{vdd25:g} + {rgc.IBIAS:g}*{vdd25:g} - i(vdd12)*{vdd:g})*1e3",
              "print power_mw",
              "ac lin 1 1e6 1e6",
              "let zin_dc_ohm = real(v(in))", "let loop_ohm = real(v(x))",
              "print zin_dc_ohm", "print loop_ohm",
              f"ac lin 1 {rgc.INDUCTANCE_FREQUENCY:g} {rgc.INDUCTANCE_FREQUENCY:g}",
              f"let inductance_nh = imag(v(x))/(2*pi*{rgc.INDUCTANCE_FREQUENCY:g})*1e9",
              "print inductance_nh",
              "alter Iin ac = 0", "alter Vy ac = 1",
              "ac lin 1 1e8 1e8",
              "let cap_y_ff = -imag(i(vy))/(2*pi*1e8)*1e15",
              "print cap_y_ff"]
    return "\n".join(lines) + "\n"


def bench_names():
    names = [f"{device}_{term}" for device, terms in NPN_TERMS.items() for term in terms]
    names += [f"v_{name}" for name in NODES]
    return names + ["power_mw", "zin_dc_ohm", "loop_ohm", "inductance_nh", "cap_y_ff"]


@pytest.fixture(scope="module")
def output():
    corner = spice.corner("tt")
    vdd25 = corner.params["vdd25"]
    body = OPTIONS + BENCH.format(vdd25=vdd25, vdd=corner.vdd, ibias=rgc.IBIAS, threshold=rgc.THRESHOLD,
                                  y=rgc.Y_LEVEL)
    return spice.run(body, corner, bench_control(vdd25, corner.vdd), name="sizing-rgc", include=SCHEMATICS)


@pytest.fixture(scope="module")
def measured(output):
    return spice.values(output, bench_names())


@pytest.fixture(scope="module")
def predicted():
    return rgc.predict("tt")


def run_bench(name, corner_name="tt", names=()):
    """A deck of benches/rgc at one corner, its title dropped, with the schematics."""
    text = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    body, control = text.split(".control", 1)
    control = control.rsplit(".endc", 1)[0]
    output = spice.run(OPTIONS + body, spice.corner(corner_name), control, name=f"sizing-{name}", include=SCHEMATICS)
    return spice.values(output, names)


# ----------------------------------------------------------------------------
# Devices against the schematics
# ----------------------------------------------------------------------------

def schematic_devices():
    found = {}
    for path, cell in ((CELLS / "kc_rgc.spice", "kc_rgc"), (CELLS / "kc_sink.spice", "kc_sink"),
                       (CELLS / "kc_bias.spice", "kc_bias")):
        _, devices = netlist.subcircuit(path.read_text(), cell, cells={"kc_sink": 5})
        found.update({device.name: device for device in devices})
    return found


def mos_entry(device):
    return (device.model, device.length("w"), device.length("l"), device.fingers)


def test_mos_devices_equal_the_schematics():
    found = schematic_devices()
    for name, entry in rgc.MOS.items():
        assert mos_entry(found[name]) == pytest.approx(entry), name


def test_npn_devices_equal_the_schematics():
    found = schematic_devices()
    for name, emitters in rgc.NPN.items():
        assert found[name].model == "npn13g2"
        assert int(found[name].params["nx"]) == emitters, name


def test_resistors_equal_the_schematics():
    found = schematic_devices()
    model, width, length = rgc.RESISTORS["RM"]
    assert (found["RM"].model, found["RM"].length("w"), found["RM"].length("l")) == (model, width, length)
    model, width, length = rgc.RESISTORS["RS"]
    segments = [found[f"RS{index}"] for index in range(1, rgc.START_SEGMENTS + 1)]
    assert all((device.model, device.length("w"), device.length("l")) == (model, width, length)
               for device in segments)
    assert "RS4" not in found


def test_bias_copies_have_the_size_of_their_diodes():
    found = schematic_devices()
    for copy in ("S1", "S2", "S3"):
        assert mos_entry(found[copy]) == mos_entry(found["R0"])
    for copy in ("PD3", "PQ", "PN", "PI"):
        assert mos_entry(found[copy]) == mos_entry(found["PD2"])
    finger = rgc.MOS["NI"][1] / rgc.MOS["NI"][3]
    for copy in ("NIR", "NB"):
        assert mos_entry(found[copy]) == ("sg13_lv_nmos", finger, rgc.MOS["NI"][2], 1)


def test_changed_width_in_a_schematic_is_found():
    text = (CELLS / "kc_sink.spice").read_text().replace("XMK    D    G    S     VSS   sg13_lv_nmos w=8u ",
                                                        "XMK    D    G    S     VSS   sg13_lv_nmos w=4u ")
    _, devices = netlist.subcircuit(text, "kc_sink")
    found = {device.name: device for device in devices}
    assert mos_entry(found["MK"]) != rgc.MOS["MK"]


# ----------------------------------------------------------------------------
# Predictions against .op and .ac at tt
# ----------------------------------------------------------------------------

def measured_figures(m):
    return {
        "ic Q1":         m["q1_ic"],
        "ic Q2":         m["q2_ic"],
        "gm Q1":         m["q1_gm"],
        "gm Q2":         m["q2_gm"],
        **{f"node {name}": m[f"v_{name}"] for name in NODES},
        "zin_dc_ohm":    m["zin_dc_ohm"],
        "loop_ohm":      m["loop_ohm"],
        "inductance_nh": m["inductance_nh"],
        "cap_y_ff":      m["cap_y_ff"],
        "power_mw":      m["power_mw"],
    }


def predicted_figures(p):
    point = rgc.operating_point("tt")
    return {
        "ic Q1":         point["Q1"].ic,
        "ic Q2":         point["Q2"].ic,
        "gm Q1":         point["Q1"].gm,
        "gm Q2":         point["Q2"].gm,
        **{f"node {name}": point[name] for name in NODES},
        "zin_dc_ohm":    p.zin_dc_ohm,
        "loop_ohm":      p.zin_dc_ohm - rgc.resistance("tt", "RM"),
        "inductance_nh": p.inductance_nh,
        "cap_y_ff":      p.cap_y_ff,
        "power_mw":      p.power_mw,
    }


# Each tolerance is (relative, absolute). The collector currents rest on
# mirror ratios and one sweep each, so 5 percent, and gm follows them, so
# 10 percent. Each node is a Vbe or Vgs from a sweep, and 15 mV is below
# the 18 mV that a factor of 2 in a collector current moves a Vbe. Rm holds
# 99 percent of DC Zin, so the loop's own part is compared as well, within
# 25 percent. The inductance takes C_B2 over gm,Q1 gm,Q2 with the Miller
# term of Q2's collector and leaves out the mirror pole's phase, so 25
# percent. The capacitance at Y takes node S through MK's gds over gm and
# leaves out the motion of MK's gate, so 30 percent. The power counts
# branch currents at their nominal ratios, so 10 percent.
TOLERANCES = {
    "ic":            (0.05, 0.0),
    "gm":            (0.10, 0.0),
    "node":          (0.0, 0.015),
    "zin_dc_ohm":    (0.03, 0.0),
    "loop_ohm":      (0.25, 0.0),
    "inductance_nh": (0.25, 0.0),
    "cap_y_ff":      (0.30, 0.0),
    "power_mw":      (0.10, 0.0),
}


def within(predicted_value, measured_value, tolerance):
    relative, absolute = tolerance
    return abs(predicted_value - measured_value) <= max(relative * abs(measured_value), absolute)


FIGURES = ["ic Q1", "ic Q2", "gm Q1", "gm Q2", *(f"node {name}" for name in NODES), "zin_dc_ohm", "loop_ohm",
           "inductance_nh", "cap_y_ff", "power_mw"]


@pytest.mark.parametrize("figure", FIGURES)
def test_prediction_matches_the_schematic(figure, predicted, measured):
    value, target = predicted_figures(predicted)[figure], measured_figures(measured)[figure]
    key = figure.split()[0]
    assert within(value, target, TOLERANCES[key]), f"{figure}: predicted {value:.4g}, simulated {target:.4g}"


def test_loop_and_inductance_are_read_where_the_loop_holds(measured):
    assert 0.0 < measured["loop_ohm"] < 0.05 * measured["zin_dc_ohm"]
    assert measured["inductance_nh"] > 0.0


# The relative tolerance is taken of the simulated figure, so a prediction of
# 1.0 holds from 1/1.1 to 1/0.9.
@pytest.mark.parametrize("tolerance, measured_value, expected", [
    ((0.10, 0.0), 1.1112, False), ((0.10, 0.0), 1.1110, True), ((0.10, 0.0), 0.9092, True),
    ((0.10, 0.0), 0.9090, False), ((0.0, 0.015), 0.7651, True), ((0.0, 0.015), 0.7649, False),
    ((0.0, 0.015), 0.7949, True), ((0.0, 0.015), 0.7951, False)])
def test_within_stops_just_past_each_limit(tolerance, measured_value, expected):
    predicted_value = 1.0 if tolerance[0] else 0.78
    assert within(predicted_value, measured_value, tolerance) is expected


def test_missing_op_line_fails_the_comparison(output):
    text = "\n".join(line for line in output.splitlines() if not line.lstrip().startswith("q2_gm "))
    with pytest.raises(SimulationError, match="q2_gm 0 times"):
        spice.values(text, bench_names())


def test_garbled_op_line_fails_the_comparison(output):
    text = output.replace("cap_y_ff = ", "cap_y_ff = x", 1)
    with pytest.raises(SimulationError):
        spice.values(text, bench_names())


# ----------------------------------------------------------------------------
# Bandwidth, sinks, offset and sigma against the benches
# ----------------------------------------------------------------------------

def test_mirror_pole_matches_the_current_bandwidth(predicted):
    # The gain to Y falls by 3 dB at the mirror's pole, which MC's cascode and
    # Q2's collector capacitance move down by about a fifth, so 30 percent.
    figures = run_bench("buffer", names=["gain_bw_ghz"])
    pole_ghz = 1.0 / (2 * math.pi * predicted.mirror_ns)
    assert pole_ghz == pytest.approx(figures["gain_bw_ghz"], rel=0.30)


def test_sink_conductance_matches_the_sink_bench(predicted):
    # The amplifier's gain comes from two sweeps at fixed drain voltages, so 30 percent.
    figures = run_bench("sink", names=["y_us", "x_us"])
    assert predicted.sink_us["Y"] == pytest.approx(figures["y_us"], rel=0.30)
    assert predicted.sink_us["X"] == pytest.approx(figures["x_us"], rel=0.30)


def test_offset_matches_the_offset_bench_at_slow_cold():
    # At slow_cold the cascode bias sink XS2 leaves saturation and the mirror
    # gives about -0.27 uA, the largest offset of the corners, so its sense
    # and size are compared there, within 0.15 uA.
    figures = run_bench("offset", "slow_cold", names=["iy_error_ua"])
    total = rgc.offset_split("slow_cold")["total"] * 1e6
    assert figures["iy_error_ua"] < -0.1
    assert total == pytest.approx(figures["iy_error_ua"], abs=0.15)


SAMPLES = 16


def test_sigma_matches_a_monte_carlo_within_a_factor_of_1_6(predicted):
    # Sixteen samples give the sigma to about 18 percent, and a factor of 2 lies outside 1.6.
    text = (BENCHES / "offset.sp").read_text().split("\n", 1)[1].split(".control", 1)[0]
    corner = dataclasses.replace(spice.corner("tt"), process="tt_mismatch")
    control = "op\nlet iy_error_ua = (i(vy) + ithr_a)*1e6\nprint iy_error_ua\n"
    errors = []
    for seed in range(SAMPLES):
        output = spice.run(f".option seed={seed + 1}\n" + OPTIONS + text, corner, control, name="sizing-rgc-mc",
                           include=SCHEMATICS)
        errors.append(spice.values(output, ["iy_error_ua"])["iy_error_ua"])
    sigma = float(np.std(errors, ddof=1))
    assert sigma / 1.6 < predicted.sigma_ua < sigma * 1.6, f"predicted {predicted.sigma_ua:.3g} uA, {SAMPLES} samples {sigma:.3g} uA"


# ----------------------------------------------------------------------------
# Mismatch coefficients
# ----------------------------------------------------------------------------

def test_mismatch_terms_are_the_kit_values():
    assert rgc.mismatch("sg13_lv_nmos") == pytest.approx({"delvto": 3.9e-3, "factuo": 5e-3, "dl": 2e-9})
    assert rgc.mismatch("sg13_hv_pmos") == pytest.approx({"delvto": 4.5e-3, "factuo": 4e-3, "dl": 3e-9})


def test_mismatch_without_the_kit_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="missing"):
        rgc.mismatch("sg13_lv_nmos")


def test_mismatch_term_set_twice_raises(tmp_path, monkeypatch):
    path = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    path.parent.mkdir(parents=True)
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 1e-3\n.param sg13g2_lv_nmos_delvto_mm = 2e-3\n"
                    ".param sg13g2_lv_nmos_factuo_mm = 1e-3\n.param sg13g2_lv_nmos_dl_mm = 1e-9\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="2 times"):
        rgc.mismatch("sg13_lv_nmos")


def test_mismatch_of_a_device_without_terms_raises():
    with pytest.raises(SimulationError, match="no mismatch coefficients"):
        rgc.mismatch("sg13_hv_nmos")


def test_length_term_does_not_shrink_with_area():
    point = rgc.devices.Point(vgs=1.0, ids=100e-6, gm=0.0, gds=0.0, cgg=0.0)
    sigma = rgc.pair_sigma("MB", point)
    terms = rgc.mismatch("sg13_hv_pmos")
    model, width, length, _ = rgc.MOS["MB"]
    factor = 100e-6 * terms["factuo"] / math.sqrt(width * length)
    expected = math.sqrt(2.0) * math.hypot(factor, 100e-6 * terms["dl"] / (length * 1e-6))
    assert sigma == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Echo against the reflection of a resistor
# ----------------------------------------------------------------------------

def test_echo_of_a_resistive_load_is_the_reflection_coefficient(monkeypatch):
    # Without the pad capacitance a 100 ohm load reflects a third of the 100 uA pulse
    monkeypatch.setattr(rgc, "CPAD", 0.0)
    assert rgc.echo_peak(100.0, 0.0) == pytest.approx(100e-6 / 3, rel=0.01)
    assert rgc.echo_peak(50.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_echo_of_a_low_load_is_inverted(monkeypatch):
    # A 25 ohm load reflects -1/3, so the largest echo current is near zero
    monkeypatch.setattr(rgc, "CPAD", 0.0)
    assert rgc.echo_peak(25.0, 0.0) < 1e-7


def test_pad_impedance_at_low_frequency_is_the_dc_figure():
    assert abs(rgc.pad_impedance(45.0, 1e-9, 1.0)) == pytest.approx(45.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Every corner
# ----------------------------------------------------------------------------

def test_table_lists_every_corner_and_figure():
    lines = rgc.table().splitlines()
    assert len(lines) == 2 + len(spice.corners())
    for name in spice.corners():
        assert any(line.startswith(name) for line in lines)


@pytest.mark.parametrize("margins, expected", [({"MS": 0.05, "MK at Y": 0.02}, "MK at Y"),
                                               ({"MS": 0.02, "MK at Y": 0.05}, "MS")])
def test_worst_margin_picks_the_smallest_in_either_order(margins, expected):
    assert rgc.worst_margin(margins) == expected
