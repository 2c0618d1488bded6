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


# ----------------------------------------------------------------------------
# Two columns
# ----------------------------------------------------------------------------

def two_columns(name):
    block = Block(name)
    block.stack(row(f"{name}_a", 4.0, 3.0, {"A": 0.5, "B": 1.5}))
    block.stack(row(f"{name}_b", 6.0, 3.0, {"A": 0.5, "C": 1.5}), column="right")
    block.stack(row(f"{name}_c", 5.0, 3.0, {"C": 0.5, "B": 1.5}), column="right")
    return block


def test_right_rows_stack_on_their_own_and_move_past_the_channel():
    block = two_columns("kc_test_two")
    assert [placed.origin for placed in block.placed] == [(-4000, 0), (0, 0), (0, 5000)]
    block.route()
    left, right = block.channel
    assert left == 0 and right > max(track.x for track in block.tracks.values()) + block_module.TRACK_WIDTH // 2
    assert [placed.origin[0] for placed in block.placed] == [-4000, right, right]
    assert block.placed[1].reference.origin == (right / 1000, 0)


def test_right_rails_reach_their_tracks_on_metal4_and_left_rails_on_metal2():
    block = two_columns("kc_test_metal")
    tracks = block.route()
    layers = {(polygon.layer, polygon.datatype) for polygon in block.cell.polygons}
    assert block_module.pdk.layer("Metal4") in layers
    metal4 = [polygon.bounding_box() for polygon in block.cell.polygons
              if (polygon.layer, polygon.datatype) == block_module.pdk.layer("Metal4")]
    # One Metal4 run for each rail of the right rows, each starting at its net's track
    assert len(metal4) == 4
    starts = sorted(round(box[0][0] * 1000) + block_module.TRACK_WIDTH // 2 for box in metal4)
    assert starts == sorted([tracks["A"].x, tracks["C"].x, tracks["C"].x, tracks["B"].x])


def test_unknown_column_is_refused():
    with pytest.raises(ParameterError) as error:
        Block("kc_test_column").stack(row("kc_test_column_a", 4.0, 3.0, {"A": 0.5}), column="middle")
    assert error.value.parameter == "column"


def test_no_row_joins_a_routed_block():
    block = two_columns("kc_test_late")
    block.route()
    with pytest.raises(ParameterError):
        block.stack(row("kc_test_late_d", 4.0, 3.0, {"A": 0.5}))
