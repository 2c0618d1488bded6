# ============================================================================
# test_netlist.py  Devices read from a subcircuit
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import netlist  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402

CELL = """* test cell
.subckt kc_test A B VDD VSS
XM1  A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM2  A B VDD VDD sg13_lv_pmos
+ w=4u l=130n ng=4
XR1  A B VSS rhigh w=0.5u l=5u
.ends kc_test
"""


def test_ports_devices_and_sizes_are_read():
    ports, found = netlist.subcircuit(CELL, "kc_test")
    assert ports == ("A", "B", "VDD", "VSS")
    assert [device.name for device in found] == ["M1", "M2", "R1"]
    assert found[0].nets == ("A", "B", "VSS", "VSS")
    assert (found[1].length("w"), found[1].length("l"), found[1].fingers) == (4.0, pytest.approx(0.13), 4)
    assert found[2].model == "rhigh"


def test_missing_subcircuit_fails():
    with pytest.raises(ParameterError, match="no subcircuit kc_other"):
        netlist.subcircuit(CELL, "kc_other")


def test_multiplier_fails():
    with pytest.raises(ParameterError, match="m="):
        netlist.subcircuit(CELL.replace("ng=2", "ng=2 m=2"), "kc_test")


def test_missing_node_fails():
    with pytest.raises(ParameterError, match="3 nodes, not 4"):
        netlist.subcircuit(CELL.replace("XM1  A B VSS VSS", "XM1  A B VSS"), "kc_test")


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="no cell of this library"):
        netlist.subcircuit(CELL.replace("rhigh", "nokit_res"), "kc_test")


def test_element_that_is_no_instance_fails():
    with pytest.raises(ParameterError, match="no subcircuit instance"):
        netlist.subcircuit(CELL.replace("XR1  A B VSS rhigh w=0.5u l=5u", "R1 A B 1k"), "kc_test")


def test_garbled_length_fails():
    _, found = netlist.subcircuit(CELL.replace("w=2u", "w=2q"), "kc_test")
    with pytest.raises(ParameterError, match="w"):
        found[0].length("w")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="does not exist"):
        netlist.read(tmp_path / "none.spice", "kc_test")


def test_own_subcircuit_is_read_when_named():
    text = CELL.replace(".ends kc_test", "XS1  A B VSS kc_part\n.ends kc_test")
    _, found = netlist.subcircuit(text, "kc_test", cells={"kc_part": 3})
    assert found[-1].model == "kc_part"
    assert found[-1].nets == ("A", "B", "VSS")


def test_own_subcircuit_fails_when_not_named():
    text = CELL.replace(".ends kc_test", "XS1  A B VSS kc_part\n.ends kc_test")
    with pytest.raises(ParameterError, match="no cell of this library"):
        netlist.subcircuit(text, "kc_test")


def test_own_subcircuit_with_a_missing_node_fails():
    text = CELL.replace(".ends kc_test", "XS1  A B kc_part\n.ends kc_test")
    with pytest.raises(ParameterError, match="2 nodes, not 3"):
        netlist.subcircuit(text, "kc_test", cells={"kc_part": 3})
