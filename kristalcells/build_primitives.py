# ============================================================================
# build_primitives.py  Test cells of the primitives for sign-off
# ============================================================================

import argparse
import sys
from pathlib import Path

import gdstk

from . import pcell, pdk, routing
from .primitives import guard_ring, mos_row
from .primitives.mos_pair import mos_mirror, mos_pair
from .primitives.npn_array import npn_array
from .primitives.rppd_string import rppd_string
from .primitives.shielded_route import shielded_route
from .primitives.guard_ring import ring_metal_sides
from .primitives.primitive import Primitive, device_shapes, loaded, um_box, write

# signoff's analog LVS refuses a schematic without a device, so each ring's test cell holds one.
DEVICE = {"w": "1u", "l": "0.5u", "ng": "1"}


def ring_around_device(name, kind, device, net, build=None):
    """A guard_ring around one kit MOS, whose drain, gate and source are labelled on Metal1."""
    device_cell = pcell.device_cell(device, DEVICE)
    source = loaded(device_cell)
    shapes = device_shapes(source)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(source))

    # Gate contact above the diffusion, a contact space (Cnt.e) and a Metal1 space (M1.b) away
    (x0, _, x1, y1), = shapes["fingers"]
    centre = (x0 + x1) // 2
    side = pdk.rule("Cnt_a") + 2 * pdk.rule("Cnt_d")
    bottom = shapes["activ"][3] + max(pdk.rule("Cnt_e") + pdk.rule("Cnt_d"), pdk.rule("M1_b")) + pdk.grid_nm()
    routing.rectangle(cell, "GatPoly", x0 / 1000, (y1 - pdk.grid_nm()) / 1000, x1 / 1000, bottom / 1000)
    pad = routing.via_stack(cell, "GatPoly", "Metal1", (centre - side // 2) / 1000, bottom / 1000,
                            (centre + side // 2) / 1000, (bottom + side) / 1000)["Metal1"]

    ports = {"D": shapes["strips"][1], "G": tuple(round(value * 1000) for value in pad), "S": shapes["strips"][0]}
    rails = {}
    for port, box in ports.items():
        routing.label(cell, "Metal1", port, *(value / 1000 for value in box))
        rails[port] = [("Metal1", um_box(box))]

    # The ring keeps the implant space from the gate (pSD.j) that a mos_row keeps
    (left, lower), (right, upper) = cell.bounding_box()
    clearance = pdk.rule("pSD_j") + pdk.rule("pSD_c1")
    region = tuple(round(value, 3) for value in (left - clearance / 1000, lower - clearance / 1000,
                                                  right + clearance / 1000, upper + clearance / 1000))
    ring = guard_ring(f"{name}_ring", region, net=net, kind=kind, build=build)
    cell.add(gdstk.Reference(ring.cell))
    sides = ring_metal_sides(ring.rings[0])
    routing.label(cell, "Metal1", net, *sides[0][1])
    rails[net] = sides

    spice = (f".subckt {name} D G S {net}\nXM1 D G S {net} {device} w={DEVICE['w']} l={DEVICE['l']} ng={DEVICE['ng']}\n"
             f".ends {name}\n")
    (bx0, by0), (bx1, by1) = cell.bounding_box()
    primitive = Primitive(name, cell, (round(bx0, 3), round(by0, 3), round(bx1, 3), round(by1, 3)), rails, spice,
                          list(ring.rings), ["D", "G", "S", net])
    return write(primitive, build)


MIRROR  = {"A": ("IN", "IN", "VSS"), "B": ("OUT", "IN", "VSS")}
MATCHED = {"A": ("C", "B", "EA"), "B": ("C", "B", "EB"), "C": ("C", "B", "EC")}
RATIO   = {"A": ("CA", "B", "EA"), "B": ("CB", "B", "EB")}

# Each test cell, as the keyword arguments of its primitive
TEST_CELLS = {
    "kc_nmos_pair_abba":      (mos_pair, dict(device="sg13_lv_nmos", length=0.5, finger_width=1.0, fingers=2,
                                              pattern="ABBA", body="VSS")),
    "kc_nmos_mirror_abba":    (mos_row, dict(device="sg13_lv_nmos", length=1.0, finger_width=0.5, fingers=1,
                                             pattern="ABBA", devices=MIRROR, body="VSS")),
    "kc_pmos_pair_abab":      (mos_pair, dict(device="sg13_lv_pmos", length=0.13, finger_width=2.0, fingers=2,
                                              pattern="ABAB", body="VDD")),
    "kc_pmos_pair_tied":      (mos_pair, dict(device="sg13_lv_pmos", length=0.3, finger_width=0.75, fingers=2,
                                              pattern="ABBA", body="S")),
    "kc_hv_nmos_pair_abba":   (mos_pair, dict(device="sg13_hv_nmos", length=0.45, finger_width=1.0, fingers=2,
                                              pattern="ABBA", body="VSS")),
    "kc_hv_pmos_pair_abab":   (mos_pair, dict(device="sg13_hv_pmos", length=0.5, finger_width=2.0, fingers=2,
                                              pattern="ABAB", body="VDD")),
    "kc_nmos_mirror_1to4":    (mos_mirror, dict(device="sg13_lv_nmos", length=1.0, finger_width=0.5, fingers=2,
                                                ratio=(1, 4))),
    "kc_hv_pmos_mirror_2to3": (mos_mirror, dict(device="sg13_hv_pmos", length=1.0, finger_width=1.0, fingers=2,
                                                ratio=(2, 3))),
    "kc_rhigh_loads":      (rppd_string, dict(segments=[(9.5, "VDD", "OUTA"), (9.5, "VDD", "OUTB")], device="rhigh",
                                              width=0.5, body="VSS")),
    "kc_rhigh_series":     (rppd_string, dict(segments=[(4.0, "A", "N1"), (4.0, "N2", "N1"), (4.0, "N2", "B")],
                                              device="rhigh", width=1.0, body="VSS", internal=("N1", "N2"))),
    "kc_rppd_series":      (rppd_string, dict(segments=[(2.0, "A", "N1"), (2.0, "N2", "N1"), (2.0, "N2", "B")],
                                              device="rppd", width=0.5, body="VSS", internal=("N1", "N2"))),
    "kc_rppd_parallel":    (rppd_string, dict(segments=[(6.0, "A", "B"), (6.0, "A", "B")], device="rppd",
                                              width=1.0, body="VSS")),
    "kc_npn_array_single": (npn_array, dict(devices=MATCHED, emitters=1, body="VSS")),
    "kc_npn_array_multi":  (npn_array, dict(devices=RATIO, emitters={"A": 4, "B": 1}, body="VSS")),
    "kc_shield_m3":        (shielded_route, dict(length=20.0, layer="Metal3")),
    "kc_shield_m2_wide":   (shielded_route, dict(length=40.0, layer="Metal2", width=0.5, gap=0.5, side_width=0.5)),
    "kc_ptap_ring":        (ring_around_device, dict(kind="ptap", device="sg13_lv_nmos", net="VSS")),
    "kc_ntap_ring":        (ring_around_device, dict(kind="ntap", device="sg13_lv_pmos", net="VDD")),
}


def build(names=None, build_folder=None):
    """Draws the test cells and returns {name: Primitive}."""
    made = {}
    for name in names or TEST_CELLS:
        if name not in TEST_CELLS:
            raise SystemExit(f"build_primitives: no test cell {name}; the cells are {', '.join(TEST_CELLS)}")
        primitive, arguments = TEST_CELLS[name]
        made[name] = primitive(name, **arguments, build=build_folder)
    return made


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the primitives' test cells into build/.")
    parser.add_argument("cells", nargs="*", help="test cells to draw (default: all)")
    parser.add_argument("--build", type=Path, default=None, help="build folder (default: the repository's build/)")
    arguments = parser.parse_args(argv)
    for name, primitive in build(arguments.cells, arguments.build).items():
        x0, y0, x1, y1 = primitive.bbox
        print(f"{name:22s} {x1 - x0:7.2f} x {y1 - y0:6.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
