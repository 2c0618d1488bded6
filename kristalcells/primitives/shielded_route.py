# ============================================================================
# shielded_route.py  Signal route with grounded metal around it
# ============================================================================

import gdstk

from .. import pcell, pdk, routing
from ..pdk import ParameterError
from .guard_ring import draw_ring, ring_metal_sides
from .primitive import Primitive, box_nm, check_name, loaded, um_box, write

ROUTE_LAYERS = ("Metal2", "Metal3", "Metal4")

# ----------------------------------------------------------------------------
# Dimensions in nm that are the route's own choice, not kit rules
# ----------------------------------------------------------------------------

STUB          = 600    # signal metal past each end of the shield, where the ports are placed
VIA_PITCH     = 800    # of the via rows that join the side lines to both plates
LOAD_SIZE     = 780    # dantenna at the route's start, the kit's default size
LOAD_MARGIN   = 400    # from the load to its ring
LOAD_METAL    = 50     # Metal1 grown around the dantenna's own pad (M1.c1)


def _metal_below(layer):
    return pdk.METALS[pdk.METALS.index(layer) - 1]


def _metal_above(layer):
    return pdk.METALS[pdk.METALS.index(layer) + 1]


def _via(lower):
    return pdk.CUTS[pdk.METALS.index(lower) + 1]


def _wide_space(layer, width, kit):
    """The kit's space beside a line of this width over a long run (Mn.e), in nm."""
    prefix = "M1" if layer == "Metal1" else "Mn"
    if width > pdk.rule(f"{prefix}_e_w", kit):
        return pdk.rule(f"{prefix}_e", kit)
    return pdk.rule(f"{prefix}_b", kit)


# ----------------------------------------------------------------------------
# Route
# ----------------------------------------------------------------------------

def shielded_route(name, length=20.0, layer="Metal3", width=None, gap=0.3, side_width=0.4, signal="SIG",
                   shield="VSS", kit=pdk.KIT, build=None, cache=None):
    """A straight route along x on `layer`, with grounded plates on the metals below and above it and a
    grounded line on each side, joined by via rows. The route starts on a dantenna in a ptap ring, which
    stands for the gate that a real route ends on, and ends in a stub that carries the signal's port."""
    pdk.check_kit(kit)
    check_name(name, "name")
    check_name(signal, "signal")
    check_name(shield, "shield")
    if signal == shield:
        raise ParameterError("shield", f"the shield is on the signal net {signal}")
    if layer not in ROUTE_LAYERS:
        raise ParameterError("layer", f"'{layer}' is no route layer; a route needs a metal below and above it, "
                             f"so the layers are {', '.join(ROUTE_LAYERS)}")
    prefix = "Mn"
    width_nm = pdk.check_grid(pdk.to_nm(width if width is not None else pdk.rule(f"{prefix}_a", kit) / 1000, "width"),
                              "width", kit)
    if width_nm < pdk.rule(f"{prefix}_a", kit):
        raise ParameterError("width", f"{width_nm / 1000:g} um is below the kit's minimum {layer} width of "
                             f"{pdk.rule(f'{prefix}_a', kit) / 1000:g} um")
    side_nm = pdk.check_grid(pdk.to_nm(side_width, "side_width"), "side_width", kit)
    lower, upper = _metal_below(layer), _metal_above(layer)
    via_need = max(cut.size + 2 * max(cut.below, cut.above) for cut in (routing.cut_rules(kit, _via(lower)),
                                                                         routing.cut_rules(kit, _via(layer))))
    if side_nm < via_need:
        raise ParameterError("side_width", f"{side_nm / 1000:g} um holds no via with its enclosure; "
                             f"it needs {via_need / 1000:g} um")
    gap_nm = pdk.check_grid(pdk.to_nm(gap, "gap"), "gap", kit)
    need = _wide_space(layer, max(width_nm, side_nm), kit)
    if gap_nm < need:
        raise ParameterError("gap", f"{gap_nm / 1000:g} um is below the kit's {need / 1000:g} um space "
                             f"beside a {max(width_nm, side_nm) / 1000:g} um {layer} line")
    length_nm = pdk.check_grid(pdk.to_nm(length, "length"), "length", kit)
    if length_nm < 2 * VIA_PITCH:
        raise ParameterError("length", f"{length_nm / 1000:g} um is shorter than {2 * VIA_PITCH / 1000:g} um, "
                             "the two via places that each side line needs")

    cell = gdstk.Cell(name)
    grid = pdk.grid_nm(kit)
    half = width_nm // 2 // grid * grid
    route_low, route_high = -half, width_nm - half

    # Load diode and its ptap ring
    load = loaded(pcell.device_cell("dantenna", {"w": f"{LOAD_SIZE}n", "l": f"{LOAD_SIZE}n"}, kit, cache))
    load_y = route_low - LOAD_SIZE // 2 + width_nm // 2
    cell.add(gdstk.Reference(load, (0, load_y / 1000)))
    number, datatype = pdk.layer("Metal1", kit=kit)
    pads = sorted({tuple(map(tuple, polygon.bounding_box())) for polygon in load.polygons
                   if (polygon.layer, polygon.datatype) == (number, datatype)})
    if len(pads) != 1:
        raise pcell.PCellError(f"{load.name} has {len(pads)} Metal1 pads, not 1")
    (px0, py0), (px1, py1) = pads[0]
    pad = (round(px0 * 1000) - LOAD_METAL, round(py0 * 1000) + load_y - LOAD_METAL,
           round(px1 * 1000) + LOAD_METAL, round(py1 * 1000) + load_y + LOAD_METAL)
    stack = routing.via_stack(cell, "Metal1", layer, *(value / 1000 for value in pad), kit=kit)
    region = (-LOAD_MARGIN, load_y - LOAD_MARGIN, LOAD_SIZE + LOAD_MARGIN, load_y + LOAD_SIZE + LOAD_MARGIN)
    for _, box in stack.items():
        region = (min(region[0], pdk.snap_nm(box[0] * 1000 - LOAD_MARGIN, kit)),
                  min(region[1], pdk.snap_nm(box[1] * 1000 - LOAD_MARGIN, kit)),
                  max(region[2], pdk.snap_nm(box[2] * 1000 + LOAD_MARGIN, kit)),
                  max(region[3], pdk.snap_nm(box[3] * 1000 + LOAD_MARGIN, kit)))
    ring = draw_ring(cell, "ptap", region, shield, kit=kit)
    ring_right = ring_metal_sides(ring, kit)[3][1]

    # Shield from a wide space past the ring
    start = round(ring.outer[2] * 1000) + need
    end = start + length_nm
    low_side = (start, route_low - gap_nm - side_nm, end, route_low - gap_nm)
    high_side = (start, route_high + gap_nm, end, route_high + gap_nm + side_nm)

    # Route with its stub, from the load's stack to past the shield's end
    stub_end = end + STUB
    box_nm(cell, layer, round(pad[0]), route_low, stub_end, route_high)
    routing.label(cell, layer, signal, (end + STUB // 2) / 1000, route_low / 1000, stub_end / 1000, route_high / 1000,
                  kit=kit)

    # Side lines, plates and the via rows that join them
    for box in (low_side, high_side):
        box_nm(cell, layer, *box)
    box_nm(cell, upper, start, route_low - gap_nm - side_nm, end, route_high + gap_nm + side_nm)
    plate_left = round(ring_right[0] * 1000)
    box_nm(cell, lower, plate_left, route_low - gap_nm - side_nm, end, route_high + gap_nm + side_nm)
    for cut_layer, (_, y0, _, y1) in [(cut, side) for cut in (_via(lower), _via(layer)) for side in (low_side, high_side)]:
        size = routing.cut_rules(kit, cut_layer).size
        count = (length_nm - 2 * (VIA_PITCH // 2)) // VIA_PITCH + 1
        first = start + (length_nm - (count - 1) * VIA_PITCH) // 2 - size // 2
        middle = (y0 + y1) // 2 - size // 2
        for index in range(count):
            x = first + index * VIA_PITCH
            box_nm(cell, cut_layer, x, middle, x + size, middle + size)

    # Lower plate reaches the ring's right side, where a stack joins them
    rx0, ry0, rx1, ry1 = (round(value * 1000) for value in ring_right)
    first_cut = routing.cut_rules(kit, "Via1")
    joint = (rx0, route_low - gap_nm - side_nm, max(rx1, rx0 + first_cut.size + 2 * max(first_cut.below, first_cut.above)),
             route_high + gap_nm + side_nm)
    if lower != "Metal1":
        routing.via_stack(cell, "Metal1", lower, *(value / 1000 for value in joint), kit=kit)
    box_nm(cell, lower, plate_left, joint[1], start, joint[3])
    routing.label(cell, lower, shield, start / 1000, joint[1] / 1000, end / 1000, joint[3] / 1000, kit=kit)

    spice = (f".subckt {name} {signal} {shield}\nXD1 {shield} {signal} dantenna w={LOAD_SIZE / 1000:g}u "
             f"l={LOAD_SIZE / 1000:g}u\n.ends {name}\n")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    rails = {signal: [(layer, um_box((end, route_low, stub_end, route_high)))],
             shield: [(lower, um_box((start, joint[1], end, joint[3])))]}
    shields = [{"net": shield, "route": {"net": signal, "layer": layer,
                                         "box": list(um_box((start, route_low, end, route_high)))},
                "below": [lower], "above": [upper],
                "sides": {"layer": layer, "gap": gap_nm / 1000, "width": side_nm / 1000}}]
    primitive = Primitive(name, cell, (round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)), rails, spice,
                          [ring], [signal, shield], shields)
    return write(primitive, build)
