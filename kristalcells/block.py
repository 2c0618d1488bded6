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
    column:    str = "left"
    reference: object = None


@dataclasses.dataclass
class Track:
    net:    str
    x:      int
    bottom: int
    top:    int


def _nm(value):
    return int(round(value * 1000))


COLUMNS = ("left", "right")


class Block:
    """Primitives in two columns of rows, stacked bottom to top, with a channel of vertical Metal3 tracks between.

    Rows of the left column are right-aligned on the channel, and every Metal2 rail runs right into it, up to the
    track of its net, where a Via2 joins them. Rows of the right column are left-aligned on the channel. Their
    rails rise to Metal4 at the row's edge and run left on Metal4 to the track, so that they never cross the
    left column's Metal2. Nets whose rails span separate heights share a track's x. A block with one column
    keeps the channel on its right."""

    def __init__(self, name, kit=pdk.KIT):
        pdk.check_kit(kit)
        self.name = name
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.placed = []
        self.tracks = {}
        self._tops = dict.fromkeys(COLUMNS, 0)
        self.channel = None

    # ------------------------------------------------------------------------
    # Placement
    # ------------------------------------------------------------------------

    def stack(self, primitive, gap=ROW_GAP, column="left"):
        """Places a primitive above the last one of its column, its edge on the channel's side.

        A left row has its right edge at x = 0. A right row has its left edge at x = 0 until route() moves it
        past the channel."""
        if column not in COLUMNS:
            raise ParameterError("column", f"'{column}' is no column; the columns are {', '.join(COLUMNS)}")
        if self.channel is not None:
            raise ParameterError("column", "the block is routed already, so no row can join it")
        x0, y0, x1, _ = (_nm(value) for value in primitive.bbox)
        below = [placed for placed in self.placed if placed.column == column]
        bottom = self._tops[column] + (gap if below else 0)
        origin = (-x1 if column == "left" else -x0, bottom - y0)
        rails = primitive.place(self.cell, (origin[0] / 1000, origin[1] / 1000))
        rails = {net: [(layer, tuple(_nm(value) for value in box)) for layer, box in boxes] for net, boxes in rails.items()}
        self.placed.append(Placed(primitive, origin, rails, column, self.cell.references[-1]))
        self._tops[column] = bottom + _nm(primitive.bbox[3]) - y0
        return self.placed[-1]

    def _shift(self, placed, dx):
        """Moves a placed row right by dx nm, with its rails."""
        placed.origin = (placed.origin[0] + dx, placed.origin[1])
        placed.reference.origin = (placed.origin[0] / 1000, placed.origin[1] / 1000)
        placed.rails = {net: [(layer, (x0 + dx, y0, x1 + dx, y1)) for layer, (x0, y0, x1, y1) in boxes]
                        for net, boxes in placed.rails.items()}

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
                    spans.setdefault(net, []).append((placed.column, box))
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
            bottom, top = min(box[1] for _, box in spans[net]), max(box[3] for _, box in spans[net])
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

        # Right rows move past the last column of tracks
        self.channel = (0, start + len(columns) * TRACK_PITCH + CHANNEL_GAP - TRACK_PITCH + TRACK_WIDTH)
        for placed in self.placed:
            if placed.column == "right":
                self._shift(placed, self.channel[1])
        spans = {net: [(column, (x0 + (self.channel[1] if column == "right" else 0), y0,
                                 x1 + (self.channel[1] if column == "right" else 0), y1))
                       for column, (x0, y0, x1, y1) in boxes] for net, boxes in spans.items()}

        half = TRACK_WIDTH // 2
        for net in nets:
            track = self.tracks[net]
            self._box("Metal3", track.x - half, track.bottom, track.x + half, track.top)
            for column, (x0, y0, x1, y1) in spans[net]:
                middle = (y0 + y1) // 2
                if column == "left":
                    self._box("Metal2", x1 - RAIL_OVERLAP, y0, track.x + half, y1)
                    self._cut("Via2", track.x, middle)
                else:
                    pad = self._rise(x0 + RAIL_OVERLAP, y0, y1)
                    self._box("Metal4", track.x - half, y0, pad, y1)
                    self._cut("Via3", track.x, middle)
        return self.tracks

    def _cut(self, layer, x, y):
        via = pdk.rule("Vn_a", self.kit)
        self._box(layer, x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    def _rise(self, x, y0, y1):
        """A Metal2 rail taken up to Metal4 at its left end: a Metal3 pad of the minimum area along the rail,
        with a Via2 and a Via3 at its middle. Returns the pad's right edge."""
        step = 2 * pdk.grid_nm(self.kit)
        length = -(-routing.minimum_area("Metal3", self.kit) // ((y1 - y0) * step)) * step
        self._box("Metal3", x, y0, x + length, y1)
        self._cut("Via2", x + length // 2, (y0 + y1) // 2)
        self._cut("Via3", x + length // 2, (y0 + y1) // 2)
        return x + length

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
