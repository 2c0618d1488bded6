# ============================================================================
# test_rows.py  Rows of a block drawn from its schematic
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from blocks import rows  # noqa: E402
from blocks.rows import Row  # noqa: E402
from kristalcells import netlist  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402

CELL = """.subckt kc_rows_test A B Y VDD VSS
XN1  Y A VSS VSS sg13_lv_nmos w=2u l=0.26u ng=2
XN2  Y B VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
XP1  Y A VDD VDD sg13_lv_pmos w=2u l=0.26u ng=2
.ends kc_rows_test
"""


@pytest.fixture
def found():
    return {device.name: device for device in netlist.subcircuit(CELL, "kc_rows_test")[1]}


def test_block_order_keeps_each_device_together():
    assert rows.pattern("ABC", [2, 1, 3], "block") == "AABCCC"


@pytest.mark.parametrize("counts, expected", [([2, 3], "ABABB"), ([3, 2], "ABABA")])
def test_deal_order_takes_each_device_in_turn(counts, expected):
    assert rows.pattern("AB", counts, "deal") == expected


def test_unknown_order_fails():
    with pytest.raises(ParameterError) as error:
        rows.pattern("AB", [1, 1], "spiral")
    assert error.value.parameter == "order"


def test_device_not_in_the_schematic_fails(found):
    row = Row("n", "left", "sg13_lv_nmos", 0.26, 1.0, "VSS", ("N1", "N9"))
    with pytest.raises(ParameterError, match="N9"):
        rows.row_primitive("kc_rows_test", row, found)


def test_width_that_is_no_whole_number_of_fingers_fails(found):
    row = Row("n", "left", "sg13_lv_nmos", 0.26, 0.75, "VSS", ("N1",))
    with pytest.raises(ParameterError, match="no whole number"):
        rows.row_primitive("kc_rows_test", row, found)


def test_device_of_another_length_fails(found):
    row = Row("n", "left", "sg13_lv_nmos", 0.13, 1.0, "VSS", ("N1",))
    with pytest.raises(ParameterError, match="L = 0.26"):
        rows.row_primitive("kc_rows_test", row, found)


def test_device_of_another_kind_fails(found):
    row = Row("n", "left", "sg13_lv_nmos", 0.26, 1.0, "VSS", ("P1",))
    with pytest.raises(ParameterError, match="sg13_lv_pmos"):
        rows.row_primitive("kc_rows_test", row, found)


def test_body_on_another_net_fails(found):
    row = Row("p", "left", "sg13_lv_pmos", 0.26, 1.0, "Y", ("P1",))
    with pytest.raises(ParameterError, match="body on VDD"):
        rows.row_primitive("kc_rows_test", row, found)


@pytest.mark.parametrize("plan, message", [
    ((Row("n", "left", "sg13_lv_nmos", 0.26, 1.0, "VSS", ("N1", "N2")),), "in no row: P1"),
    ((Row("n", "left", "sg13_lv_nmos", 0.26, 1.0, "VSS", ("N1", "N2")),
      Row("m", "left", "sg13_lv_nmos", 0.26, 1.0, "VSS", ("N2",)),
      Row("p", "right", "sg13_lv_pmos", 0.26, 1.0, "VDD", ("P1",))), "in two rows: N2"),
])
def test_plan_must_hold_every_device_once(tmp_path, plan, message):
    schematic = tmp_path / "kc_rows_test.spice"
    schematic.write_text(CELL)
    with pytest.raises(ParameterError, match=message):
        rows.draw("kc_rows_test", schematic, plan, ("Y",), build=tmp_path)
