# ============================================================================
# mos_row.py  Interdigitated MOS row with dummies, rails and ring
# ============================================================================

import dataclasses

import gdstk

from .. import pcell, pdk
from ..pdk import ParameterError
from .guard_ring import draw_ring, ring_metal_sides
from .primitive import (RAIL_SPACE, RAIL_WIDTH, STRAP_WIDTH, Primitive, box_nm, check_name, device_shapes,
                        draw_rails, loaded, rail_via, read_terminals, write)

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


@dataclasses.dataclass(frozen=True)
class RowDevice:
    model:    str
    implant:  str | None
    well:     bool
    ring:     str
    thick:    bool = False


ROW_DEVICES = {
    "sg13_lv_nmos": RowDevice("sg13_lv_nmos", None,  False, "ptap"),
    "sg13_lv_pmos": RowDevice("sg13_lv_pmos", "pSD", True,  "ntap"),
    "sg13_hv_nmos": RowDevice("sg13_hv_nmos", None,  False, "ptap", thick=True),
    "sg13_hv_pmos": RowDevice("sg13_hv_pmos", "pSD", True,  "ntap", thick=True),
}

# ----------------------------------------------------------------------------
# Dimensions in nm that are the row's own choice, not kit rules
# ----------------------------------------------------------------------------

FIRST_RAIL_GAP   = 300   # from the row's diffusion or gate pads to the first rail
GATE_CONTACT_GAP = 230   # from the top of the source and drain strips to the gate contact
BRIDGE_GAP       = 300
RAIL_MARGIN      = 300

PARAMETER_NAMES = {"w": "finger_width", "l": "length", "ng": "fingers"}


@dataclasses.dataclass(frozen=True)
class Terminals:
    drain:  str
    gate:   str
    source: str


@dataclasses.dataclass
class Unit:
    letter:    str
    fingers:   int
    nets:      Terminals
    flipped:   bool = False

    def strips(self):
        """Nets of its source and drain strips from left to right."""
        first, second = (self.nets.drain, self.nets.source) if self.flipped else (self.nets.source, self.nets.drain)
        return [first if index % 2 == 0 else second for index in range(self.fingers + 1)]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def _terminals(letter, value):
    return read_terminals(Terminals, letter, value)


def _units(pattern, devices, fingers):
    if not isinstance(pattern, str) or not pattern.isalpha():
        raise ParameterError("pattern", f"{pattern!r} is not a string of device letters such as 'ABBA'")
    unknown = sorted(set(pattern) - set(devices))
    if unknown:
        raise ParameterError("pattern", f"the letters {', '.join(unknown)} name no device; the devices are {', '.join(sorted(devices))}")
    unused = sorted(set(devices) - set(pattern))
    if unused:
        raise ParameterError("devices", f"the devices {', '.join(unused)} are not in the pattern {pattern}")
    return [Unit(letter, fingers, devices[letter]) for letter in pattern]


def _ends(unit, flipped):
    first, second = (unit.nets.drain, unit.nets.source) if flipped else (unit.nets.source, unit.nets.drain)
    return first, first if unit.fingers % 2 == 0 else second


def _orient(units):
    """Flips units so that neighbours share a strip wherever they can, and returns the junctions that
    still break the diffusion. Among equal choices the one with fewer flipped units wins."""
    best = {flipped: ((0, int(flipped)), [flipped]) for flipped in (False, True)}
    for index in range(1, len(units)):
        options = {}
        for flipped in (False, True):
            left = _ends(units[index], flipped)[0]
            options[flipped] = min(
                (((breaks + (_ends(units[index - 1], previous)[1] != left), flips + int(flipped)), choice + [flipped])
                 for previous, ((breaks, flips), choice) in best.items()),
                key=lambda option: option[0])
        best = options
    _, choice = min(best.values(), key=lambda option: option[0])
    for unit, flipped in zip(units, choice):
        unit.flipped = flipped
    return [index for index in range(1, len(units)) if units[index - 1].strips()[-1] != units[index].strips()[0]]


def _check_breaks(units, breaks, fingers, pattern):
    for index in breaks:
        left, right = units[index - 1], units[index]
        shared = {left.nets.drain, left.nets.source} & {right.nets.drain, right.nets.source}
        if shared and fingers % 2:
            raise ParameterError("fingers", f"{fingers} is odd, and the pattern {pattern} can share the "
                                 f"{sorted(shared)[0]} strip between {left.letter} and {right.letter} only with an even finger count")


# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------

def mos_row(name, device="sg13_lv_nmos", length=0.13, finger_width=1.0, fingers=2, pattern="AB",
            devices=None, body="VSS", dummies=1, ring=True, rail_order=(), outer_body_rail=False, kit=pdk.KIT,
            build=None, cache=None):
    """A row of MOS fingers, one unit of `fingers` fingers for each pattern letter, with dummies at both ends.

    devices maps each pattern letter to its (drain, gate, source) nets. Every net gets a Metal2 rail. The body
    net ties the dummies, the ring and, for a PMOS row, the n-well. Without a ring the block ties the body:
    the substrate of an NMOS row, or the n-well that a PMOS row then draws."""
    pdk.check_kit(kit)
    check_name(name, "name")
    if device not in ROW_DEVICES:
        raise ParameterError("device", f"'{device}' is no row device; the row devices are {', '.join(ROW_DEVICES)}")
    kind = ROW_DEVICES[device]
    check_name(body, "body")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ParameterError("fingers", f"{fingers!r} is not a whole number of fingers of 1 or more")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise ParameterError("dummies", f"{dummies!r} is not a whole number of dummy fingers of 0 or more")
    if not devices:
        raise ParameterError("devices", "no device is given; map each pattern letter to (drain, gate, source)")
    devices = {letter: _terminals(letter, value) for letter, value in devices.items()}
    for letter in devices:
        if len(letter) != 1 or not letter.isalpha():
            raise ParameterError("devices", f"the key {letter!r} is not one letter")

    length_nm = pdk.check_grid(pdk.to_nm(length, "length"), "length", kit)
    finger_nm = pdk.check_grid(pdk.to_nm(finger_width, "finger_width"), "finger_width", kit)
    try:
        pcell.checked_parameters(device, {"w": f"{finger_nm}n", "l": f"{length_nm}n", "ng": "1"}, kit)
    except ParameterError as error:
        raise ParameterError(PARAMETER_NAMES.get(error.parameter, error.parameter),
                             str(error).split(": ", 1)[1]) from None

    units = _units(pattern, devices, fingers)
    breaks = _orient(units)
    _check_breaks(units, breaks, fingers, pattern)

    # Dummies share a strip with the row only where that strip is on the body net
    dummy = Terminals(body, body, body)
    row = []
    if dummies:
        row.append(Unit("dummy", dummies, dummy))
    row += units
    if dummies:
        row.append(Unit("dummy", dummies, dummy))
    islands, current = [], [row[0]]
    for left, right in zip(row, row[1:]):
        if left.strips()[-1] == right.strips()[0]:
            current.append(right)
        else:
            islands.append(current)
            current = [right]
    islands.append(current)

    if outer_body_rail and not ring:
        raise ParameterError("outer_body_rail", "an outer body rail is tied through the ring, and the row has none")
    strip_nets = {net for unit in units for net in (unit.nets.drain, unit.nets.source)} | {body}
    for net in rail_order:
        if net not in strip_nets:
            raise ParameterError("rail_order", f"{net} is no source, drain or body net of the row")

    cell = gdstk.Cell(name)
    drawing = _draw(cell, kind, islands, finger_nm, length_nm, body, ring, tuple(rail_order), outer_body_rail, kit,
                    cache)

    spice = _spice(name, device, devices, pattern, fingers, finger_nm, length_nm, body, drawing["ports"])
    (x0, y0), (x1, y1) = cell.bounding_box()
    primitive = Primitive(name, cell, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)), drawing["rails"],
                          spice, drawing["rings"], drawing["ports"])
    return write(primitive, build)


def _draw(cell, kind, islands, finger_nm, length_nm, body, ring, rail_order, outer_body_rail, kit, cache):
    requests = [(kind.model, {"w": f"{finger_nm * sum(unit.fingers for unit in island)}n", "l": f"{length_nm}n",
                              "ng": str(sum(unit.fingers for unit in island))}) for island in islands]
    device_cells = pcell.device_cells(requests, kit, cache)
    gap = pdk.rule("Act_b", kit)

    # Place the islands and read each one's strips and fingers from the PCell's own shapes
    strips, fingers, activ, dummy_runs, x = [], [], [], [], 0
    for island, device_cell in zip(islands, device_cells):
        source = loaded(device_cell)
        shapes = device_shapes(source, kit)
        offset = x - shapes["activ"][0]
        cell.add(gdstk.Reference(source, (offset / 1000, 0)))
        nets = [net for unit in island for net in unit.strips()[:-1]] + [island[-1].strips()[-1]]
        gates = [unit.nets.gate for unit in island for _ in range(unit.fingers)]
        dummy = [unit.letter == "dummy" for unit in island for _ in range(unit.fingers)]
        if len(shapes["strips"]) != len(nets) or len(shapes["fingers"]) != len(gates):
            raise pcell.PCellError(f"{device_cell.name} has {len(shapes['strips'])} strips and {len(shapes['fingers'])} fingers, "
                                   f"not the {len(nets)} and {len(gates)} that its parameters give")

        # Strips and fingers from left to right. A strip belongs to the dummies alone when both its neighbours are dummies.
        elements = []
        for index, ((x0, y0, x1, y1), net) in enumerate(zip(shapes["strips"], nets)):
            own = dummy[max(index - 1, 0)] and dummy[min(index, len(dummy) - 1)]
            strip = {"box": (x0 + offset, y0, x1 + offset, y1), "net": net, "dummy": own}
            strips.append(strip)
            elements.append(strip)
            if index < len(gates):
                fx0, fy0, fx1, fy1 = shapes["fingers"][index]
                finger = {"box": (fx0 + offset, fy0, fx1 + offset, fy1), "net": gates[index], "dummy": dummy[index],
                          "centre": (fx0 + fx1) // 2 + offset}
                fingers.append(finger)
                elements.append(finger)
        run = []
        for element in elements + [{"dummy": False}]:
            if element["dummy"]:
                run.append(element)
            elif run:
                dummy_runs.append(run)
                run = []

        a0, b0, a1, b1 = shapes["activ"]
        activ.append((x, b0, x + a1 - a0, b1))
        x += a1 - a0 + gap

    bottom = min(box[1] for box in activ + [strip["box"] for strip in strips])
    top = max(box[3] for box in activ + [strip["box"] for strip in strips])
    contact, poly_enclosure = pdk.rule("Cnt_a", kit), pdk.rule("Cnt_d", kit)
    metal_endcap = max(pdk.rule("M1_c", kit), pdk.rule("M1_c1", kit))
    half_strap = STRAP_WIDTH // 2

    # Poly head, contact and Metal1 pad over each finger
    contact_bottom = top + GATE_CONTACT_GAP
    pad_bottom, pad_top = contact_bottom - metal_endcap, contact_bottom + contact + metal_endcap
    for finger in fingers:
        x0, _, x1, y1 = finger["box"]
        centre = finger["centre"]
        half = max(contact // 2 + poly_enclosure, (x1 - x0) // 2)
        box_nm(cell, "GatPoly", x0, y1 - pdk.grid_nm(kit), x1, contact_bottom - poly_enclosure)
        box_nm(cell, "GatPoly", centre - half, contact_bottom - poly_enclosure, centre + half, contact_bottom + contact + poly_enclosure)
        box_nm(cell, "Cont", centre - contact // 2, contact_bottom, centre + contact // 2, contact_bottom + contact)
        box_nm(cell, "Metal1", centre - half_strap, pad_bottom, centre + half_strap, pad_top)

    # Dummy gate pads joined to the dummies' own strips at pad height
    for run in dummy_runs:
        bar_left = min(item["centre"] - half_strap if "centre" in item else item["box"][0] for item in run)
        bar_right = max(item["centre"] + half_strap if "centre" in item else item["box"][2] for item in run)
        box_nm(cell, "Metal1", bar_left, pad_bottom, bar_right, pad_top)
        for item in run:
            if "centre" not in item:
                x0, _, x1, y1 = item["box"]
                box_nm(cell, "Metal1", x0, y1, x1, pad_bottom)

    # Gate rails above the row, source and drain rails below, in order of first appearance
    gate_nets = list(dict.fromkeys(finger["net"] for finger in fingers if not finger["dummy"]))
    strip_nets = list(dict.fromkeys(strip["net"] for strip in strips if strip["net"] != body))
    if ring or any(strip["net"] == body for strip in strips):
        strip_nets.append(body)
    strip_nets.sort(key=lambda net: rail_order.index(net) if net in rail_order else len(rail_order))
    pitch = RAIL_WIDTH + RAIL_SPACE
    gate_rail = {net: pad_top + FIRST_RAIL_GAP + index * pitch for index, net in enumerate(gate_nets)}
    strip_rail = {net: bottom - FIRST_RAIL_GAP - RAIL_WIDTH - index * pitch for index, net in enumerate(strip_nets)}

    # A second body rail outside the last one gives the last drain rail a grounded neighbour too
    outer_rails = [(body, min(strip_rail.values()) - pitch)] if outer_body_rail else []

    def via1(centre_x, rail_bottom):
        rail_via(cell, centre_x, rail_bottom, kit)

    for finger in fingers:
        if not finger["dummy"]:
            rail = gate_rail[finger["net"]]
            box_nm(cell, "Metal1", finger["centre"] - half_strap, pad_top, finger["centre"] + half_strap, rail + RAIL_WIDTH)
            via1(finger["centre"], rail)
    for strip in strips:
        x0, y0, x1, _ = strip["box"]
        centre = (x0 + x1) // 2
        rail = strip_rail[strip["net"]]
        box_nm(cell, "Metal1", centre - half_strap, rail, centre + half_strap, y0)
        via1(centre, rail)

    # Nets that are gates and strips too get a Metal1 bridge from their lower rail to their upper one
    right = max(box[2] for box in activ)
    for net in [net for net in gate_nets if net in strip_rail]:
        centre = right + BRIDGE_GAP + half_strap
        box_nm(cell, "Metal1", centre - half_strap, strip_rail[net], centre + half_strap, gate_rail[net] + RAIL_WIDTH)
        via1(centre, strip_rail[net])
        via1(centre, gate_rail[net])
        right = centre + half_strap

    # Implant over the whole row
    if kind.implant:
        enclosure, gate_enclosure = pdk.rule("pSD_c", kit), pdk.rule("pSD_i", kit)
        box_nm(cell, kind.implant, activ[0][0] - enclosure, min(box[1] for box in activ) - gate_enclosure,
             activ[-1][2] + enclosure, max(box[3] for box in activ) + gate_enclosure)

    # Thick oxide over the row's diffusion and every gate head, a hv row's only
    thick = None
    if kind.thick:
        (x0, y0), (x1, y1) = cell.bounding_box()
        grow = max(pdk.rule("TGO_a", kit), pdk.rule("TGO_c", kit))
        thick = (pdk.snap_nm(x0 * 1000, kit) - grow, min(box[1] for box in activ) - grow,
                 pdk.snap_nm(x1 * 1000, kit) + grow, max(pad_top, contact_bottom + contact + poly_enclosure) + grow)
        box_nm(cell, "ThickGateOx", *thick)

    # Everything but the rails, whose ends follow the ring
    (x0, _), (x1, _) = cell.bounding_box()
    lowest = min([*strip_rail.values(), *(bottom for _, bottom in outer_rails)])
    highest = max(gate_rail.values()) + RAIL_WIDTH if gate_rail else pad_top
    content = (pdk.snap_nm(x0 * 1000, kit), lowest, pdk.snap_nm(x1 * 1000, kit), highest)

    rings, side_centres = [], []
    if ring:
        # The ring's implant keeps the kit's space from the row's gates (pSD.j), and its Metal1 the metal space.
        clearance = max(pdk.rule("pSD_j", kit) + pdk.rule("pSD_c1", kit), pdk.rule("M1_b", kit))
        region = (content[0] - clearance, content[1] - clearance, content[2] + clearance, content[3] + clearance)
        if thick:
            # The ring's diffusion keeps the space from thick oxide that TGO.b asks of Activ outside it
            space = pdk.rule("TGO_b", kit)
            region = (min(region[0], thick[0] - space), min(region[1], thick[1] - space),
                      max(region[2], thick[2] + space), max(region[3], thick[3] + space))
        drawn = draw_ring(cell, kind.ring, region, body, well=True, kit=kit)
        rings.append(drawn)
        rail_left, rail_right = round(drawn.outer[0] * 1000), round(drawn.outer[2] * 1000)
        side_centres = [round((box[0] + box[2]) / 2 * 1000) for _, box in ring_metal_sides(drawn, kit)[2:]]
    else:
        rail_left, rail_right = content[0] - RAIL_MARGIN, content[2] + RAIL_MARGIN
        if kind.well:
            grow = pdk.rule("NW_c", kit)
            box_nm(cell, "NWell", content[0] - grow, min(box[1] for box in activ) - grow,
                 content[2] + grow, max(box[3] for box in activ) + grow)

    ports = list(dict.fromkeys([*gate_nets, *strip_nets]))
    rails = draw_rails(cell, [*strip_rail.items(), *outer_rails, *gate_rail.items()], rail_left, rail_right, ports, kit)
    for centre in side_centres:
        for rail in [strip_rail[body], *(bottom for _, bottom in outer_rails)]:
            via1(centre, rail)
    return {"rails": rails, "rings": rings, "ports": ports}


def _spice(name, device, devices, pattern, fingers, finger_nm, length_nm, body, ports):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for letter, nets in sorted(devices.items()):
        count = pattern.count(letter) * fingers
        lines.append(f"XM{letter} {nets.drain} {nets.gate} {nets.source} {body} {device} "
                     f"w={finger_nm * count / 1000:g}u l={length_nm / 1000:g}u ng={count}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
