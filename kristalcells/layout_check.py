# ============================================================================
# layout_check.py  Ring and shield continuity from GDS and manifest
# ============================================================================

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from . import pdk
from .pcell import BUILD
from .pdk import ParameterError

METAL_ORDER = (*pdk.METALS, "TopMetal1", "TopMetal2")
RING_KINDS  = ("ptap", "ntap")
RING_LAYERS = ("Activ", "Metal1")

MANIFEST_KEYS = ("name", "kit", "rings")
RING_KEYS     = ("net", "kind", "layers", "region", "outer")
SHIELD_KEYS   = ("net", "route", "below", "above", "sides")
ROUTE_KEYS    = ("net", "layer", "box")
SIDES_KEYS    = ("layer", "gap", "width")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


class LayoutInputError(RuntimeError):
    """A manifest or GDS that cannot be read, so that its cell cannot be checked. The message names the file."""


@dataclasses.dataclass(frozen=True)
class Result:
    cell:    str
    item:    str
    label:   str
    passed:  bool
    message: str = ""


@dataclasses.dataclass
class Report:
    results: list = dataclasses.field(default_factory=list)
    errors:  list = dataclasses.field(default_factory=list)
    cells:   list = dataclasses.field(default_factory=list)

    def count(self, item):
        found = [result for result in self.results if result.item == item]
        return len(found), sum(not result.passed for result in found)

    @property
    def passed(self):
        return bool(self.results) and not self.errors and all(result.passed for result in self.results)

    def summary(self):
        rings, rings_failed = self.count("ring")
        shields, shields_failed = self.count("shield")
        bare, _ = self.count("cell")
        checked = f"{plural(rings, 'ring')}, {plural(shields, 'shield')} in {plural(len(self.cells), 'cell')}"
        if self.passed:
            return f"layout check: PASS {checked}"
        parts = []
        if self.errors:
            parts.append(plural(len(self.errors), "unreadable input"))
        if rings or shields:
            parts.append(f"{rings_failed + shields_failed} failed of {checked}")
        if bare:
            parts.append(f"{plural(bare, 'cell')} without a ring or shield")
        if not parts:
            parts.append("no ring or shield found")
        return "layout check: FAIL " + ", ".join(parts)

    def exit_code(self):
        if self.errors:
            return 2
        return 0 if self.passed else 1


# ----------------------------------------------------------------------------
# Manifest
# ----------------------------------------------------------------------------

def _keys(path, where, entry, keys):
    if not isinstance(entry, dict):
        raise LayoutInputError(f"{path}: {where} is not a JSON object")
    for key in keys:
        if key not in entry:
            raise LayoutInputError(f"{path}: {where} has no key '{key}'")
    return entry


def _name(path, where, value):
    if not isinstance(value, str) or not value:
        raise LayoutInputError(f"{path}: {where} {value!r} is not a name")
    return value


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LayoutInputError(f"{path}: {where} {value!r} is not a positive length in um")
    return float(value)


def _box(path, where, value):
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                       for number in value)):
        raise LayoutInputError(f"{path}: {where} {value!r} is not four numbers [x0, y0, x1, y1]")
    x0, y0, x1, y1 = (float(number) for number in value)
    if not (x0 < x1 and y0 < y1):
        raise LayoutInputError(f"{path}: {where} {value!r} does not have x0 < x1 and y0 < y1")
    return x0, y0, x1, y1


def _layer(path, where, name, kit):
    _name(path, where, name)
    try:
        pdk.layer(name, kit=kit)
    except ParameterError:
        raise LayoutInputError(f"{path}: {where} names the unknown layer {name!r}") from None
    return name


def _metal(path, where, name, kit):
    _layer(path, where, name, kit)
    if name not in METAL_ORDER:
        raise LayoutInputError(f"{path}: {where} {name!r} is not a metal of {', '.join(METAL_ORDER)}")
    return name


def _ring(path, where, entry, kit):
    _keys(path, where, entry, RING_KEYS)
    _name(path, f"{where}.net", entry["net"])
    if entry["kind"] not in RING_KINDS:
        raise LayoutInputError(f"{path}: {where}.kind {entry['kind']!r} is not one of {', '.join(RING_KINDS)}")
    layers = entry["layers"]
    if not isinstance(layers, list):
        raise LayoutInputError(f"{path}: {where}.layers is not a list")
    for index, name in enumerate(layers):
        _layer(path, f"{where}.layers[{index}]", name, kit)
    for name in RING_LAYERS:
        if name not in layers:
            raise LayoutInputError(f"{path}: {where}.layers does not name {name}, so the ring cannot be checked")
    region = _box(path, f"{where}.region", entry["region"])
    outer = _box(path, f"{where}.outer", entry["outer"])
    if not (outer[0] < region[0] and outer[1] < region[1] and region[2] < outer[2] and region[3] < outer[3]):
        raise LayoutInputError(f"{path}: {where}.region {list(region)} is not inside its outer box {list(outer)}")
    return {**entry, "region": region, "outer": outer}


def _shield(path, where, entry, kit):
    _keys(path, where, entry, SHIELD_KEYS)
    _name(path, f"{where}.net", entry["net"])

    # Route
    route = _keys(path, f"{where}.route", entry["route"], ROUTE_KEYS)
    _name(path, f"{where}.route.net", route["net"])
    level = METAL_ORDER.index(_metal(path, f"{where}.route.layer", route["layer"], kit))
    box = _box(path, f"{where}.route.box", route["box"])

    # Layers below and above
    for key in ("below", "above"):
        if not isinstance(entry[key], list):
            raise LayoutInputError(f"{path}: {where}.{key} is not a list of layers")
        for index, name in enumerate(entry[key]):
            other = METAL_ORDER.index(_metal(path, f"{where}.{key}[{index}]", name, kit))
            if (key == "below" and other >= level) or (key == "above" and other <= level):
                raise LayoutInputError(f"{path}: {where}.{key}[{index}] {name} is not {key} the route on {route['layer']}")

    # Side shields
    sides = entry["sides"]
    if sides is not None:
        _keys(path, f"{where}.sides", sides, SIDES_KEYS)
        _metal(path, f"{where}.sides.layer", sides["layer"], kit)
        sides = {"layer": sides["layer"], "gap": _number(path, f"{where}.sides.gap", sides["gap"]),
                 "width": _number(path, f"{where}.sides.width", sides["width"])}
        if box[2] - box[0] == box[3] - box[1]:
            raise LayoutInputError(f"{path}: {where}.route.box {list(box)} is square, so it has no long edges for side shields")

    if not entry["below"] and not entry["above"] and sides is None:
        raise LayoutInputError(f"{path}: {where} names no shield layer below, above or beside the route")
    return {**entry, "route": {**route, "box": box}, "sides": sides}


def read_manifest(path):
    """The manifest at path, with its boxes as float tuples. Raises LayoutInputError on any problem."""
    path = Path(path)
    if not path.is_file():
        raise LayoutInputError(f"{path}: no manifest")
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LayoutInputError(f"{path}: not JSON ({error})") from None
    _keys(path, "the manifest", manifest, MANIFEST_KEYS)
    _name(path, "name", manifest["name"])
    if manifest["name"] != path.stem:
        raise LayoutInputError(f"{path}: name {manifest['name']!r} is not the file's name {path.stem!r}")
    kit = manifest["kit"]
    try:
        pdk.check_kit(kit)
        pdk.layers(kit)
    except ParameterError as error:
        raise LayoutInputError(f"{path}: {error}") from None

    for key in ("rings", "shields"):
        if not isinstance(manifest.get(key, []), list):
            raise LayoutInputError(f"{path}: {key} is not a list")
    rings = [_ring(path, f"rings[{index}]", ring, kit) for index, ring in enumerate(manifest["rings"])]
    shields = [_shield(path, f"shields[{index}]", shield, kit) for index, shield in enumerate(manifest.get("shields", []))]
    return {**manifest, "rings": rings, "shields": shields}


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def read_layout(path, name):
    """The layout at path and its cell name, flattened. Raises LayoutInputError on any problem."""
    path = Path(path)
    if not path.is_file():
        raise LayoutInputError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutInputError(f"{path}: not a readable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise LayoutInputError(f"{path}: no cell {name}")
    cell.flatten(True)
    return layout, cell


def shapes(layout, cell, name, kit=pdk.KIT):
    """The merged drawing of one layer in cell."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name, kit=kit))))
    region.min_coherence = True
    return region.merged(True, 0)


def _region(layout, box):
    region = db.Region(db.DBox(*box).to_itype(layout.dbu))
    region.min_coherence = True
    return region


def _where(layout, region):
    box = region.bbox().to_dtype(layout.dbu)
    return f"[{box.left:g}, {box.bottom:g}, {box.right:g}, {box.top:g}]"


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def ring_loop(layout, cell, layer, region, outer, kit=pdk.KIT):
    """None if layer forms one closed loop in the band between outer and region, else the reason it does not."""
    band = _region(layout, outer) - _region(layout, region)
    pieces = list((shapes(layout, cell, layer, kit) & band).merged(True, 0).each())
    if not pieces:
        return f"{layer} open, nothing drawn in the ring's band"
    centre = db.DBox(*region).center().to_itype(layout.dbu)
    loops = [piece for piece in pieces
             if db.Polygon(list(piece.each_point_hull())).inside(centre) and not piece.inside(centre)]
    if not loops:
        return f"{layer} open, {plural(len(pieces), 'piece')} in the band and none encloses the region"
    if len(pieces) > 1:
        return f"{layer} closed but with {plural(len(pieces) - 1, 'loose piece')} in the band"
    return None


def check_ring(layout, cell, name, ring, kit=pdk.KIT):
    label = f"ring {ring['net']} {ring['kind']}"
    problems = [problem for problem in (ring_loop(layout, cell, layer, ring["region"], ring["outer"], kit)
                                        for layer in RING_LAYERS) if problem]
    return Result(name, "ring", label, not problems, "; ".join(problems))


# ----------------------------------------------------------------------------
# Shields
# ----------------------------------------------------------------------------

def side_strips(box, gap, width):
    """(side, shield strip, gap strip) for both long edges of a route box, in um."""
    x0, y0, x1, y1 = box
    if x1 - x0 > y1 - y0:
        return [("bottom", (x0, y0 - gap - width, x1, y0 - gap), (x0, y0 - gap, x1, y0)),
                ("top",    (x0, y1 + gap, x1, y1 + gap + width), (x0, y1, x1, y1 + gap))]
    return [("left",  (x0 - gap - width, y0, x0 - gap, y1), (x0 - gap, y0, x0, y1)),
            ("right", (x1 + gap, y0, x1 + gap + width, y1), (x1, y0, x1 + gap, y1))]


def check_shield(layout, cell, name, shield, kit=pdk.KIT):
    route = shield["route"]
    label = f"shield {shield['net']} around {route['net']} on {route['layer']}"
    problems = []

    # Route on its layer
    wire = _region(layout, route["box"])
    missing = wire - shapes(layout, cell, route["layer"], kit)
    if not missing.is_empty():
        problems.append(f"route {route['net']} not drawn on {route['layer']} at {_where(layout, missing)}")

    # Planes below and above
    for key in ("below", "above"):
        for layer in shield[key]:
            uncovered = wire - shapes(layout, cell, layer, kit)
            if not uncovered.is_empty():
                problems.append(f"{layer} {key} open at {_where(layout, uncovered)}")

    # Side shields and their gaps
    sides = shield["sides"]
    if sides is not None:
        drawn = shapes(layout, cell, sides["layer"], kit)
        for side, strip, gap in side_strips(route["box"], sides["gap"], sides["width"]):
            uncovered = _region(layout, strip) - drawn
            if not uncovered.is_empty():
                problems.append(f"{sides['layer']} {side} side open at {_where(layout, uncovered)}")
            inside = _region(layout, gap) & drawn
            if not inside.is_empty():
                problems.append(f"{sides['layer']} in the {side} gap at {_where(layout, inside)}")
    return Result(name, "shield", label, not problems, "; ".join(problems))


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def check_cell(name, build=BUILD, manifest=None):
    """Results of every ring and shield of cell name. Raises LayoutInputError on an unreadable input."""
    build = Path(build)
    if manifest is None:
        manifest = read_manifest(build / "manifest" / f"{name}.json")
    layout, cell = read_layout(build / "gds" / f"{name}.gds", manifest["name"])
    kit = manifest["kit"]
    results = [check_ring(layout, cell, name, ring, kit) for ring in manifest["rings"]]
    results += [check_shield(layout, cell, name, shield, kit) for shield in manifest["shields"]]
    if not results:
        results.append(Result(name, "cell", "cell", False, "the manifest lists no ring and no shield"))
    return results


def check(names=None, build=BUILD):
    """A Report over the named cells, or over every manifest in build/manifest with a ring or a shield."""
    build = Path(build)
    report = Report()
    if names:
        work = [(name, None) for name in names]
    else:
        folder = build / "manifest"
        if not folder.is_dir():
            report.errors.append(f"{folder}: no manifest folder")
            return report
        work = []
        for path in sorted(folder.glob("*.json")):
            try:
                manifest = read_manifest(path)
            except LayoutInputError as error:
                report.errors.append(str(error))
                continue
            if manifest["rings"] or manifest["shields"]:
                work.append((path.stem, manifest))

    for name, manifest in work:
        try:
            results = check_cell(name, build, manifest)
        except LayoutInputError as error:
            report.errors.append(str(error))
            continue
        report.cells.append(name)
        report.results += results
    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks that the rings and shields of cells are closed.")
    parser.add_argument("names", nargs="*", metavar="NAME", help="cells to check (default: every cell with a ring or a shield)")
    parser.add_argument("--build", type=Path, default=BUILD, help="build folder (default: the repository's build/)")
    arguments = parser.parse_args(argv)
    report = check(arguments.names, arguments.build)
    for result in report.results:
        verdict = "PASS" if result.passed else f"FAIL {result.message}"
        print(f"{result.cell:24s} {result.label:36s} {verdict}")
    for error in report.errors:
        print(f"ERROR {error}")
    print(report.summary())
    return report.exit_code()


if __name__ == "__main__":
    sys.exit(main())
