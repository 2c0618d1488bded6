# ============================================================================
# test_stress.py  Largest device voltages read from raw files
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import spice, stress  # noqa: E402

CELL = """.subckt kc_stress_test A B C VDD VSS
XMA  C A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMB  VDD B C VDD sg13_lv_pmos w=1u l=0.13u ng=1
XQ1  VDD B C VSS npn13G2 Nx=1
.ends kc_stress_test
"""
DECK = "* stress test\nXdut a b c vdd 0 kc_stress_test\n"

# ----------------------------------------------------------------------------
# Raw files written by the tests
# ----------------------------------------------------------------------------


def ascii_raw(path, vectors):
    """An ngspice ascii raw file of a transient with the given {name: values}."""
    names = ["time", *vectors]
    points = len(next(iter(vectors.values())))
    lines = ["Title: * stress test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{point * 1e-9:.6e}")
        lines += [f"\t{vectors[name][point]:.6e}" for name in vectors]
    path.write_text("\n".join(lines) + "\n")
    return path


def peaks_of(tmp_path, vectors, cell=CELL):
    raw = ascii_raw(tmp_path / "stress.raw", vectors)
    ports, found = stress.devices(cell, "kc_stress_test")
    name, nodes = stress.instance(DECK, "kc_stress_test")
    return stress.peaks(stress.read_raw(raw), ports, found, name, nodes)


def quiet(a=0.0, b=0.0, c=0.0, vdd=1.2):
    return {"v(a)": [0.0, a, 0.0], "v(b)": [0.0, b, 0.0], "v(c)": [0.0, c, 0.0], "v(vdd)": [vdd, vdd, vdd]}


def run_main(tmp_path, vectors=None, netlist=CELL, deck=DECK):
    if vectors is not None:
        ascii_raw(tmp_path / "stress.raw", vectors)
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "run.sp").write_text(deck)
    return stress.main(["--cell", "kc_stress_test", "--raw", str(tmp_path / "stress.raw"),
                        "--netlist", str(tmp_path / "cells.spice"), "--deck", str(tmp_path / "run.sp")])


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate, code", [(1.49, 0), (1.51, 1)])
def test_gate_source_voltage_just_either_side_of_the_limit(tmp_path, gate, code):
    assert run_main(tmp_path, quiet(a=gate)) == code


@pytest.mark.parametrize("collector, code", [(1.49, 0), (1.51, 1)])
def test_collector_emitter_voltage_just_either_side_of_the_limit(tmp_path, collector, code):
    # XQ1 has its collector on VDD and its emitter on C, which dips below ground here
    vectors = quiet(b=0.7, c=1.2 - collector)
    assert run_main(tmp_path, vectors) == code


def test_gate_drain_voltage_counts_in_both_senses(tmp_path):
    # XMB has its gate on B and its drain on VDD, so B at 2.8 V puts 1.6 V across it
    best = peaks_of(tmp_path, quiet(b=2.8))
    assert best["vgd_max_v"].volts == pytest.approx(1.6)
    assert best["vgd_max_v"].device == "XMB"


# ----------------------------------------------------------------------------
# The greatest of unequal peaks, in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_largest_of_two_devices_in_either_order(tmp_path, first, second):
    # XMA has A across its gate and source, and XMB has B, since C stays at ground
    vectors = quiet(a=first, b=second)
    best = peaks_of(tmp_path, vectors)
    assert best["vgs_max_v"].volts == pytest.approx(max(first, second))
    assert best["vgs_max_v"].device == ("XMA" if first > second else "XMB")


# Two copies of the test cell inside a wrapper, the second with its inner node C on the wrapper's net N
NESTED = CELL + """.subckt kc_stress_pair A B VDD VSS
X1 A B M VDD VSS kc_stress_test
X2 B A N VDD VSS kc_stress_test
.ends kc_stress_pair
"""


@pytest.mark.parametrize("first, second", [(1.2, 1.3), (1.3, 1.2)])
def test_devices_inside_own_subcircuits_are_found(tmp_path, first, second):
    vectors = {"v(a)": [0.0, first, 0.0], "v(b)": [0.0, second, 0.0], "v(vdd)": [1.2, 1.2, 1.2],
               "v(xdut.m)": [0.0, 0.0, 0.0], "v(xdut.n)": [0.0, 0.0, 0.0]}
    raw = ascii_raw(tmp_path / "stress.raw", vectors)
    ports, found = stress.devices(NESTED, "kc_stress_pair")
    assert sorted(device.name for device in found) == ["X1.XMA", "X1.XMB", "X1.XQ1", "X2.XMA", "X2.XMB", "X2.XQ1"]
    assert {device.nodes for device in found if device.name == "X2.XMA"} == {("n", "b", "vss", "vss")}
    best = stress.peaks(stress.read_raw(raw), ports, found, "xdut", ("a", "b", "vdd", "0"))
    assert best["vgs_max_v"].volts == pytest.approx(max(first, second))
    # A reaches the gates of X1.XMA and X2.XMB, and B those of X1.XMB and X2.XMA
    assert best["vgs_max_v"].device in ({"X1.XMA", "X2.XMB"} if first > second else {"X1.XMB", "X2.XMA"})


def test_instance_with_wrong_port_count_fails():
    netlist = CELL + ".subckt kc_stress_bad A\nX1 A A kc_stress_test\n.ends kc_stress_bad\n"
    with pytest.raises(stress.StressError, match="ports"):
        stress.devices(netlist, "kc_stress_bad")


@pytest.mark.parametrize("order", [(0, 2), (2, 0)])
def test_peak_time_is_the_time_of_the_largest_point(tmp_path, order):
    values = [0.0, 0.0, 0.0]
    values[order[0]], values[order[1]] = 1.1, 0.9
    vectors = quiet()
    vectors["v(a)"] = values
    best = peaks_of(tmp_path, vectors)
    assert best["vgs_max_v"].time == pytest.approx(order[0] * 1e-9)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_raw_file_fails(tmp_path):
    assert run_main(tmp_path) == 2


def test_truncated_binary_raw_file_fails(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n"
                     b"\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(5).tobytes())
    with pytest.raises(stress.StressError, match="stop after"):
        stress.read_raw(path)


def test_garbled_value_fails(tmp_path):
    path = ascii_raw(tmp_path / "stress.raw", quiet())
    path.write_text(path.read_text().replace("1.200000e+00", "1.2x0e+00", 1))
    with pytest.raises(stress.StressError):
        stress.read_raw(path)


def test_netlist_without_the_cell_fails(tmp_path):
    assert run_main(tmp_path, quiet(), netlist=CELL.replace("kc_stress_test", "kc_other")) == 2


def test_device_with_a_missing_node_fails(tmp_path):
    assert run_main(tmp_path, quiet(), netlist=CELL.replace("XMA  C A VSS VSS", "XMA  C A VSS")) == 2


def test_node_without_a_waveform_fails(tmp_path):
    vectors = quiet()
    del vectors["v(c)"]
    assert run_main(tmp_path, vectors) == 2


def test_deck_without_the_instance_fails(tmp_path):
    assert run_main(tmp_path, quiet(), deck="* stress test\n") == 2


# ----------------------------------------------------------------------------
# A second reading of the same raw file
# ----------------------------------------------------------------------------

def test_figures_equal_the_measures_of_ngspice_on_the_same_run(tmp_path):
    corner = spice.corner("tt")
    body = ("Vdd vdd 0 1.2\nVa a 0 pwl(0 0 1n 1.3 2n 0.2 3n 0.2)\nVb b 0 pwl(0 0.4 1.5n 1.1 3n 0.4)\n"
            "Xdut a b c vdd 0 kc_stress_test\nRc c 0 10k\n" + CELL)
    control = ("tran 5p 3n\nset filetype=binary\nwrite stress.raw\n"
               "meas tran gs_a max v(a)\nprint gs_a\nlet vgs_b = abs(v(b) - v(c))\nmeas tran gs_b max vgs_b\nprint gs_b\n"
               "let vgd_a = abs(v(a) - v(c))\nmeas tran gd_a max vgd_a\nprint gd_a\nlet vgd_b = abs(v(b) - v(vdd))\n"
               "meas tran gd_b max vgd_b\nprint gd_b\nlet vce = v(vdd) - v(c)\nmeas tran ce max vce\nprint ce\n"
               f"shell cp stress.raw {tmp_path}/stress.raw\n")
    text = spice.run(body, corner, control, name="stress", include=[])
    measured = {name: spice.values(text, [name])[name] for name in ("gs_a", "gs_b", "gd_a", "gd_b", "ce")}
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "run.sp").write_text(DECK)
    ports, found = stress.devices(CELL, "kc_stress_test")
    best = stress.peaks(stress.read_raw(tmp_path / "stress.raw"), ports, found, *stress.instance(DECK, "kc_stress_test"))
    assert best["vgs_max_v"].volts == pytest.approx(max(measured["gs_a"], measured["gs_b"]), abs=1e-6)
    assert best["vgd_max_v"].volts == pytest.approx(max(measured["gd_a"], measured["gd_b"]), abs=1e-6)
    assert best["vce_max_v"].volts == pytest.approx(measured["ce"], abs=1e-6)
