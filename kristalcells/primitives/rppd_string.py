# ============================================================================
# rppd_string.py  Row of poly resistors with dummies and rails
# ============================================================================

import dataclasses

import gdstk

from .. import pcell, pdk
from ..pdk import ParameterError
from .guard_ring import draw_ring, ring_metal_sides
from .primitive import (RAIL_SPACE, RAIL_WIDTH, STRAP_WIDTH, Primitive, box_nm, check_name, draw_rails, loaded,
                        rail_via, write)

RESISTORS = ("rhigh", "rppd")

# ----------------------------------------------------------------------------
# Dimensions in nm that are the row's own choice, not kit rules
# ----------------------------------------------------------------------------

SEGMENT_SPACE  = 800   # between the outlines of neighbouring segments
FIRST_RAIL_GAP = 400
RAIL_MARGIN    = 300


@dataclasses.dataclass(frozen=True)
class Segment:
    length: float
    bottom: str
    top:    str


def _segment(value, index):
    if isinstance(value, Segment):
        segment = value
    elif isinstance(value, (tuple, list)) and len(value) == 3:
        segment = Segment(*value)
    else:
        raise ParameterError("segments", f"segment {index} is {value!r}, not (length, bottom net, top net)")
    check_name(segment.bottom, "segments")
    check_name(segment.top, "segments")
    if segment.bottom == segment.top:
        raise ParameterError("segments", f"segment {index} has both ends on {segment.bottom}")
    return segment


def _heads(source, kit):
    """Bottom and top Metal1 heads of a resistor PCell, in nm."""
    number, datatype = pdk.layer("Metal1", kit=kit)
    heads = sorted({tuple(int(round(value * 1000)) for value in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
                    for polygon in source.polygons if (polygon.layer, polygon.datatype) == (number, datatype)},
                   key=lambda box: box[1])
    if len(heads) != 2:
        raise pcell.PCellError(f"{source.name} has {len(heads)} Metal1 heads, not 2")
    return heads


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

def rppd_string(name, segments, device="rhigh", width=0.5, body="VSS", internal=(), dummies=1, ring=True,
                kit=pdk.KIT, build=None, cache=None):
    """Vertical resistor segments side by side, each (length, bottom net, top net), with dummy segments at both ends.

    Each internal net is a series node on the same end of two neighbouring segments and gets a Metal1 bridge.
    Every other net gets a Metal2 rail, below the row for bottom ends and above it for top ends. The dummies
    are shorted to the body, which ties the ptap ring."""
    pdk.check_kit(kit)
    check_name(name, "name")
    check_name(body, "body")
    if device not in RESISTORS:
        raise ParameterError("device", f"'{device}' is no resistor of this row; the resistors are {', '.join(RESISTORS)}")
    if not segments:
        raise ParameterError("segments", "no segment is given")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ParameterError("dummies", f"{dummies!r} is not a whole number of dummy segments of 0 or more")
    segments = [_segment(value, index) for index, value in enumerate(segments)]
    for net in internal:
        places = [(index, side) for index, segment in enumerate(segments)
                  for side, end in (("bottom", segment.bottom), ("top", segment.top)) if end == net]
        if len(places) != 2 or places[0][1] != places[1][1] or places[1][0] - places[0][0] != 1:
            raise ParameterError("internal", f"{net} is not on the same end of two neighbouring segments and nowhere else")
    width_nm = pdk.check_grid(pdk.to_nm(width, "width"), "width", kit)
    minimum_width = pdk.device_limit(f"{device}_minW", kit)
    if width_nm < minimum_width:
        raise ParameterError("width", f"{width_nm / 1000:g} um is below the kit's minimum of {minimum_width / 1000:g} um")
    minimum_length = pdk.device_limit(f"{device}_minL", kit)
    lengths = []
    for segment in segments:
        length_nm = pdk.check_grid(pdk.to_nm(segment.length, "length"), "length", kit)
        if length_nm < minimum_length:
            raise ParameterError("length", f"{length_nm / 1000:g} um is below the kit's minimum of {minimum_length / 1000:g} um")
        lengths.append(length_nm)

    # Dummies take the shortest length of the row
    dummy_length = min(lengths)
    row = ([(dummy_length, body, body, True)] * dummies + [(length, segment.bottom, segment.top, False)
           for length, segment in zip(lengths, segments)] + [(dummy_length, body, body, True)] * dummies)
    requests = [(device, {"w": f"{width_nm}n", "l": f"{length}n"}) for length in sorted(set(lengths))]
    cells = dict(zip(sorted(set(lengths)), pcell.device_cells(requests, kit, cache)))

    cell = gdstk.Cell(name)
    drawn = _draw(cell, row, cells, width_nm, body, set(internal), ring, kit)
    spice = _spice(name, device, segments, width_nm, lengths, body, drawn["ports"])
    (x0, y0), (x1, y1) = cell.bounding_box()
    primitive = Primitive(name, cell, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)), drawn["rails"],
                          spice, drawn["rings"], drawn["ports"])
    return write(primitive, build)


def _draw(cell, row, cells, width_nm, body, bridged, ring, kit):
    outline = max(round((cell_.bbox[2] - cell_.bbox[0]) * 1000) for cell_ in cells.values())
    pitch = outline + SEGMENT_SPACE
    heads = []
    for index, (length, bottom, top, dummy) in enumerate(row):
        source = loaded(cells[length])
        x = index * pitch
        cell.add(gdstk.Reference(source, (x / 1000, 0)))
        (bx0, by0, bx1, by1), (tx0, ty0, tx1, ty1) = _heads(source, kit)
        heads.append({"bottom": (bx0 + x, by0, bx1 + x, by1), "top": (tx0 + x, ty0, tx1 + x, ty1),
                      "nets": (bottom, top), "dummy": dummy})

    ends = {}
    for index, head in enumerate(heads):
        for side, net in zip(("bottom", "top"), head["nets"]):
            ends.setdefault(net, []).append((index, side))
    for net in sorted(bridged):
        (first, side), (second, _) = ends[net]
        x0, y0, _, y1 = heads[first][side]
        _, _, x1, _ = heads[second][side]
        box_nm(cell, "Metal1", x0, y0, x1, y1)

    # Dummies shorted to the body by a Metal1 bar over both heads
    dummy_heads = [head for head in heads if head["dummy"]]
    for head in dummy_heads:
        x0, _, x1, y1 = head["top"]
        box_nm(cell, "Metal1", x0, head["bottom"][1], x0 + STRAP_WIDTH, y1)

    bottom = min(head["bottom"][1] for head in heads)
    top = max(head["top"][3] for head in heads)
    bottom_nets = list(dict.fromkeys(head["nets"][0] for head in heads if not head["dummy"] and head["nets"][0] not in bridged))
    top_nets = list(dict.fromkeys(head["nets"][1] for head in heads if not head["dummy"] and head["nets"][1] not in bridged))
    if body not in bottom_nets:
        bottom_nets.append(body)
    step = RAIL_WIDTH + RAIL_SPACE
    bottom_rail = {net: bottom - FIRST_RAIL_GAP - RAIL_WIDTH - index * step for index, net in enumerate(bottom_nets)}
    top_rail = {net: top + FIRST_RAIL_GAP + index * step for index, net in enumerate(top_nets)}
    half = STRAP_WIDTH // 2

    def via1(centre_x, rail_bottom):
        rail_via(cell, centre_x, rail_bottom, kit)

    for head in heads:
        if head["dummy"]:
            continue
        for side, net in zip(("bottom", "top"), head["nets"]):
            if net in bridged:
                continue
            x0, y0, x1, y1 = head[side]
            centre = (x0 + x1) // 2
            if side == "bottom":
                rail = bottom_rail[net]
                box_nm(cell, "Metal1", centre - half, rail, centre + half, y1)
            else:
                rail = top_rail[net]
                box_nm(cell, "Metal1", centre - half, y0, centre + half, rail + RAIL_WIDTH)
            via1(centre, rail)
    for head in dummy_heads:
        x0, _, _, y1 = head["bottom"]
        box_nm(cell, "Metal1", x0, bottom_rail[body], x0 + STRAP_WIDTH, y1)
        via1(x0 + half, bottom_rail[body])

    (x0, y0), (x1, y1) = cell.bounding_box()
    lowest = min(min(bottom_rail.values()), pdk.snap_nm(y0 * 1000, kit))
    highest = max(max(top_rail.values()) + RAIL_WIDTH if top_rail else top, pdk.snap_nm(y1 * 1000, kit))
    content = (pdk.snap_nm(x0 * 1000, kit), lowest, pdk.snap_nm(x1 * 1000, kit), highest)

    rings, side_centres = [], []
    if ring:
        clearance = max(pdk.rule("pSD_c1", kit) + pdk.rule("M1_b", kit), 400)
        region = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        drawn = draw_ring(cell, "ptap", region, body, kit=kit)
        rings.append(drawn)
        rail_left, rail_right = round(drawn.outer[0] * 1000), round(drawn.outer[2] * 1000)
        side_centres = [round((box[0] + box[2]) / 2 * 1000) for _, box in ring_metal_sides(drawn, kit)[2:]]
    else:
        rail_left, rail_right = content[0] - RAIL_MARGIN, content[2] + RAIL_MARGIN

    ports = list(dict.fromkeys([*bottom_nets, *top_nets]))
    rails = draw_rails(cell, [*bottom_rail.items(), *top_rail.items()], rail_left, rail_right, ports, kit)
    for centre in side_centres:
        via1(centre, bottom_rail[body])
    return {"rails": rails, "rings": rings, "ports": ports}


def _spice(name, device, segments, width_nm, lengths, body, ports):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for index, (segment, length) in enumerate(zip(segments, lengths), 1):
        lines.append(f"XR{index} {segment.bottom} {segment.top} {body} {device} w={width_nm / 1000:g}u l={length / 1000:g}u")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
