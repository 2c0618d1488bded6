# ============================================================================
# block.py  Rows of primitives joined by a Metal3 track channel
# ============================================================================

import dataclasses
from pathlib import Path

import gdstk

from . import pdk, routing
from .pcell import BUILD
from .pdk import ParameterError

# ----------------------------------------------------------------------------
# Dimensions in nm that are the block's own choice, not kit rules
# ----------------------------------------------------------------------------

ROW_GAP       = 2000   # between row outlines, the n-well space of wells on different nets (NW.b1) and some
CHANNEL_GAP   = 1000   # from the widest row to the first track
TRACK_WIDTH   = 300
TRACK_PITCH   = 1000   # a wide space, which halves the coupling between neighbouring tracks
TRACK_SPACE   = 600    # along a track, between the ends of two nets that share its x
RAIL_OVERLAP  = 300


@dataclasses.dataclass
class Placed:
    primitive: object
    origin:    tuple
    rails:     dict


@dataclasses.dataclass
class Track:
    net:    str
    x:      int
    bottom: int
    top:    int


def _nm(value):
    return int(round(value * 1000))


class Block:
    """Primitives stacked bottom to top, right-aligned, and a channel of vertical Metal3 tracks to their right.

    Every Metal2 rail of a row runs right into the channel, up to the track of its net, and a Via2 joins them.
    Nets whose rails span separate heights share a track's x."""

    def __init__(self, name, kit=pdk.KIT):
        pdk.check_kit(kit)
        self.name = name
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.placed = []
        self.tracks = {}
        self._top = 0

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def stack(self, primitive, gap=ROW_GAP):
        """Places a primitive above the last one, its right edge on the channel's side, x = 0."""
        x0, y0, x1, _ = (_nm(value) for value in primitive.bbox)
        bottom = self._top + (gap if self.placed else 0)
        origin = (-x1, bottom - y0)
        rails = primitive.place(self.cell, (origin[0] / 1000, origin[1] / 1000))
        self.placed.append(Placed(primitive, origin, rails))
        self._top = bottom + _nm(primitive.bbox[3]) - y0
        return self.placed[-1]

    # ------------------------------------------------------------------------
    # Channel
    # ------------------------------------------------------------------------

    def route(self, nets=None, first=()):
        """Draws the tracks and the rail extensions of every net found on two rails or more, or of the given nets.

        The nets in first take the columns nearest the rows, in their order, for the least wire."""
        spans = {}
        for placed in self.placed:
            for net, rails in placed.rails.items():
                for layer, box in rails:
                    if layer != "Metal2":
                        continue
                    spans.setdefault(net, []).append(tuple(_nm(value) for value in box))
        if nets is None:
            nets = [net for net, boxes in spans.items() if len(boxes) > 1]
        missing = [net for net in [*nets, *first] if net not in spans]
        if missing:
            raise ParameterError("nets", f"{', '.join(missing)} have no Metal2 rail in the block")
        start = CHANNEL_GAP

        # Shortest track of the Metal3 minimum area, in whole pairs of grid steps so that its middle is on grid
        step = 2 * pdk.grid_nm(self.kit)
        shortest = -(-routing.minimum_area("Metal3", self.kit) // (TRACK_WIDTH * step)) * step
        ranges = {}
        for net in nets:
            bottom, top = min(box[1] for box in spans[net]), max(box[3] for box in spans[net])
            if top - bottom < shortest:
                middle = pdk.snap_nm((bottom + top) // 2, self.kit)
                bottom, top = middle - shortest // 2, middle + shortest // 2
            ranges[net] = (bottom, top)

        # Each net takes the first column where it keeps the track space from every net already there
        order = [net for net in first if net in ranges]
        order += sorted((net for net in ranges if net not in first), key=lambda net: ranges[net])
        columns = []
        for net in order:
            bottom, top = ranges[net]
            for index, taken in enumerate(columns):
                if all(bottom >= other_top + TRACK_SPACE or top + TRACK_SPACE <= other_bottom
                       for other_bottom, other_top in taken):
                    taken.append((bottom, top))
                    break
            else:
                index = len(columns)
                columns.append([(bottom, top)])
            self.tracks[net] = Track(net, start + index * TRACK_PITCH + TRACK_WIDTH // 2, bottom, top)

        half = TRACK_WIDTH // 2
        via = pdk.rule("Vn_a", self.kit)
        for net in nets:
            track = self.tracks[net]
            self._box("Metal3", track.x - half, track.bottom, track.x + half, track.top)
            for x0, y0, x1, y1 in spans[net]:
                self._box("Metal2", x1 - RAIL_OVERLAP, y0, track.x + half, y1)
                middle = (y0 + y1) // 2
                self._box("Via2", track.x - via // 2, middle - via // 2, track.x + via // 2, middle + via // 2)
        return self.tracks

    def label(self, net):
        """Labels a port on its Metal3 track in the top cell."""
        if net not in self.tracks:
            raise ParameterError("net", f"{net} has no track to label")
        track = self.tracks[net]
        half = TRACK_WIDTH // 2
        routing.label(self.cell, "Metal3", net, (track.x - half) / 1000, track.bottom / 1000,
                      (track.x + half) / 1000, track.top / 1000, kit=self.kit)

    def _box(self, layer, x0, y0, x1, y1):
        routing.rectangle(self.cell, layer, x0 / 1000, y0 / 1000, x1 / 1000, y1 / 1000, kit=self.kit)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(self, build=None):
        """Writes build/gds/NAME.gds and returns its path."""
        folder = (Path(build) if build else BUILD) / "gds"
        folder.mkdir(parents=True, exist_ok=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        path = folder / f"{self.name}.gds"
        library.write_gds(str(path))
        return path
