# ============================================================================
# test_npn_array.py  npn rows: ring, rails, device count, parameters
# ============================================================================

import json
import shutil
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import pdk  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives.npn_array import npn_array  # noqa: E402

BUILD = ROOT / "build" / "tests" / "npn_array"

MATCHED = {"A": ("C", "B", "EA"), "B": ("C", "B", "EB"), "C": ("C", "B", "EC")}
RATIO   = {"A": ("CA", "B", "EA"), "B": ("CB", "B", "EB")}

# The sign-off test cells, and a row without a ring that has two dummies at each end
CELLS = {
    "kc_npn_array_single": dict(devices=MATCHED, emitters=1, body="VSS"),
    "kc_npn_array_multi":  dict(devices=RATIO, emitters={"A": 4, "B": 1}, body="VSS"),
    "kc_npn_array_bare":   dict(devices=RATIO, emitters=2, dummies=2, ring=False, body="GND"),
}


@pytest.fixture(scope="module")
def built():
    shutil.rmtree(BUILD, ignore_errors=True)
    return {name: npn_array(name, **arguments, build=BUILD) for name, arguments in CELLS.items()}


def read(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, name, purpose="drawing"):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name, purpose)))).merged()


def expected_row(name):
    """(collector, base, emitter) of each device from left to right, dummies included."""
    arguments = CELLS[name]
    dummy = [(arguments["body"],) * 3] * arguments.get("dummies", 1)
    return dummy + list(arguments["devices"].values()) + dummy


def emitter_counts(name):
    arguments = CELLS[name]
    emitters = arguments["emitters"]
    counts = [emitters[key] if isinstance(emitters, dict) else emitters for key in arguments["devices"]]
    dummy = [1] * arguments.get("dummies", 1)
    return dummy + counts + dummy


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(CELLS))
def test_device_count(built, name):
    layout, cell = read(name)
    devices = [instance for instance in cell.each_inst() if instance.cell.name.startswith("npn13G2")]
    assert len(devices) == len(expected_row(name))
    assert region(layout, cell, "TRANS").count() == len(expected_row(name))
    assert region(layout, cell, "EmWind").count() == sum(emitter_counts(name))


def test_schematic_of_the_ratio_pair(built):
    lines = built["kc_npn_array_multi"].spice.splitlines()
    assert lines[0] == ".subckt kc_npn_array_multi CA CB B EA EB VSS"
    assert lines[1:3] == ["XQA CA B EA VSS npn13G2 Nx=4", "XQB CB B EB VSS npn13G2 Nx=1"]


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["kc_npn_array_single", "kc_npn_array_multi"])
def test_ring_is_closed(built, name):
    layout, cell = read(name)
    rings = built[name].rings
    assert [ring.net for ring in rings] == ["VSS"]
    ring = rings[0]
    protected = db.Region(db.DBox(*ring.region).to_itype(layout.dbu))
    for layer in ("Activ", "Metal1"):
        loops = list(region(layout, cell, layer).not_inside(protected).each())
        assert len(loops) == 1, f"{layer} around the row is in {len(loops)} pieces"
        assert loops[0].holes() == 1, f"{layer} around the row is not a loop"
        hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
        assert (protected - hole).is_empty(), f"the {layer} loop does not enclose the row"
    ring_activ = region(layout, cell, "Activ").not_inside(protected)
    assert not (region(layout, cell, "Cont") & ring_activ).is_empty()
    assert (ring_activ - region(layout, cell, "pSD")).is_empty()


def test_no_ring_without_ring(built):
    layout, cell = read("kc_npn_array_bare")
    assert built["kc_npn_array_bare"].rings == []
    assert cell.shapes(layout.layer(*pdk.layer("Activ"))).is_empty()
    manifest = json.loads((BUILD / "manifest" / "kc_npn_array_bare.json").read_text())
    assert manifest["rings"] == []


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def terminal_nets(layout, cell, primitive):
    """Rail net of each device's collector, base and emitter from left to right, found through the metals."""
    text_layer = layout.layer(*pdk.layer("TEXT"))
    probes = []
    for instance in sorted((instance for instance in cell.each_inst() if instance.cell.name.startswith("npn13G2")),
                           key=lambda instance: instance.dcplx_trans.disp.x):
        texts = {text.string: instance.dcplx_trans * text.position().to_dtype(layout.dbu)
                 for text in db.Texts(instance.cell.shapes(text_layer)).each() if text.string in ("C", "B", "E")}
        probes.append(texts)

    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*pdk.layer(name)), name)
              for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    order = list(layers.values())
    for layer in order:
        l2n.connect(layer)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()

    rail_of = {}
    for net, rails in primitive.rails.items():
        for _, (x0, y0, x1, y1) in rails:
            probed = l2n.probe_net(layers["Metal2"], db.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
            assert probed is not None, f"the {net} rail is on no net"
            assert rail_of.setdefault(probed.cluster_id, net) == net, f"the {net} rail is joined to {rail_of[probed.cluster_id]}"

    def net_at(layer, point):
        probed = l2n.probe_net(layers[layer], point)
        return rail_of.get(probed.cluster_id, "unrailed") if probed else "none"

    return [(net_at("Metal1", texts["C"]), net_at("Metal1", texts["B"]), net_at("Metal2", texts["E"])) for texts in probes]


@pytest.mark.parametrize("name", list(CELLS))
def test_every_net_has_a_rail(built, name):
    primitive = built[name]
    nets = {net for terminals in CELLS[name]["devices"].values() for net in terminals} | {CELLS[name]["body"]}
    assert set(primitive.rails) == nets
    assert set(primitive.ports) == nets
    layout, cell = read(name)
    metal2 = region(layout, cell, "Metal2")
    labels = {text.string: text.position().to_dtype(layout.dbu)
              for text in db.Texts(cell.shapes(layout.layer(*pdk.layer("Metal2", "label")))).each()}
    assert set(labels) == nets
    for net, rails in primitive.rails.items():
        for layer, box in rails:
            assert layer == "Metal2"
            assert (db.Region(db.DBox(*box).to_itype(layout.dbu)) - metal2).is_empty(), f"the {net} rail is not drawn"
        assert any(x0 <= labels[net].x <= x1 and y0 <= labels[net].y <= y1 for _, (x0, y0, x1, y1) in rails)


@pytest.mark.parametrize("name", list(CELLS))
def test_terminals_reach_their_rails(built, name):
    layout, cell = read(name)
    assert terminal_nets(layout, cell, built[name]) == [tuple(nets) for nets in expected_row(name)]


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

ROW = dict(devices=RATIO, emitters={"A": 4, "B": 1}, body="VSS")


@pytest.mark.parametrize("change, parameter, words", [
    (dict(emitters=0), "emitters", "from 1 to 10"),
    (dict(emitters=11), "emitters", "from 1 to 10"),
    (dict(emitters={"A": 4, "B": 1.5}), "emitters", "for device B"),
    (dict(emitters={"A": 4, "B": 1, "X": 1}), "emitters", "X name no device"),
    (dict(emitters={"A": 4}), "emitters", "no emitter count is given for B"),
    (dict(emitter_length=1.0), "emitter_length", "not the kit's npn13G2 emitter length of 0.9 um"),
    (dict(emitter_length=0.9025), "emitter_length", "off the 5 nm grid"),
    (dict(devices={}), "devices", "no device is given"),
    (dict(devices={"A": ("CA", "B", "E A"), "B": ("CB", "B", "EB")}), "devices", "not a name"),
    (dict(devices={"A": ("CA", "B"), "B": ("CB", "B", "EB")}), "devices", "not (collector, base, emitter)"),
    (dict(devices={"A": ("CA", "B", "B"), "B": ("CB", "B", "EB")}), "devices", "base and emitter both on B"),
    (dict(dummies=-1), "dummies", "0 or more"),
    (dict(body="V SS"), "body", "not a name"),
    (dict(kit="nokit"), "kit", "nokit"),
])
def test_bad_parameter_is_named(change, parameter, words):
    with pytest.raises(ParameterError) as error:
        npn_array("kc_refused_npn", **{**ROW, **change}, build=BUILD)
    assert error.value.parameter == parameter
    assert words in str(error.value)
    assert not (BUILD / "gds" / "kc_refused_npn.gds").exists()
