# ============================================================================
# test_rppd_string.py  Resistor rows: ends on their nets, parameters refused
# ============================================================================

import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import build_primitives, pdk  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives.rppd_string import rppd_string  # noqa: E402

BUILD = ROOT / "build" / "tests" / "rppd_string"
LOADS = [(9.5, "VDD", "OUTA"), (9.5, "VDD", "OUTB")]


@pytest.fixture(scope="module")
def built():
    shutil.rmtree(BUILD, ignore_errors=True)
    return build_primitives.build(["kc_rhigh_loads", "kc_rhigh_series"], build_folder=BUILD)


def nets_of_ends(name):
    """Net of each resistor end from left to right, as (bottom, top), found through the rails' labels."""
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    cell = layout.cell(name)
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    shapes = lambda layer: l2n.make_polygon_layer(layout.layer(*pdk.layer(layer)), layer)  # noqa: E731
    body = shapes("PolyRes")
    poly = shapes("GatPoly") - body
    order = [poly, shapes("Cont"), shapes("Metal1"), shapes("Via1"), shapes("Metal2")]
    for layer in order:
        l2n.connect(layer)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    labels = {}
    number, texttype = pdk.layer("Metal2", "label")
    for text in db.Texts(cell.shapes(layout.layer(number, texttype))).each():
        probed = l2n.probe_net(order[-1], text.position().to_dtype(layout.dbu))
        labels[probed.cluster_id] = text.string
    ends = []
    for polygon in sorted(db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer("PolyRes")))).merged().each(),
                          key=lambda polygon: polygon.bbox().left):
        box = polygon.bbox().to_dtype(layout.dbu)
        found = []
        for y in (box.bottom - 0.2, box.top + 0.2):
            probed = l2n.probe_net(poly, db.DPoint(box.center().x, y))
            found.append(labels.get(probed.cluster_id, "unlabelled") if probed else "none")
        ends.append(tuple(found))
    return ends


def test_loads_reach_their_nets(built):
    assert nets_of_ends("kc_rhigh_loads") == [("VSS", "VSS"), ("VDD", "OUTA"), ("VDD", "OUTB"), ("VSS", "VSS")]


def test_series_nodes_are_bridged_without_rails(built):
    ends = nets_of_ends("kc_rhigh_series")
    assert [ends[0], ends[-1]] == [("VSS", "VSS"), ("VSS", "VSS")]
    assert ends[1][0] == "A" and ends[3][1] == "B"
    assert ends[1][1] == ends[2][1] == "unlabelled"
    assert ends[2][0] == ends[3][0] == "unlabelled"
    assert set(built["kc_rhigh_series"].rails) == {"A", "B", "VSS"}


@pytest.mark.parametrize("change, parameter, words", [
    (dict(width=0.4), "width", "below the kit's minimum"),
    (dict(width=0.5025), "width", "off the 5 nm grid"),
    (dict(segments=[(0.5, "VDD", "OUTA")]), "length", "below the kit's minimum"),
    (dict(segments=[(9.5025, "VDD", "OUTA")]), "length", "off the 5 nm grid"),
    (dict(segments=[(9.5, "VDD", "VDD")]), "segments", "both ends"),
    (dict(segments=[(9.5, "VDD")]), "segments", "not (length, bottom net, top net)"),
    (dict(segments=[]), "segments", "no segment"),
    (dict(internal=("VSS",)), "internal", "nowhere else"),
    (dict(internal=("OUTA",)), "internal", "nowhere else"),
    (dict(device="rsil"), "device", "no resistor of this row"),
    (dict(dummies=-1), "dummies", "0 or more"),
    (dict(kit="nokit"), "kit", "nokit"),
])
def test_bad_parameter_is_named(change, parameter, words):
    (BUILD / "gds" / "kc_refused_string.gds").unlink(missing_ok=True)
    with pytest.raises(ParameterError) as error:
        rppd_string("kc_refused_string", **{**dict(segments=LOADS, device="rhigh", width=0.5, body="VSS"), **change},
                    build=BUILD)
    assert error.value.parameter == parameter
    assert words in str(error.value)
    assert not (BUILD / "gds" / "kc_refused_string.gds").exists()


def test_internal_net_three_segments_apart_is_refused():
    segments = [(4.0, "A", "N1"), (4.0, "B", "C"), (4.0, "D", "N1")]
    with pytest.raises(ParameterError) as error:
        rppd_string("kc_refused_string", segments, internal=("N1",), build=BUILD)
    assert error.value.parameter == "internal"
