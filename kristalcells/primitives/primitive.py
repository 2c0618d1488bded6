# ============================================================================
# primitive.py  Primitive cell record and its build files
# ============================================================================

import dataclasses
import json
import re
from pathlib import Path

import gdstk

from .. import pdk, routing
from ..pcell import BUILD, DeviceCell
from ..pdk import ParameterError

# Rail grid shared by the primitives, in nm, so that a block wires every row alike. A rail holds a Via2
# with its Metal2 endcaps anywhere along it, and a strap a Via1 with its Metal1 endcaps.
RAIL_WIDTH  = 300
RAIL_SPACE  = 250
STRAP_WIDTH = 260

# Device cells loaded from the PCell cache, shared by every primitive of the process so that a block
# that places several primitives holds each device cell once.
_LOADED = {}


@dataclasses.dataclass(frozen=True)
class Ring:
    net: str
    kind: str
    layers: tuple
    region: tuple
    outer: tuple

    def manifest(self):
        return {"net": self.net, "kind": self.kind, "layers": list(self.layers),
                "region": list(self.region), "outer": list(self.outer)}


@dataclasses.dataclass
class Primitive:
    name: str
    cell: gdstk.Cell
    bbox: tuple
    rails: dict
    spice: str
    rings: list = dataclasses.field(default_factory=list)
    ports: list = dataclasses.field(default_factory=list)
    shields: list = dataclasses.field(default_factory=list)

    def place(self, cell, origin=(0, 0)):
        """Places the primitive in a block's cell and returns its rails moved with it."""
        cell.add(gdstk.Reference(self.cell, origin))
        dx, dy = origin
        return {net: [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in rails]
                for net, rails in self.rails.items()}


def box_nm(cell, layer, x0, y0, x1, y1, kit=pdk.KIT):
    """A rectangle given in nm."""
    return routing.rectangle(cell, layer, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000, kit=kit)


def rail_via(cell, centre_x, rail_bottom, kit=pdk.KIT):
    """A Via1 at the middle of a rail whose bottom edge is given, in nm."""
    via, middle = pdk.rule("V1_a", kit), rail_bottom + RAIL_WIDTH // 2
    box_nm(cell, "Via1", centre_x - via // 2, middle - via // 2, centre_x + via // 2, middle + via // 2, kit=kit)


def draw_rails(cell, bottoms, left, right, ports, kit=pdk.KIT):
    """Draws a Metal2 rail from left to right for each (net, bottom edge) and labels each port on its first rail.

    Returns {net: [("Metal2", box in um)]}."""
    rails = {}
    for net, bottom in bottoms:
        box = (left, bottom, right, bottom + RAIL_WIDTH)
        box_nm(cell, "Metal2", *box, kit=kit)
        rails.setdefault(net, []).append(("Metal2", um_box(box)))
    for net in ports:
        _, (x0, y0, x1, y1) = rails[net][0]
        routing.label(cell, "Metal2", net, x0, y0, x1, y1, kit=kit)
    return rails


def check_name(value, parameter):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", value):
        raise ParameterError(parameter, f"{value!r} is not a name of letters, digits and underscores that starts with a letter")
    return value


def read_terminals(kind, name, value):
    """A device's nets as the dataclass kind, from an instance of it, a dict by role or a tuple in role order."""
    roles = [field.name for field in dataclasses.fields(kind)]
    if isinstance(value, kind):
        terminals = value
    elif isinstance(value, dict):
        terminals = kind(*(value.get(role) for role in roles))
    elif isinstance(value, (tuple, list)) and len(value) == len(roles):
        terminals = kind(*value)
    else:
        raise ParameterError("devices", f"device {name} is {value!r}, not ({', '.join(roles)})")
    for role in roles:
        check_name(getattr(terminals, role), "devices")
    return terminals


def loaded(device: DeviceCell):
    key = (device.name, device.path.stat().st_mtime_ns)
    if key not in _LOADED:
        _LOADED[key] = device.load()
    return _LOADED[key]


def device_shapes(source, kit=pdk.KIT):
    """Activ extent, source and drain strips and gate fingers of a MOS PCell, in nm, from left to right."""
    def boxes(layer):
        number, datatype = pdk.layer(layer, kit=kit)
        found = set()
        for polygon in source.polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.add(tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1)))
        return sorted(found)

    activ = boxes("Activ")
    if not activ:
        raise ParameterError("device", f"{source.name} has no Activ, so it is no MOS device cell")
    extent = (min(box[0] for box in activ), min(box[1] for box in activ), max(box[2] for box in activ), max(box[3] for box in activ))
    return {"activ": extent, "strips": boxes("Metal1"), "fingers": boxes("GatPoly")}


def um_box(box):
    return tuple(round(value / 1000, 3) for value in box)


def write(primitive, build=None):
    """Writes build/gds/NAME.gds, build/spice/NAME.spice and build/manifest/NAME.json."""
    build = Path(build) if build else BUILD
    for folder in ("gds", "spice", "manifest"):
        (build / folder).mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(primitive.cell, *primitive.cell.dependencies(True))
    library.write_gds(str(build / "gds" / f"{primitive.name}.gds"))
    (build / "spice" / f"{primitive.name}.spice").write_text(primitive.spice)
    manifest = {
        "name":  primitive.name,
        "kit":   pdk.KIT,
        "bbox":  list(primitive.bbox),
        "ports": primitive.ports,
        "rails": {net: [[layer, list(box)] for layer, box in rails] for net, rails in primitive.rails.items()},
        "rings": [ring.manifest() for ring in primitive.rings],
        "shields": primitive.shields,
    }
    (build / "manifest" / f"{primitive.name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
    return primitive
