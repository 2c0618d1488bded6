# ============================================================================
# test_mos_pair.py  Pair and mirror patterns and their refused parameters
# ============================================================================

import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives.mos_pair import centroid_pattern, mos_mirror, mos_pair  # noqa: E402

BUILD = ROOT / "build" / "tests" / "mos_pair"


# ----------------------------------------------------------------------------
# Common-centroid patterns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [(1, 1), (1, 2), (2, 1), (1, 4), (4, 1), (2, 3), (3, 2), (3, 5), (1, 8), (6, 6)])
def test_pattern_is_a_palindrome_of_the_ratio(ratio):
    pattern = centroid_pattern(ratio)
    counts = Counter(pattern)
    assert pattern == pattern[::-1]
    assert counts["A"] * ratio[1] == counts["B"] * ratio[0]


@pytest.mark.parametrize("ratio", [(1, 1), (3, 5), (5, 3)])
def test_two_odd_counts_are_doubled(ratio):
    counts = Counter(centroid_pattern(ratio))
    assert (counts["A"], counts["B"]) == (2 * ratio[0], 2 * ratio[1])


def test_pattern_spreads_the_smaller_device():
    assert centroid_pattern((2, 3)) == "BABAB"
    assert centroid_pattern((1, 4)) == "BBABB"


@pytest.mark.parametrize("ratio", [(0, 1), (1, 0), (1.5, 2), (1,), "1:4", (True, 2), (-1, 2)])
def test_bad_ratio_names_the_parameter(ratio):
    with pytest.raises(ParameterError, match="^ratio"):
        centroid_pattern(ratio)


# ----------------------------------------------------------------------------
# Refused parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, parameter", [
    (dict(pattern="AABB"), "pattern"),
    (dict(pattern="abba"), "pattern"),
    (dict(repeats=0), "repeats"),
    (dict(drains=("DA",)), "drains"),
    (dict(gates=("GA", "1G")), "gates"),
    (dict(source="S-1"), "source"),
    (dict(device="sg13_lv_npn"), "device"),
    (dict(length=0.12), "length"),
    (dict(length=0.1325), "length"),
    (dict(device="sg13_hv_nmos", length=0.4), "length"),
    (dict(finger_width=0.1), "finger_width"),
])
def test_bad_pair_names_the_parameter(arguments, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        mos_pair("kc_test_pair", **arguments, build=BUILD)


@pytest.mark.parametrize("arguments, parameter", [
    (dict(fingers=1), "fingers"),
    (dict(fingers=3), "fingers"),
    (dict(ratio=(1, 0)), "ratio"),
    (dict(output="IN"), "output"),
    (dict(input="2IN"), "input"),
    (dict(device="sg13_hv_pmos", length=0.35), "length"),
])
def test_bad_mirror_names_the_parameter(arguments, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        mos_mirror("kc_test_mirror", **arguments, build=BUILD)


# ----------------------------------------------------------------------------
# Drawn cells
# ----------------------------------------------------------------------------

def test_mirror_netlist_holds_the_ratio():
    mirror = mos_mirror("kc_test_mirror_1to2", device="sg13_lv_nmos", length=0.5, finger_width=0.5, fingers=2,
                        ratio=(1, 2), build=BUILD)
    lines = {line.split()[0]: line for line in mirror.spice.splitlines() if line.startswith("XM")}
    assert "w=1u" in lines["XMA"] and "ng=2" in lines["XMA"]
    assert "w=2u" in lines["XMB"] and "ng=4" in lines["XMB"]
    assert lines["XMA"].split()[1:4] == ["IN", "IN", "VSS"]


def test_hv_pair_carries_thick_oxide_over_every_gate():
    import klayout.db as db
    from kristalcells import pdk
    pair = mos_pair("kc_test_hv_pair", device="sg13_hv_nmos", length=0.45, finger_width=1.0, fingers=2, build=BUILD)
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{pair.name}.gds"))
    cell = layout.cell(pair.name)
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name)))).merged()  # noqa: E731
    gates = region("GatPoly") & region("Activ")
    assert not gates.is_empty()
    assert (gates - region("ThickGateOx")).is_empty()
    assert region("ThickGateOx").count() == 1
