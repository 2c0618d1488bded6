# ============================================================================
# routing.py  Wires, via stacks and port labels drawn with gdstk
# ============================================================================

import dataclasses
import math

import gdstk

from . import pdk
from .pdk import ParameterError

# Coordinates are in um, as gdstk takes them, and every edge is snapped to the kit's grid.
# Via stacks are drawn here from the kit's rule values, not with the via_stack PCell, so that any
# rectangle can be filled with the largest legal cut array.

STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


@dataclasses.dataclass(frozen=True)
class Cut:
    size: int
    space: int
    array_space: int
    array_count: int
    below: int
    above: int


def cut_rules(kit, name):
    rule = lambda key: pdk.rule(key, kit)  # noqa: E731
    count = lambda key: int(pdk.technology(kit)[key])  # noqa: E731
    if name == "Cont":
        return Cut(rule("Cnt_a"), rule("Cnt_b"), rule("Cnt_b1"), count("Cnt_b1_nr"),
                   max(rule("Cnt_c"), rule("Cnt_d")), max(rule("M1_c"), rule("M1_c1")))
    if name == "Via1":
        return Cut(rule("V1_a"), rule("V1_b"), rule("V1_b1"), count("V1_b1_nr"),
                   max(rule("V1_c"), rule("V1_c1")), max(rule("Mn_c"), rule("Mn_c1")))
    return Cut(rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"), count("Vn_b1_nr"),
               max(rule("Vn_c"), rule("Vn_c1")), max(rule("Mn_c"), rule("Mn_c1")))


def minimum_width(layer, kit=pdk.KIT):
    keys = {"Activ": "Act_a", "GatPoly": "Gat_a", "Metal1": "M1_a"}
    return pdk.rule(keys.get(layer, "Mn_a"), kit)


def minimum_area(layer, kit=pdk.KIT):
    """In nm2."""
    keys = {"Activ": "Act_d", "GatPoly": "Gat_e", "Metal1": "M1_d"}
    return pdk.area_rule(keys.get(layer, "Mn_d"), kit)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def snap(value, kit=pdk.KIT):
    return pdk.snap_nm(value * 1000, kit) / 1000


def _nm(value, kit):
    return pdk.snap_nm(value * 1000, kit)


def rectangle(cell, layer, x0, y0, x1, y1, purpose="drawing", kit=pdk.KIT):
    """A rectangle on a named layer, snapped to the grid. Returns the gdstk polygon."""
    left, right = sorted((_nm(x0, kit), _nm(x1, kit)))
    bottom, top = sorted((_nm(y0, kit), _nm(y1, kit)))
    if right <= left or top <= bottom:
        raise ParameterError("rectangle", f"({x0}, {y0}, {x1}, {y1}) on {layer} has no area on the grid")
    number, datatype = pdk.layer(layer, purpose, kit)
    polygon = gdstk.rectangle((left / 1000, bottom / 1000), (right / 1000, top / 1000), layer=number, datatype=datatype)
    cell.add(polygon)
    return polygon


def wire(cell, layer, points, width, kit=pdk.KIT):
    """A Manhattan path on a metal, each segment a rectangle whose ends reach half the width past its points."""
    width_nm = _nm(width, kit)
    if width_nm < minimum_width(layer, kit):
        raise ParameterError("width", f"{width} um is below the minimum {layer} width of {minimum_width(layer, kit) / 1000:g} um")
    if width_nm % (2 * pdk.grid_nm(kit)):
        raise ParameterError("width", f"{width} um is not an even number of grid steps, so the wire's edges would be off the grid")
    half = width_nm // 2
    corners = [(_nm(x, kit), _nm(y, kit)) for x, y in points]
    if len(corners) < 2:
        raise ParameterError("points", "a wire needs two points at least")
    shapes = []
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        if x0 != x1 and y0 != y1:
            raise ParameterError("points", f"the segment ({x0 / 1000:g}, {y0 / 1000:g}) to ({x1 / 1000:g}, {y1 / 1000:g}) is not horizontal or vertical")
        shapes.append(rectangle(cell, layer, (min(x0, x1) - half) / 1000, (min(y0, y1) - half) / 1000,
                                (max(x0, x1) + half) / 1000, (max(y0, y1) + half) / 1000, kit=kit))
    return shapes


def label(cell, layer, text, x0, y0, x1, y1, pin=True, kit=pdk.KIT):
    """A port: text on the metal's label datatype at the rectangle's centre, and the pin shape on its pin datatype.

    signoff's LVS reads the text in the top cell, on the metal under it. The pin shape is for the kit's pin
    rules and for abstracts."""
    if layer not in pdk.METALS:
        raise ParameterError("layer", f"ports are labelled on metal ({', '.join(pdk.METALS)}), not on {layer}")
    if pin:
        rectangle(cell, layer, x0, y0, x1, y1, purpose="pin", kit=kit)
    number, texttype = pdk.layer(layer, "label", kit)
    centre = (snap((x0 + x1) / 2, kit), snap((y0 + y1) / 2, kit))
    text_label = gdstk.Label(text, centre, layer=number, texttype=texttype)
    cell.add(text_label)
    return text_label


# ----------------------------------------------------------------------------
# Via stacks
# ----------------------------------------------------------------------------

def _levels(bottom, top):
    front = {"Activ": "Cont", "GatPoly": "Cont"}
    if bottom in front:
        levels = [bottom, "Cont", *STACK]
    elif bottom in pdk.METALS:
        levels = list(STACK[STACK.index(bottom):])
    else:
        raise ParameterError("bottom", f"a via stack starts on Activ, GatPoly or a metal up to Metal5, not on {bottom}")
    if top not in pdk.METALS or top not in levels or levels.index(top) <= 0:
        raise ParameterError("top", f"a via stack from {bottom} ends on a metal above it, up to Metal5, not on {top}")
    return levels[:levels.index(top) + 1]


def cut_array(span, cut):
    """(count, pitch, first offset) of cuts that fit a span in nm, centred, after the enclosures."""
    room = span - 2 * max(cut.below, cut.above)
    if room < cut.size:
        return 0, 0, 0
    count = (room - cut.size) // (cut.size + cut.space) + 1
    return count, cut.size + cut.space, (span - count * cut.size - (count - 1) * cut.space) // 2


def _array(span_x, span_y, cut, kit):
    columns, pitch_x, offset_x = cut_array(span_x, cut)
    rows, pitch_y, offset_y = cut_array(span_y, cut)
    if columns > cut.array_count and rows > cut.array_count:
        wide = dataclasses.replace(cut, space=cut.array_space)
        columns, pitch_x, offset_x = cut_array(span_x, wide)
        rows, pitch_y, offset_y = cut_array(span_y, wide)
    grid = pdk.grid_nm(kit)
    offset_x, offset_y = offset_x - offset_x % grid, offset_y - offset_y % grid
    return [(offset_x + column * pitch_x, offset_y + row * pitch_y) for column in range(columns) for row in range(rows)]


def via_stack(cell, bottom, top, x0, y0, x1, y1, kit=pdk.KIT):
    """Fills a rectangle with cuts from bottom to top, and draws every layer of the stack over it.

    A metal pad that would fall short of the kit's minimum area is lengthened along its longer side.
    Returns {layer: (x0, y0, x1, y1)} in um."""
    levels = _levels(bottom, top)
    left, right = sorted((_nm(x0, kit), _nm(x1, kit)))
    lower, upper = sorted((_nm(y0, kit), _nm(y1, kit)))
    drawn = {}
    for index, name in enumerate(levels):
        if name in pdk.CUTS:
            cut = cut_rules(kit, name)
            places = _array(right - left, upper - lower, cut, kit)
            if not places:
                need = cut.size + 2 * max(cut.below, cut.above)
                raise ParameterError("rectangle", f"{(right - left) / 1000:g} x {(upper - lower) / 1000:g} um holds no {name}; "
                                     f"it needs {need / 1000:g} um each way")
            for x, y in places:
                rectangle(cell, name, (left + x) / 1000, (lower + y) / 1000, (left + x + cut.size) / 1000,
                          (lower + y + cut.size) / 1000, kit=kit)
            continue
        box = _with_area(left, lower, right, upper, minimum_area(name, kit), kit)
        rectangle(cell, name, *(value / 1000 for value in box), kit=kit)
        drawn[name] = tuple(value / 1000 for value in box)
    return drawn


def _with_area(left, lower, right, upper, area, kit):
    width, height = right - left, upper - lower
    if width * height >= area:
        return left, lower, right, upper
    step = 2 * pdk.grid_nm(kit)
    if width >= height:
        grow = math.ceil((area / height - width) / step) * step // 2
        return left - grow, lower, right + grow, upper
    grow = math.ceil((area / width - height) / step) * step // 2
    return left, lower - grow, right, upper + grow
