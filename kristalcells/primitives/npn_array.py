# ============================================================================
# npn_array.py  Row of npn13G2 devices with dummies and ring
# ============================================================================

import dataclasses

import gdstk

from .. import pcell, pdk
from ..pdk import ParameterError
from .guard_ring import draw_ring, ring_metal_sides
from .primitive import (RAIL_SPACE, RAIL_WIDTH, STRAP_WIDTH, Primitive, box_nm, check_name, draw_rails, loaded,
                        rail_via, read_terminals, write)

DEVICE = "npn13G2"

# ----------------------------------------------------------------------------
# Dimensions in nm that are the row's own choice, not kit rules
# ----------------------------------------------------------------------------

FIRST_RAIL_GAP = 300   # from the devices' implant outline to the first rail
BRIDGE_GAP     = 300
RAIL_MARGIN    = 300


@dataclasses.dataclass(frozen=True)
class Terminals:
    collector: str
    base:      str
    emitter:   str


@dataclasses.dataclass(frozen=True)
class Unit:
    name:     str
    emitters: int
    nets:     Terminals
    dummy:    bool = False


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _terminals(name, value):
    terminals = read_terminals(Terminals, name, value)
    if terminals.base == terminals.emitter:
        raise ParameterError("devices", f"device {name} has its base and emitter both on {terminals.base}")
    return terminals


def _emitter_count(value, where, kit):
    lowest, highest = (int(pdk.technology(kit)[f"{DEVICE}_{limit}NX"]) for limit in ("min", "max"))
    if not isinstance(value, int) or isinstance(value, bool) or not lowest <= value <= highest:
        raise ParameterError("emitters", f"{value!r}{where} is not a whole number of emitters from {lowest} to {highest}")
    return value


def _emitter_counts(emitters, devices, kit):
    if not isinstance(emitters, dict):
        count = _emitter_count(emitters, "", kit)
        return {name: count for name in devices}
    unknown = sorted(set(emitters) - set(devices))
    if unknown:
        raise ParameterError("emitters", f"{', '.join(unknown)} name no device. The devices are {', '.join(devices)}")
    missing = [name for name in devices if name not in emitters]
    if missing:
        raise ParameterError("emitters", f"no emitter count is given for {', '.join(missing)}")
    return {name: _emitter_count(emitters[name], f" for device {name}", kit) for name in devices}


def _emitter_length(value, kit):
    """The emitter length in nm, which the kit fixes.

    The tech file calls this length WE and the 70 nm emitter width LE, the other way round from the PCell's le
    and we. The model scales with Nx alone and ignores le, and the DRC deck refuses any other length (npn13G2.a)."""
    length = pdk.check_grid(pdk.to_nm(value, "emitter_length"), "emitter_length", kit)
    lowest, highest = (pdk.device_limit(f"{DEVICE}_{limit}WE", kit) for limit in ("min", "max"))
    if not lowest <= length <= highest:
        allowed = f"{lowest / 1000:g} um" if lowest == highest else f"{lowest / 1000:g} to {highest / 1000:g} um"
        raise ParameterError("emitter_length", f"{length / 1000:g} um is not the kit's npn13G2 emitter length of {allowed}")
    return length


# ----------------------------------------------------------------------------
# Device shapes
# ----------------------------------------------------------------------------

def _boxes(source, layer, purpose="drawing", kit=pdk.KIT):
    number, datatype = pdk.layer(layer, purpose, kit=kit)
    found = set()
    for polygon in source.polygons:
        if polygon.layer == number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add(tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1)))
    return sorted(found)


def _device_shapes(source, emitters, kit):
    """Emitter windows, terminal metals, substrate tie and outline of an npn13G2 PCell, in nm."""
    windows = _boxes(source, "EmWind", kit=kit)
    if len(windows) != emitters:
        raise pcell.PCellError(f"{source.name} has {len(windows)} emitter windows, not the {emitters} that Nx gives")
    lowest, highest = min(box[1] for box in windows), max(box[3] for box in windows)
    metal1 = _boxes(source, "Metal1", kit=kit)
    collectors = [box for box in metal1 if box[1] >= highest]
    bases = [box for box in metal1 if box[3] <= lowest]
    plates = _boxes(source, "Metal2", kit=kit)
    if len(collectors) != 1 or len(bases) != 1 or len(plates) != 1:
        raise pcell.PCellError(f"{source.name} has {len(collectors)} collector, {len(bases)} base and {len(plates)} "
                               f"emitter plates, not one of each")

    # The substrate tie is the widest Activ, a closed band whose two lowest x values bound its left side
    number, datatype = pdk.layer("Activ", kit=kit)
    tie = max((polygon for polygon in source.polygons if (polygon.layer, polygon.datatype) == (number, datatype)),
              key=lambda polygon: polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0])
    edges = sorted({int(round(x * 1000)) for x, _ in tie.points})
    (tx0, ty0), (tx1, ty1) = tie.bounding_box()
    tie_box = tuple(int(round(value * 1000)) for value in (tx0, ty0, tx1, ty1))
    (x0, y0), (x1, y1) = source.bounding_box()
    return {"centres": [(box[0] + box[2]) // 2 for box in windows], "middle": (lowest + highest) // 2,
            "collector": collectors[0], "base": bases[0], "tie": tie_box, "tie_width": edges[1] - edges[0],
            "outline": tuple(int(round(value * 1000)) for value in (x0, y0, x1, y1))}


def _shifted(shapes, dx):
    moved = dict(shapes)
    moved["centres"] = [x + dx for x in shapes["centres"]]
    for key in ("collector", "base", "tie", "outline"):
        x0, y0, x1, y1 = shapes[key]
        moved[key] = (x0 + dx, y0, x1 + dx, y1)
    return moved


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------

def npn_array(name, devices, emitters=1, emitter_length=0.9, dummies=1, body="VSS", ring=True, kit=pdk.KIT,
              build=None, cache=None):
    """npn13G2 devices side by side in the order given, with `dummies` dummy devices of one emitter at each end.

    devices maps each device name to its (collector, base, emitter) nets. emitters is the Nx of every device, or
    a map from device name to its Nx. Every net gets a Metal2 rail, collectors above the row and emitters, bases
    and the body below it. The body net ties the dummies, the ring and the devices' substrate. Without a ring the
    block ties the substrate to the body."""
    pdk.check_kit(kit)
    check_name(name, "name")
    check_name(body, "body")
    if not devices or not isinstance(devices, dict):
        raise ParameterError("devices", "no device is given. Map each device name to (collector, base, emitter).")
    for key in devices:
        check_name(key, "devices")
    terminals = {key: _terminals(key, value) for key, value in devices.items()}
    counts = _emitter_counts(emitters, terminals, kit)
    length_nm = _emitter_length(emitter_length, kit)
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ParameterError("dummies", f"{dummies!r} is not a whole number of dummy devices of 0 or more")

    units = [Unit(key, counts[key], nets) for key, nets in terminals.items()]
    dummy = Unit("dummy", 1, Terminals(body, body, body), dummy=True)
    row = [dummy] * dummies + units + [dummy] * dummies
    sizes = sorted({unit.emitters for unit in row})
    requests = [(DEVICE, {"Nx": str(size), "le": f"{length_nm / 1000:g}u"}) for size in sizes]
    cells = dict(zip(sizes, pcell.device_cells(requests, kit, cache)))

    cell = gdstk.Cell(name)
    drawn = _draw(cell, row, cells, body, ring, kit)
    spice = _spice(name, units, body, drawn["ports"])
    (x0, y0), (x1, y1) = cell.bounding_box()
    primitive = Primitive(name, cell, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)), drawn["rails"],
                          spice, drawn["rings"], drawn["ports"])
    return write(primitive, build)


def _via2(cell, centre_x, centre_y, kit):
    half = pdk.rule("Vn_a", kit) // 2
    box_nm(cell, "Via2", centre_x - half, centre_y - half, centre_x + half, centre_y + half, kit=kit)


def _draw(cell, row, cells, body, ring, kit):
    # Neighbours share a side of their substrate ties, so that each device keeps the kit's own tie around it
    placed, right_tie = [], None
    for unit in row:
        source = loaded(cells[unit.emitters])
        shapes = _device_shapes(source, unit.emitters, kit)
        if right_tie is None:
            dx = -shapes["outline"][0]
        else:
            dx = right_tie - shapes["tie_width"] - shapes["tie"][0]
        cell.add(gdstk.Reference(source, (dx / 1000, 0)))
        moved = _shifted(shapes, dx)
        right_tie = moved["tie"][2]
        placed.append((unit, moved))

    # Collector rails above the row and the others below it, in order of first appearance
    active = [unit for unit in row if not unit.dummy]
    upper_nets = list(dict.fromkeys(unit.nets.collector for unit in active))
    lower_nets = list(dict.fromkeys([*(unit.nets.emitter for unit in active), *(unit.nets.base for unit in active)]))
    lower_nets = [net for net in lower_nets if net != body] + [body]
    top = max(shapes["outline"][3] for _, shapes in placed)
    bottom = min(shapes["outline"][1] for _, shapes in placed)
    pitch = RAIL_WIDTH + RAIL_SPACE
    upper_rail = {net: top + FIRST_RAIL_GAP + index * pitch for index, net in enumerate(upper_nets)}
    lower_rail = {net: bottom - FIRST_RAIL_GAP - RAIL_WIDTH - index * pitch for index, net in enumerate(lower_nets)}
    half_strap = STRAP_WIDTH // 2
    endcap = max(pdk.rule("Mn_c", kit), pdk.rule("Mn_c1", kit))
    half_via2 = pdk.rule("Vn_a", kit) // 2

    def via1(centre_x, rail_bottom):
        rail_via(cell, centre_x, rail_bottom, kit)

    def via2(centre_x, rail_bottom):
        _via2(cell, centre_x, rail_bottom + RAIL_WIDTH // 2, kit)

    for unit, shapes in placed:
        collector, base = shapes["collector"], shapes["base"]
        if unit.dummy:
            # A dummy's collector, base and emitter are shorted by one Metal1 plate over all three
            box_nm(cell, "Metal1", min(collector[0], base[0]), base[1], max(collector[2], base[2]), collector[3], kit=kit)
        for centre in shapes["centres"]:
            # Base strap down from each emitter's base contact
            rail = lower_rail[unit.nets.base]
            box_nm(cell, "Metal1", centre - half_strap, rail, centre + half_strap, base[3], kit=kit)
            via1(centre, rail)
            if unit.dummy:
                continue

            # Collector strap up from each emitter's collector contact
            rail = upper_rail[unit.nets.collector]
            box_nm(cell, "Metal1", centre - half_strap, collector[1], centre + half_strap, rail + RAIL_WIDTH, kit=kit)
            via1(centre, rail)

            # The emitter plate is Metal2 boxed in by the base and collector Metal1, so each emitter leaves on
            # Metal3 and crosses the other rails to its own.
            rail = lower_rail[unit.nets.emitter]
            middle = shapes["middle"]
            _via2(cell, centre, middle, kit)
            box_nm(cell, "Metal3", centre - half_strap, rail, centre + half_strap, middle + half_via2 + endcap, kit=kit)
            via2(centre, rail)

    # Nets on both sides get a Metal1 bridge from their lower rail to their upper one
    right = max(shapes["outline"][2] for _, shapes in placed)
    for net in [net for net in upper_nets if net in lower_rail]:
        centre = right + BRIDGE_GAP + half_strap
        box_nm(cell, "Metal1", centre - half_strap, lower_rail[net], centre + half_strap, upper_rail[net] + RAIL_WIDTH, kit=kit)
        via1(centre, lower_rail[net])
        via1(centre, upper_rail[net])
        right = centre + half_strap

    # Everything but the rails, whose ends follow the ring
    (x0, _), (x1, _) = cell.bounding_box()
    highest = max(upper_rail.values()) + RAIL_WIDTH
    content = (pdk.snap_nm(x0 * 1000, kit), min(lower_rail.values()), pdk.snap_nm(x1 * 1000, kit), highest)

    rings, side_centres = [], []
    if ring:
        # The ring's implant keeps the implant space from the devices' own substrate ties, so that the kit's
        # tie around each device stays a ring of its own.
        clearance = max(pdk.rule("pSD_c1", kit) + pdk.rule("pSD_b", kit), pdk.rule("M1_b", kit), 400)
        region = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        drawn = draw_ring(cell, "ptap", region, body, kit=kit)
        rings.append(drawn)
        rail_left, rail_right = round(drawn.outer[0] * 1000), round(drawn.outer[2] * 1000)
        side_centres = [round((box[0] + box[2]) / 2 * 1000) for _, box in ring_metal_sides(drawn, kit)[2:]]
    else:
        rail_left, rail_right = content[0] - RAIL_MARGIN, content[2] + RAIL_MARGIN

    bases = [unit.nets.base for unit in active]
    emitters = [unit.nets.emitter for unit in active]
    ports = list(dict.fromkeys([*upper_nets, *bases, *emitters, body]))
    rails = draw_rails(cell, [*lower_rail.items(), *upper_rail.items()], rail_left, rail_right, ports, kit)
    for centre in side_centres:
        via1(centre, lower_rail[body])
    return {"rails": rails, "rings": rings, "ports": ports}


def _spice(name, units, body, ports):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for unit in units:
        nets = unit.nets
        lines.append(f"XQ{unit.name} {nets.collector} {nets.base} {nets.emitter} {body} {DEVICE} Nx={unit.emitters}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
