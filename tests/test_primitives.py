# ============================================================================
# test_primitives.py  Rings closed, rails on their nets, parameters refused
# ============================================================================

import json
import shutil
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import build_primitives, pdk  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives import guard_ring, mos_row  # noqa: E402

BUILD = ROOT / "build" / "tests" / "primitives"
PAIR = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}


@pytest.fixture(scope="module")
def built():
    """The sign-off test cells and two bare rings, drawn into build/tests/primitives."""
    shutil.rmtree(BUILD, ignore_errors=True)
    made = build_primitives.build(build_folder=BUILD)
    made["bare_ptap_ring"] = guard_ring("bare_ptap_ring", (0, 0, 4, 2.5), net="VSS", kind="ptap", build=BUILD)
    made["bare_ntap_ring"] = guard_ring("bare_ntap_ring", (0, 0, 4, 2.5), net="VDD", kind="ntap", build=BUILD)
    return made


def read(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name)))).merged()


def dbu_box(layout, box):
    return db.DBox(*box).to_itype(layout.dbu)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [*build_primitives.TEST_CELLS, "bare_ptap_ring", "bare_ntap_ring"])
def test_files_and_manifest(built, name):
    primitive = built[name]
    for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("manifest", "json")):
        assert (BUILD / folder / f"{name}.{suffix}").is_file()
    manifest = json.loads((BUILD / "manifest" / f"{name}.json").read_text())
    assert manifest["rings"] and all(ring["net"] and ring["layers"] and len(ring["region"]) == 4 for ring in manifest["rings"])
    assert set(manifest["rails"]) == set(primitive.rails)
    header = primitive.spice.splitlines()[0].split()
    assert header[:2] == [".subckt", name]
    assert set(header[2:]) == set(primitive.rails)
    assert " m=" not in primitive.spice


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", [*build_primitives.TEST_CELLS, "bare_ptap_ring", "bare_ntap_ring"])
def test_ring_is_closed(built, name):
    layout, cell = read(name)
    for ring in built[name].rings:
        protected = db.Region(dbu_box(layout, ring.region))
        activ = region(layout, cell, "Activ")
        for layer in ("Activ", "Metal1"):
            loops = [polygon for polygon in region(layout, cell, layer).not_inside(protected).each()]
            assert len(loops) == 1, f"{layer} around the region is in {len(loops)} pieces"
            loop = loops[0]
            assert loop.holes() == 1, f"{layer} around the region is not a loop"
            hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
            assert (protected - hole).is_empty(), f"the {layer} loop does not enclose the region"

        ring_activ = activ.not_inside(protected)
        contacts = region(layout, cell, "Cont") & ring_activ
        box = ring_activ.bbox()
        sides = [db.Box(box.left, box.bottom, box.right, protected.bbox().bottom),
                 db.Box(box.left, protected.bbox().top, box.right, box.top),
                 db.Box(box.left, box.bottom, protected.bbox().left, box.top),
                 db.Box(protected.bbox().right, box.bottom, box.right, box.top)]
        assert all(not (contacts & db.Region(side)).is_empty() for side in sides)
        if ring.kind == "ptap":
            assert (ring_activ - region(layout, cell, "pSD")).is_empty()
        else:
            assert (ring_activ - region(layout, cell, "NWell")).is_empty()
            assert (ring_activ & region(layout, cell, "pSD")).is_empty()


def test_ring_breaks_when_a_side_is_cut(built):
    layout, cell = read("bare_ptap_ring")
    ring = built["bare_ptap_ring"].rings[0]
    protected = db.Region(dbu_box(layout, ring.region))
    outer = dbu_box(layout, ring.outer)
    cut = db.Region(db.Box(outer.left - 100, outer.center().y - 200, outer.left + 1000, outer.center().y + 200))
    loops = [polygon for polygon in (region(layout, cell, "Activ") - cut).not_inside(protected).each()]
    assert all(loop.holes() == 0 for loop in loops)


# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------

def extracted(layout, cell):
    """Nets of the drawn wiring: diffusion split by the gates, poly, contacts and the first two metals.

    The cell is flattened first, so that every net found is a net of the top cell."""
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_polygon_layer(layout.layer(*pdk.layer(name)), name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    gates = layers["Activ"] & layers["GatPoly"]
    strips = layers["Activ"] - layers["GatPoly"]
    l2n.register(strips, "strips")
    order = [strips, layers["Cont"], layers["Metal1"], layers["Via1"], layers["Metal2"]]
    for layer in (*order, layers["GatPoly"]):
        l2n.connect(layer)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.extract_netlist()
    return l2n, layers, gates, strips


def rail_nets(primitive, l2n, layers):
    found = {}
    for net, rails in primitive.rails.items():
        for layer, (x0, y0, x1, y1) in rails:
            probed = l2n.probe_net(layers[layer], db.DPoint((x0 + x1) / 2, (y0 + y1) / 2))
            assert probed is not None, f"the {net} rail at {(x0, y0, x1, y1)} is on no net"
            found.setdefault(net, set()).add(probed.cluster_id)
    return found


# Gate fingers and source or drain strips that each net reaches, counted from each pattern and finger count
CONNECTIONS = {
    "kc_nmos_pair_abba":   ({"GA": 4, "GB": 4, "VSS": 2}, {"S": 5, "DA": 2, "DB": 2, "VSS": 5}),
    "kc_nmos_mirror_abba": ({"IN": 4, "VSS": 2}, {"IN": 2, "OUT": 1, "VSS": 7}),
    "kc_pmos_pair_abab":   ({"GA": 4, "GB": 4, "VDD": 2}, {"S": 5, "DA": 2, "DB": 2, "VDD": 5}),
    "kc_pmos_pair_tied":   ({"GA": 4, "GB": 4, "S": 2}, {"S": 8, "DA": 2, "DB": 2}),
    "kc_ptap_ring":        ({"G": 1}, {"D": 1, "S": 1, "VSS": 1}),
    "kc_ntap_ring":        ({"G": 1}, {"D": 1, "S": 1, "VDD": 1}),
    "bare_ptap_ring":      ({}, {"VSS": 1}),
    "bare_ntap_ring":      ({}, {"VDD": 1}),
}


@pytest.mark.parametrize("name", list(CONNECTIONS))
def test_rails_hold_their_nets(built, name):
    layout, cell = read(name)
    l2n, layers, gates, strips = extracted(layout, cell)
    nets = rail_nets(built[name], l2n, layers)
    assert all(len(clusters) == 1 for clusters in nets.values()), "a net's rails are not joined"
    by_cluster = {next(iter(clusters)): net for net, clusters in nets.items()}
    assert len(by_cluster) == len(nets), "two nets share a rail"

    def reached(shapes, layer):
        counts = Counter()
        for polygon in shapes.merged().each():
            inside = polygon.decompose_trapezoids()[0].bbox().center()
            probed = l2n.probe_net(layer, inside.to_dtype(layout.dbu))
            counts[by_cluster.get(probed.cluster_id, "unlabelled") if probed else "none"] += 1
        return dict(counts)

    expected_gates, expected_strips = CONNECTIONS[name]
    assert reached(gates, layers["GatPoly"]) == expected_gates
    assert reached(strips, strips) == expected_strips


def test_labels_sit_on_their_rails(built):
    layout, cell = read("kc_nmos_pair_abba")
    metal2 = pdk.layer("Metal2", "label")
    texts = {text.string: text for text in db.Texts(cell.shapes(layout.layer(*metal2))).each()}
    assert set(texts) == set(built["kc_nmos_pair_abba"].rails)
    for net, rails in built["kc_nmos_pair_abba"].rails.items():
        point = texts[net].position().to_dtype(layout.dbu)
        assert any(x0 <= point.x <= x1 and y0 <= point.y <= y1 for _, (x0, y0, x1, y1) in rails)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

ROW = dict(device="sg13_lv_nmos", length=0.13, finger_width=1.0, fingers=2, pattern="ABAB", devices=PAIR, body="VSS")


@pytest.mark.parametrize("change, parameter, words", [
    (dict(finger_width=0.255), "finger_width", "no multiple of 10 nm"),
    (dict(finger_width=0.1), "finger_width", "below the kit's minimum"),
    (dict(length=0.1), "length", "below the kit's minimum"),
    (dict(length=0.132), "length", "off the 5 nm grid"),
    (dict(finger_width=1.0025), "finger_width", "off the 5 nm grid"),
    (dict(fingers=1), "fingers", "even finger count"),
    (dict(fingers=0), "fingers", "1 or more"),
    (dict(pattern="ABCA"), "pattern", "C name no device"),
    (dict(devices={**PAIR, "C": ("DC", "GC", "S")}), "devices", "not in the pattern"),
    (dict(device="rfnmos"), "device", "no row device"),
    (dict(device="sg13_hv_nmos"), "length", "below the kit's minimum"),
    (dict(kit="nokit"), "kit", "nokit"),
    (dict(body="V SS"), "body", "not a name"),
])
def test_bad_row_parameter_is_named(change, parameter, words):
    with pytest.raises(ParameterError) as error:
        mos_row("kc_refused", **{**ROW, **change}, build=BUILD)
    assert error.value.parameter == parameter
    assert words in str(error.value)
    assert not (BUILD / "gds" / "kc_refused.gds").exists()


def test_odd_fingers_pass_where_the_pattern_shares_no_strip_across_devices():
    row = mos_row("kc_odd_abba", **{**ROW, "pattern": "ABBA", "fingers": 1}, build=BUILD)
    assert "ng=2" in row.spice


@pytest.mark.parametrize("change, parameter", [
    (dict(kind="xtap"), "kind"),
    (dict(region=(0, 0, 0.3, 2)), "region"),
    (dict(region=(0, 0, 2.0025, 2)), "region"),
    (dict(kit="nokit"), "kit"),
])
def test_bad_ring_parameter_is_named(change, parameter):
    with pytest.raises(ParameterError) as error:
        guard_ring("kc_refused_ring", **{**dict(region=(0, 0, 3, 2), net="VSS", kind="ptap"), **change}, build=BUILD)
    assert error.value.parameter == parameter
