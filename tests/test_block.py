# ============================================================================
# test_block.py  Row stacking and track channel of a block
# ============================================================================

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import block as block_module  # noqa: E402
from kristalcells.block import Block  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives.primitive import Primitive  # noqa: E402


def row(name, width, height, rails):
    """A stand-in primitive with Metal2 rails at the given heights (um above its bottom)."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (width, height)))
    drawn = {net: [("Metal2", (0.0, y, width, y + 0.3))] for net, y in rails.items()}
    return Primitive(name, cell, (0.0, 0.0, width, height), drawn, "")


def three_rows(name="kc_test_block"):
    block = Block(name)
    block.stack(row(f"{name}_a", 4.0, 3.0, {"A": 0.5, "B": 1.5}))
    block.stack(row(f"{name}_b", 8.0, 3.0, {"A": 0.5, "C": 1.5}))
    block.stack(row(f"{name}_c", 6.0, 3.0, {"C": 0.5, "B": 1.5}))
    return block


def test_rows_are_right_aligned_and_stacked():
    block = three_rows()
    assert [placed.origin for placed in block.placed] == [(-4000, 0), (-8000, 5000), (-6000, 10000)]


def test_overlapping_nets_take_separate_columns_and_disjoint_nets_share_one():
    block = Block("kc_test_share")
    block.stack(row("kc_test_share_a", 4.0, 3.0, {"A": 0.5, "B": 1.5}))
    block.stack(row("kc_test_share_b", 4.0, 3.0, {"A": 0.5, "B": 1.5}))
    block.stack(row("kc_test_share_c", 4.0, 3.0, {"C": 0.5}))
    block.stack(row("kc_test_share_d", 4.0, 3.0, {"C": 0.5}))
    tracks = block.route()
    assert tracks["A"].x != tracks["B"].x
    assert tracks["C"].x == tracks["A"].x


@pytest.mark.parametrize("first", [("B", "C"), ("C", "B")])
def test_first_nets_take_the_nearest_columns_in_their_order(first):
    tracks = three_rows().route(first=first)
    nearest = block_module.CHANNEL_GAP + block_module.TRACK_WIDTH // 2
    assert tracks[first[0]].x == nearest
    assert tracks[first[1]].x == nearest + block_module.TRACK_PITCH


def test_short_track_is_lengthened_to_the_metal3_area():
    block = Block("kc_test_short")
    block.stack(row("kc_test_short_a", 4.0, 3.0, {"P": 0.5}))
    track = block.route(nets=["P"])["P"]
    assert (track.top - track.bottom) * block_module.TRACK_WIDTH >= 144000


def test_net_without_rail_is_refused():
    with pytest.raises(ParameterError) as error:
        three_rows().route(nets=["A", "Q"])
    assert error.value.parameter == "nets" and "Q" in str(error.value)


def test_label_of_unrouted_net_is_refused():
    block = three_rows()
    block.route(nets=["A"])
    with pytest.raises(ParameterError):
        block.label("B")
