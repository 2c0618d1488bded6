# ============================================================================
# test_layout_check.py  Rings and shields proven closed, inputs refused
# ============================================================================

import json
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import build_primitives, layout_check, pdk  # noqa: E402

GRID   = 0.005
OFFSET = (1.5, -2.0)

# Ring fixtures, in um. The second ring sits right of the first.
REGION        = (0.0, 0.0, 4.0, 3.0)
OUTER         = (-0.3, -0.3, 4.3, 3.3)
SECOND_REGION = (6.0, 0.0, 10.0, 3.0)
SECOND_OUTER  = (5.7, -0.3, 10.3, 3.3)
METAL_INSET   = 0.05

# Shield fixture, in um: a Metal3 route between Metal3 sides, over Metal2 and under Metal4
ROUTE = (0.0, 0.0, 10.0, 0.4)
GAP   = 0.3
WIDTH = 0.4


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def band(outer, inner):
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = outer, inner
    return [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]


def slice_across(region, outer, side):
    """A slice one grid step wide across the band on one side of a ring."""
    (rx0, ry0, rx1, ry1), (ox0, oy0, ox1, oy1) = region, outer
    middle_x, middle_y = (rx0 + rx1) / 2, (ry0 + ry1) / 2
    return {"left":   (ox0, middle_y, rx0, middle_y + GRID),
            "right":  (rx1, middle_y, ox1, middle_y + GRID),
            "bottom": (middle_x, oy0, middle_x + GRID, ry0),
            "top":    (middle_x, ry1, middle_x + GRID, oy1)}[side]


def ring_shapes(region, outer, kind="ptap", cut_layer=None, side="left"):
    """{layer: boxes} of a ring, with a slice cut from one layer."""
    shapes = {"Activ":  band(outer, region),
              "Metal1": band(grow(outer, -METAL_INSET), grow(region, METAL_INSET))}
    if kind == "ntap":
        shapes["NWell"] = [grow(outer, 0.3)]
    if cut_layer:
        shapes[cut_layer] = [("cut", shapes[cut_layer], slice_across(region, outer, side))]
    return shapes


def ring_entry(region, outer, kind="ptap", net="VSS"):
    layers = ["Activ", "pSD", "Cont", "Metal1"] if kind == "ptap" else ["NWell", "Activ", "Cont", "Metal1"]
    return {"net": net, "kind": kind, "layers": layers, "region": list(region), "outer": list(outer)}


def shield_shapes(shorten=None, end="start", touching=False, vertical=False):
    """{layer: boxes} of a shielded route, with one shield a grid step short at one end."""
    x0, y0, x1, y1 = ROUTE
    plane = (x0, y0 - GAP - WIDTH, x1, y1 + GAP + WIDTH)
    bottom = (x0, y0 - GAP - WIDTH, x1, y0 if touching else y0 - GAP)
    top = (x0, y1 + GAP, x1, y1 + GAP + WIDTH)
    boxes = {"below": plane, "above": plane, "side": bottom}
    if shorten:
        bx0, by0, bx1, by1 = boxes[shorten]
        boxes[shorten] = (bx0 + GRID, by0, bx1, by1) if end == "start" else (bx0, by0, bx1 - GRID, by1)
    shapes = {"Metal2": [boxes["below"]], "Metal4": [boxes["above"]], "Metal3": [ROUTE, boxes["side"], top]}
    if vertical:
        shapes = {layer: [transpose(box) for box in boxes_of_layer] for layer, boxes_of_layer in shapes.items()}
    return shapes


def transpose(box):
    x0, y0, x1, y1 = box
    return (y0, x0, y1, x1)


def shield_entry(vertical=False, **changes):
    entry = {"net": "VSS", "route": {"net": "SIG", "layer": "Metal3", "box": list(transpose(ROUTE) if vertical else ROUTE)},
             "below": ["Metal2"], "above": ["Metal4"], "sides": {"layer": "Metal3", "gap": GAP, "width": WIDTH}}
    entry.update(changes)
    return entry


def polygons(boxes, layer):
    """gdstk polygons of boxes, where ("cut", boxes, slice) is boxes less the slice."""
    number, datatype = pdk.layer(layer)
    found = []
    for box in boxes:
        if box[0] == "cut":
            _, whole, cut = box
            pieces = gdstk.boolean([gdstk.rectangle(part[:2], part[2:]) for part in whole], gdstk.rectangle(cut[:2], cut[2:]), "not")
        else:
            pieces = [gdstk.rectangle(box[:2], box[2:])]
        for piece in pieces:
            piece.layer, piece.datatype = number, datatype
            found.append(piece.translate(-OFFSET[0], -OFFSET[1]))
    return found


def write_cell(build, name, shapes, rings=(), shields=None):
    """Writes build/gds/NAME.gds, whose drawing sits in a placed subcell, and build/manifest/NAME.json."""
    for folder in ("gds", "manifest"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    inner, top = gdstk.Cell(f"{name}_drawing"), gdstk.Cell(name)
    for layer, boxes in shapes.items():
        inner.add(*polygons(boxes, layer))
    top.add(gdstk.Reference(inner, OFFSET))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, inner)
    library.write_gds(str(build / "gds" / f"{name}.gds"))
    manifest = {"name": name, "kit": pdk.KIT, "bbox": [0, 0, 1, 1], "ports": [], "rails": {}, "rings": list(rings)}
    if shields is not None:
        manifest["shields"] = shields
    path = build / "manifest" / f"{name}.json"
    path.write_text(json.dumps(manifest, indent=1) + "\n")
    return path


def merged(*drawings):
    shapes = {}
    for drawing in drawings:
        for layer, boxes in drawing.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def only_result(build, name):
    report = layout_check.check([name], build)
    assert not report.errors, report.errors
    (result,) = report.results
    return report, result


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_closed_ring_passes(tmp_path, kind):
    write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER, kind), [ring_entry(REGION, OUTER, kind)])
    report, result = only_result(tmp_path, "ring")
    assert result.passed, result.message
    assert report.passed and report.exit_code() == 0


@pytest.mark.parametrize("side", ["left", "top"])
@pytest.mark.parametrize("layer", ["Activ", "Metal1"])
def test_ring_open_by_one_grid_step_fails(tmp_path, layer, side):
    write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER, cut_layer=layer, side=side), [ring_entry(REGION, OUTER)])
    report, result = only_result(tmp_path, "ring")
    assert not result.passed
    assert f"{layer} open" in result.message
    assert not report.passed and report.exit_code() == 1


def test_ring_touching_at_a_corner_only_fails(tmp_path):
    # The top right corner of the Activ band is joined by a single point
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = OUTER, REGION
    activ = [(ox0, oy0, ox1, iy0), (ox0, iy1, ix1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    shapes = ring_shapes(REGION, OUTER)
    shapes["Activ"] = activ
    write_cell(tmp_path, "ring", shapes, [ring_entry(REGION, OUTER)])
    _, result = only_result(tmp_path, "ring")
    assert not result.passed and "Activ open" in result.message


@pytest.mark.parametrize("open_ring", [0, 1])
def test_one_open_ring_of_two_fails(tmp_path, open_ring):
    boxes = [(REGION, OUTER), (SECOND_REGION, SECOND_OUTER)]
    drawings = [ring_shapes(region, outer, cut_layer="Metal1" if index == open_ring else None)
                for index, (region, outer) in enumerate(boxes)]
    write_cell(tmp_path, "rings", merged(*drawings), [ring_entry(region, outer) for region, outer in boxes])
    report = layout_check.check(["rings"], tmp_path)
    assert [result.passed for result in report.results] == [index != open_ring for index in range(2)]
    assert not report.passed and report.exit_code() == 1


# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vertical", [False, True])
def test_shielded_route_passes(tmp_path, vertical):
    write_cell(tmp_path, "shield", shield_shapes(vertical=vertical), shields=[shield_entry(vertical)])
    report, result = only_result(tmp_path, "shield")
    assert result.passed, result.message
    assert report.passed


@pytest.mark.parametrize("end", ["start", "end"])
@pytest.mark.parametrize("shorten", ["below", "above", "side"])
def test_shield_short_by_one_grid_step_fails(tmp_path, shorten, end):
    write_cell(tmp_path, "shield", shield_shapes(shorten, end), shields=[shield_entry()])
    report, result = only_result(tmp_path, "shield")
    layer = {"below": "Metal2 below", "above": "Metal4 above", "side": "Metal3 bottom side"}[shorten]
    assert not result.passed
    assert f"{layer} open" in result.message
    assert report.exit_code() == 1


def test_side_shield_touching_route_fails(tmp_path):
    write_cell(tmp_path, "shield", shield_shapes(touching=True), shields=[shield_entry()])
    _, result = only_result(tmp_path, "shield")
    assert not result.passed
    assert "Metal3 in the bottom gap" in result.message


def test_route_missing_fails(tmp_path):
    shapes = shield_shapes()
    shapes["Metal3"].remove(ROUTE)
    write_cell(tmp_path, "shield", shapes, shields=[shield_entry()])
    _, result = only_result(tmp_path, "shield")
    assert not result.passed and "route SIG not drawn on Metal3" in result.message


# ----------------------------------------------------------------------------
# Unreadable inputs
# ----------------------------------------------------------------------------

def garble(path, change):
    manifest = json.loads(path.read_text())
    change(manifest)
    path.write_text(json.dumps(manifest))


GARBLED = {
    "missing manifest":   (lambda path: path.unlink(),                                      "no manifest"),
    "not JSON":           (lambda path: path.write_text("{ rings: open"),                   "not JSON"),
    "no rings":           (lambda path: garble(path, lambda manifest: manifest.pop("rings")),             "has no key 'rings'"),
    "three numbers":      (lambda path: garble(path, lambda manifest: manifest["rings"][0].update(region=[0, 0, 4])),
                           "rings[0].region [0, 0, 4] is not four numbers"),
    "text in box":        (lambda path: garble(path, lambda manifest: manifest["rings"][0].update(outer=[0, 0, "4", 3])),
                           "rings[0].outer [0, 0, '4', 3] is not four numbers"),
    "reversed box":       (lambda path: garble(path, lambda manifest: manifest["rings"][0].update(region=[4, 0, 0, 3])),
                           "does not have x0 < x1 and y0 < y1"),
    "region outside":     (lambda path: garble(path, lambda manifest: manifest["rings"][0].update(region=[0, 0, 5, 3])),
                           "is not inside its outer box"),
    "unknown layer":      (lambda path: garble(path, lambda manifest: manifest["rings"][0]["layers"].append("Metal9")),
                           "unknown layer 'Metal9'"),
    "unknown kind":       (lambda path: garble(path, lambda manifest: manifest["rings"][0].update(kind="nwell")),
                           "rings[0].kind 'nwell'"),
    "below above route":  (lambda path: garble(path, lambda manifest: manifest.update(shields=[shield_entry(below=["Metal4"])])),
                           "shields[0].below[0] Metal4 is not below the route"),
    "no shield layer":    (lambda path: garble(path, lambda manifest: manifest.update(shields=[shield_entry(below=[], above=[], sides=None)])),
                           "names no shield layer"),
    "shield key missing": (lambda path: garble(path, lambda manifest: manifest.update(shields=[{"net": "VSS", "route": shield_entry()["route"]}])),
                           "shields[0] has no key 'below'"),
    "name mismatch":      (lambda path: garble(path, lambda manifest: manifest.update(name="other")),
                           "name 'other' is not the file's name"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_manifest_fails(tmp_path, case):
    change, problem = GARBLED[case]
    path = write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER), [ring_entry(REGION, OUTER)])
    change(path)
    report = layout_check.check(["ring"], tmp_path)
    (error,) = report.errors
    assert str(path) in error and problem in error
    assert not report.passed and report.exit_code() == 2


def test_missing_gds_fails(tmp_path):
    write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER), [ring_entry(REGION, OUTER)])
    gds = tmp_path / "gds" / "ring.gds"
    gds.unlink()
    report = layout_check.check(["ring"], tmp_path)
    assert report.errors == [f"{gds}: no GDS"]
    assert report.exit_code() == 2


def test_garbled_gds_fails(tmp_path):
    write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER), [ring_entry(REGION, OUTER)])
    gds = tmp_path / "gds" / "ring.gds"
    gds.write_bytes(b"\x00\x06\x00\x02garbled")
    report = layout_check.check(["ring"], tmp_path)
    (error,) = report.errors
    assert error.startswith(f"{gds}: not a readable GDS")
    assert report.exit_code() == 2


def test_top_cell_missing_from_gds_fails(tmp_path):
    write_cell(tmp_path, "ring", ring_shapes(REGION, OUTER), [ring_entry(REGION, OUTER)])
    write_cell(tmp_path / "other", "other", ring_shapes(REGION, OUTER), [])
    gds = tmp_path / "gds" / "ring.gds"
    shutil.copy(tmp_path / "other" / "gds" / "other.gds", gds)
    report = layout_check.check(["ring"], tmp_path)
    assert report.errors == [f"{gds}: no cell ring"]


def test_no_ring_or_shield_found_fails(tmp_path):
    write_cell(tmp_path, "bare", ring_shapes(REGION, OUTER), [])
    report = layout_check.check(None, tmp_path)
    assert not report.results and not report.passed
    assert report.summary() == "layout check: FAIL no ring or shield found"
    assert report.exit_code() == 1


def test_named_cell_without_ring_or_shield_fails(tmp_path):
    write_cell(tmp_path, "bare", ring_shapes(REGION, OUTER), [])
    report = layout_check.check(["bare"], tmp_path)
    assert not report.passed and report.exit_code() == 1
    assert report.summary() == "layout check: FAIL 1 cell without a ring or shield"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_line_lines_and_exit_codes(tmp_path, capsys):
    write_cell(tmp_path, "closed", ring_shapes(REGION, OUTER), [ring_entry(REGION, OUTER)])
    write_cell(tmp_path, "shield", shield_shapes(), shields=[shield_entry()])
    assert layout_check.main(["--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 and lines[-1] == "layout check: PASS 1 ring, 1 shield in 2 cells"

    write_cell(tmp_path, "opened", ring_shapes(REGION, OUTER, cut_layer="Activ"), [ring_entry(REGION, OUTER)])
    assert layout_check.main(["--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("opened") and "FAIL Activ open" in line for line in lines)
    assert lines[-1] == "layout check: FAIL 1 failed of 2 rings, 1 shield in 3 cells"

    (tmp_path / "manifest" / "closed.json").write_text("not json")
    assert layout_check.main(["--build", str(tmp_path)]) == 2
    assert capsys.readouterr().out.splitlines()[-1].startswith("layout check: FAIL 1 unreadable input")


# ----------------------------------------------------------------------------
# Real cells and the planted fault
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def real_build(tmp_path_factory):
    """The primitives' test cells, drawn by build_primitives into a tmp build folder."""
    folder = tmp_path_factory.mktemp("build")
    build_primitives.build(build_folder=folder)
    return folder


def test_real_cells_pass(real_build):
    report = layout_check.check(None, real_build)
    assert not report.errors, report.errors
    assert set(build_primitives.TEST_CELLS) <= set(report.cells)
    assert report.passed, [f"{result.cell} {result.message}" for result in report.results if not result.passed]


def test_ring_open_fault_is_caught(tmp_path, capsys):
    project = tmp_path / "project"
    build_primitives.build(["kc_ptap_ring"], build_folder=project / "build")
    assert layout_check.main(["kc_ptap_ring", "--build", str(project / "build")]) == 0
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "ring_open.py")], cwd=project,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert layout_check.main(["kc_ptap_ring", "--build", str(project / "build")]) == 1
    output = capsys.readouterr().out
    assert "open" in output and output.splitlines()[-1].startswith("layout check: FAIL")
