# ============================================================================
# kc_comparator.py  Layout of the current comparator kc_comparator
# ============================================================================

import argparse
import sys
from pathlib import Path

from kristalcells.block import Block
from kristalcells.primitives import mos_row
from kristalcells.primitives.rppd_string import rppd_string

NAME  = "kc_comparator"
PORTS = ("Y", "IREF", "OUT", "VDDF", "VDD12", "VSS")

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Rows from bottom to top
# ----------------------------------------------------------------------------

# Each row as (suffix, device, length, finger width, fingers per unit, pattern, {letter: (drain, gate, source)}, body)
STACK   = {"D": ("GN", "GN", "MID"), "N": ("VDDF", "GN", "Y")}
STACK_R = {"D": ("GNR", "GNR", "MIDR"), "N": ("VDD12", "GNR", "YR")}
MIRROR  = {"R": ("IREF", "IREF", "VDD12"), "B": ("GN", "IREF", "VDD12"), "C": ("GP", "IREF", "VDD12"),
           "D": ("GNR", "IREF", "VDD12"), "E": ("GPR", "IREF", "VDD12")}
TAIL    = {"B": ("NB", "NB", "VSS"), "F": ("T2", "NB", "VSS"), "G": ("T3", "NB", "VSS"),
           "H": ("T4", "NB", "VSS"), "K": ("T5", "NB", "VSS")}

# Each MOS row as (device, length, finger width, fingers per unit, pattern, {letter: (drain, gate, source)}, body),
# each resistor row as its segments (length, bottom net, top net)
ROWS = {
    "pd":      (PMOS, 0.5,  4.0,  2, "AAA",  {"A": ("GP", "GP", "MID")}, "MID"),
    "p1":      (PMOS, 0.5,  4.0,  1, "A",    {"A": ("VSS", "GP", "Y")}, "Y"),
    "stack":   (NMOS, 0.5,  4.0,  2, "DDDNDDD", STACK, "VSS"),
    "mirror":  (PMOS, 0.5,  0.5,  2, "CECBRDECE", MIRROR, "VDD12"),
    "stackr":  (NMOS, 0.5,  4.0,  2, "DDDNDDD", STACK_R, "VSS"),
    "p1r":     (PMOS, 0.5,  4.0,  1, "A",    {"A": ("VSS", "GPR", "YR")}, "YR"),
    "pdr":     (PMOS, 0.5,  4.0,  2, "AAA",  {"A": ("GPR", "GPR", "MIDR")}, "MIDR"),
    "gain":    (NMOS, 0.13, 1.0,  1, "AB",   {"A": ("GP", "Y", "VSS"), "B": ("GPR", "YR", "VSS")}, "VSS"),
    "damp":    [(8.35, "Y", "RD1"), (8.35, "RD2", "RD1"), (8.35, "RD2", "RD3"),
                (8.35, "RD4", "RD3"), (8.35, "RD4", "RD5"), (8.35, "YR", "RD5")],
    "tail":    (NMOS, 0.5,  0.5,  2, "FFGGHHKKBKKHHGGFF", TAIL, "VSS"),
    "bias":    [(12.5, "VDD12", "RB1"), (12.5, "RB2", "RB1"), (12.5, "RB2", "RB3"),
                (12.5, "RB4", "RB3"), (12.5, "RB4", "RB5"), (12.5, "NB", "RB5")],
    "s1":      (NMOS, 0.13, 0.8,  1, "AB",   {"A": ("S1B", "Y", "VSS"), "B": ("S1A", "YR", "VSS")}, "VSS"),
    "r1":      [(9.5, "VDD12", "S1A"), (9.5, "VDD12", "S1B")],
    "s2":      (NMOS, 0.13, 0.6,  1, "AB",   {"A": ("S2A", "S1A", "T2"), "B": ("S2B", "S1B", "T2")}, "VSS"),
    "r2":      [(7.5, "VDD12", "S2A"), (7.5, "VDD12", "S2B")],
    "s3":      (NMOS, 0.13, 1.0,  2, "AB",   {"A": ("S3A", "S2A", "T3"), "B": ("S3B", "S2B", "T3")}, "VSS"),
    "r3":      [(10.2, "VDD12", "S3A"), (10.2, "VDD12", "S3B")],
    "s4":      (NMOS, 0.13, 1.3,  1, "AB",   {"A": ("S4A", "S3A", "T4"), "B": ("S4B", "S3B", "T4")}, "VSS"),
    "r4":      [(12.5, "VDD12", "S4A"), (12.5, "VDD12", "S4B")],
    "s5":      (NMOS, 0.13, 0.5,  1, "AB",   {"A": ("M7", "S4B", "T5"), "B": ("DEC", "S4A", "T5")}, "VSS"),
    "p7":      (PMOS, 0.3,  1.3,  1, "AB",   {"A": ("M7", "M7", "VDD12"), "B": ("DEC", "M7", "VDD12")}, "VDD12"),
    "i1n":     (NMOS, 0.13, 0.4,  1, "A",    {"A": ("OUTB", "DEC", "VSS")}, "VSS"),
    "i1p":     (PMOS, 0.13, 0.8,  1, "A",    {"A": ("OUTB", "DEC", "VDD12")}, "VDD12"),
    "i2n":     (NMOS, 0.13, 1.05, 1, "A",    {"A": ("OUT", "OUTB", "VSS")}, "VSS"),
    "i2p":     (PMOS, 0.13, 1.05, 2, "A",    {"A": ("OUT", "OUTB", "VDD12")}, "VDD12"),
}


# Nodes inside the series strings, joined by Metal1 bridges
SERIES_NODES = ("RB1", "RB2", "RB3", "RB4", "RB5", "RD1", "RD2", "RD3", "RD4", "RD5")

# Nets on the decision path, nearest the rows
CRITICAL = ("S1A", "S1B", "S2A", "S2B", "S3A", "S3B", "S4A", "S4B", "DEC", "M7", "OUTB", "OUT", "GP", "Y", "GN")


def build(build=None):
    block = Block(NAME)
    for suffix, row in ROWS.items():
        name = f"{NAME}_{suffix}"
        if isinstance(row, list):
            internal = [net for net in SERIES_NODES if any(net in segment for segment in row)]
            primitive = rppd_string(name, row, device="rhigh", width=0.5, body="VSS", internal=internal, build=build)
        else:
            device, length, finger, fingers, pattern, devices, body = row
            primitive = mos_row(name, device=device, length=length, finger_width=finger, fingers=fingers,
                                pattern=pattern, devices=devices, body=body, build=build)
        block.stack(primitive)
    nets = sorted({net for placed in block.placed for net in placed.rails})
    block.route(nets, first=CRITICAL)
    for port in PORTS:
        block.label(port)
    return block, block.write(build)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws kc_comparator into build/gds.")
    parser.add_argument("--build", type=Path, default=None, help="build folder (default: the repository's build/)")
    arguments = parser.parse_args(argv)
    block, path = build(arguments.build)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"{NAME:22s} {x1 - x0:7.2f} x {y1 - y0:6.2f} um  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
