# ============================================================================
# ring_open.py  Cuts the guard ring of kc_ptap_ring
# ============================================================================

# Deliberate test bug. It cuts a 5 nm slice across the Activ and the Metal1
# of the guard ring of build/gds/kc_ptap_ring.gds on the ring's left side and
# writes the GDS in place. The layout check must then report the ring open.
# It is run from the project root of a copy of the project.

import json
import sys
from pathlib import Path

import klayout.db as db

# Take kristalcells from the copy that this script runs in, not from the package that the venv installs
sys.path.insert(0, ".")

from kristalcells import pdk  # noqa: E402

NAME    = "kc_ptap_ring"
GDS     = Path("build/gds") / f"{NAME}.gds"
RING    = Path("build/manifest") / f"{NAME}.json"
SLICE   = 0.005
LAYERS  = ("Activ", "Metal1")


def main():
    ring = json.loads(RING.read_text())["rings"][0]
    (rx0, ry0, _, ry1), (ox0, _, _, _) = ring["region"], ring["outer"]

    # Ring flattened into the top cell
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.cell(NAME)
    cell.flatten(True)

    # Slice across the left side, on the grid
    middle = round((ry0 + ry1) / 2 / SLICE) * SLICE
    slice_box = db.Region(db.DBox(ox0 - 1, middle, rx0, middle + SLICE).to_itype(layout.dbu))

    # Cut and write in place
    for name in LAYERS:
        index = layout.layer(*pdk.layer(name))
        kept = db.Region(cell.begin_shapes_rec(index)) - slice_box
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    layout.write(str(GDS))
    print(f"ring_open: cut {', '.join(LAYERS)} of {GDS} at x {ox0:g} to {rx0:g} um, y {middle:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
