# ============================================================================
# kc_comparator.py  Layout of the current comparator kc_comparator
# ============================================================================

import argparse
import sys
from pathlib import Path

from blocks.rows import Row, draw

NAME      = "kc_comparator"
PORTS     = ("Y", "IREF", "OUT", "VDDF", "VDD12", "VSS")
SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / f"{NAME}.spice"

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# ----------------------------------------------------------------------------
# Rows from bottom to top in each column
# ----------------------------------------------------------------------------

# The left column holds the input core with its replica and the reference
# mirrors, the right column the inverters, the decision and the outputs. Core
# and replica devices of one kind share a row, the replica at half the
# fingers. P1, PD and their replicas each sit in an n-well on their own
# source, so each takes a row of its own. A device with an odd finger count
# stands at a row's end, so that its neighbour can share its source strip.
PLAN = (
    Row("nbias",  "left",  NMOS, 0.5,  1.0,  "VSS",   ("MN", "NS", "TU", "NC", "NSR")),
    Row("pbias",  "left",  PMOS, 0.5,  1.0,  "VDD12", ("MR", "MP", "PB", "PBR")),
    Row("ncore",  "left",  NMOS, 0.26, 2.5,  "VSS",   ("N1", "ND", "NDR", "N1R")),
    Row("p1",     "left",  PMOS, 0.26, 2.5,  "Y",     ("P1",)),
    Row("pd",     "left",  PMOS, 0.26, 2.5,  "MID",   ("PD",)),
    Row("pdr",    "left",  PMOS, 0.26, 2.5,  "MIDR",  ("PDR",)),
    Row("p1r",    "left",  PMOS, 0.26, 2.5,  "YR",    ("P1R",)),
    Row("ntail",  "right", NMOS, 0.5,  1.0,  "VSS",   ("TL",)),
    Row("pair",   "right", NMOS, 0.26, 1.0,  "VSS",   ("NA", "NAR")),
    Row("ninv",   "right", NMOS, 0.26, 0.4,  "VSS",   ("N2R", "N2", "N3", "N3R")),
    Row("pinv",   "right", PMOS, 0.26, 0.4,  "VDD12", ("P2", "P2R", "P3R", "P3")),
    Row("pload",  "right", PMOS, 0.26, 0.5,  "VDD12", ("UL", "PL", "PM", "PC", "UM")),
    Row("npull",  "right", NMOS, 0.26, 0.25, "VSS",   ("UA", "UB")),
    Row("nout",   "right", NMOS, 0.13, 0.5,  "VSS",   ("I1N", "I2N")),
    Row("pout",   "right", PMOS, 0.13, 0.5,  "VDD12", ("I1P", "I2P", "UP")),
)

# Nets of the input loop and the decision, nearest the rows
CRITICAL = ("Y", "MID", "GN", "GP", "A", "AR", "D", "DR", "E", "F", "OUT")


def build(build=None):
    return draw(NAME, SCHEMATIC, PLAN, PORTS, first=CRITICAL, build=build)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws kc_comparator into build/gds.")
    parser.add_argument("--build", type=Path, default=None, help="build folder (default: the repository's build/)")
    arguments = parser.parse_args(argv)
    block, path = build(arguments.build)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    print(f"{NAME:22s} {x1 - x0:7.2f} x {y1 - y0:6.2f} um  {(x1 - x0) * (y1 - y0):8.1f} um2  {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
