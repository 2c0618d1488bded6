# ============================================================================
# guard_ring.py  Substrate and n-well guard rings around a region
# ============================================================================

import gdstk

from .. import pdk, routing
from ..pdk import ParameterError
from .primitive import Primitive, Ring, box_nm, check_name, um_box, write

KINDS = ("ptap", "ntap")

# Smallest protected region, in nm. Below it the ring's hole breaks the kit's enclosed-area rules.
SMALLEST_REGION_NM = 500


def _band(cell, layer, outer, inner):
    """A closed band between two boxes: full-width top and bottom pieces, and the sides between them."""
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = outer, inner
    box_nm(cell, layer, ox0, oy0, ox1, iy0)
    box_nm(cell, layer, ox0, iy1, ox1, oy1)
    box_nm(cell, layer, ox0, iy0, ix0, iy1)
    box_nm(cell, layer, ix1, iy0, ox1, iy1)


def _grow(box, amount):
    x0, y0, x1, y1 = box
    return x0 - amount, y0 - amount, x1 + amount, y1 + amount


def _row_of_cuts(start, stop, size, space, grid):
    """Left edges of cuts spread evenly from start to stop, the first and last at the ends."""
    count = (stop - start - size) // (size + space) + 1
    if count < 1:
        return []
    if count == 1:
        return [start + ((stop - start - size) // 2) // grid * grid]
    step = (stop - start - size) // (count - 1) // grid * grid
    return [start + index * step for index in range(count)]


def ring_width(kit=pdk.KIT):
    """Activ width of a ring: one contact and its Activ enclosure on both sides, in nm."""
    return pdk.rule("Cnt_a", kit) + 2 * pdk.rule("Cnt_c", kit)


def well_enclosure(kit=pdk.KIT):
    """NWell past a tie's Activ, and past P+ Activ, whichever is larger, in nm."""
    return max(pdk.rule("NW_e", kit), pdk.rule("NW_c", kit))


def draw_ring(cell, kind, region, net, well=True, kit=pdk.KIT):
    """Draws a ring whose Activ starts at the edge of region (x0, y0, x1, y1 in nm). Returns its Ring (um).

    An ntap ring gets NWell over itself and, with well=True, over the whole region inside it."""
    if kind not in KINDS:
        raise ParameterError("kind", f"'{kind}' is no ring kind; the kinds are {', '.join(KINDS)}")
    check_name(net, "net")
    x0, y0, x1, y1 = (pdk.check_grid(value, "region", kit) for value in region)
    if x1 - x0 < SMALLEST_REGION_NM or y1 - y0 < SMALLEST_REGION_NM:
        raise ParameterError("region", f"{(x1 - x0) / 1000:g} x {(y1 - y0) / 1000:g} um is smaller than "
                             f"{SMALLEST_REGION_NM / 1000:g} um on a side")
    grid = pdk.grid_nm(kit)
    width = ring_width(kit)
    contact, space, activ_enclosure = pdk.rule("Cnt_a", kit), pdk.rule("Cnt_b", kit), pdk.rule("Cnt_c", kit)
    metal_enclosure = max(pdk.rule("M1_c", kit), pdk.rule("M1_c1", kit))

    inner = (x0, y0, x1, y1)
    outer = _grow(inner, width)
    _band(cell, "Activ", outer, inner)

    # Metal1 covers each contact with the endcap enclosure on every side
    metal_inset = activ_enclosure - metal_enclosure
    _band(cell, "Metal1", _grow(outer, -metal_inset), _grow(inner, metal_inset))

    # Contact rows along the top and bottom, and columns on the sides a contact space from the corners
    ox0, oy0, ox1, oy1 = outer
    for x in _row_of_cuts(ox0 + activ_enclosure, ox1 - activ_enclosure, contact, space, grid):
        for y in (oy0 + activ_enclosure, y1 + activ_enclosure):
            box_nm(cell, "Cont", x, y, x + contact, y + contact)
    for y in _row_of_cuts(y0 + space, y1 - space, contact, space, grid):
        for x in (ox0 + activ_enclosure, x1 + activ_enclosure):
            box_nm(cell, "Cont", x, y, x + contact, y + contact)

    if kind == "ptap":
        implant = pdk.rule("pSD_c1", kit)
        _band(cell, "pSD", _grow(outer, implant), _grow(inner, -implant))
        layers = ("Activ", "pSD", "Cont", "Metal1")
    else:
        well_box = _grow(outer, well_enclosure(kit))
        if well:
            box_nm(cell, "NWell", *well_box)
        else:
            _band(cell, "NWell", well_box, _grow(inner, -well_enclosure(kit)))
        layers = ("NWell", "Activ", "Cont", "Metal1")
    return Ring(net, kind, layers, um_box(inner), um_box(outer))


def ring_metal_sides(ring, kit=pdk.KIT):
    """The four Metal1 sides of a drawn ring, as (layer, box) in um: bottom, top, left, right."""
    inset = (pdk.rule("Cnt_c", kit) - max(pdk.rule("M1_c", kit), pdk.rule("M1_c1", kit))) / 1000
    (ix0, iy0, ix1, iy1), (ox0, oy0, ox1, oy1) = ring.region, ring.outer
    boxes = [(ox0 + inset, oy0 + inset, ox1 - inset, iy0 - inset), (ox0 + inset, iy1 + inset, ox1 - inset, oy1 - inset),
             (ox0 + inset, iy0 - inset, ix0 - inset, iy1 + inset), (ix1 + inset, iy0 - inset, ox1 - inset, iy1 + inset)]
    return [("Metal1", tuple(round(value, 3) for value in box)) for box in boxes]


# ----------------------------------------------------------------------------
# Primitive
# ----------------------------------------------------------------------------

def guard_ring(name, region, net="VSS", kind="ptap", kit=pdk.KIT, build=None):
    """A closed ptap or ntap ring around region (x0, y0, x1, y1 in um), on one net, as a cell of its own."""
    pdk.check_kit(kit)
    check_name(name, "name")
    if len(region) != 4:
        raise ParameterError("region", f"{region!r} is not (x0, y0, x1, y1)")
    region_nm = tuple(pdk.to_nm(value, "region") for value in region)
    cell = gdstk.Cell(name)
    ring = draw_ring(cell, kind, region_nm, net, kit=kit)
    sides = ring_metal_sides(ring, kit)
    _, (x0, y0, x1, y1) = sides[0]
    routing.label(cell, "Metal1", net, x0, y0, x1, y1, kit=kit)
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    spice = f".subckt {name} {net}\n.ends {name}\n"
    primitive = Primitive(name, cell, (round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)),
                          {net: sides}, spice, [ring], [net])
    return write(primitive, build)
