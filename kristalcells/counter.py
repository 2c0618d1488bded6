# ============================================================================
# counter.py  Pulse counter of the channel's train benches
# ============================================================================

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from .stress import StressError, read_raw

# ----------------------------------------------------------------------------
# Counting rules (architecture, section 4)
# ----------------------------------------------------------------------------

LOW      = 0.2       # of VDD12, OUT must have fallen below it since the edge before
HIGH     = 0.8       # of VDD12, OUT must rise above it
HOLD     = 100e-12   # and stay above it this long
BEFORE   = 0.3e-9    # an edge may come this long before its pulse arrives at the pad
AFTER    = 2e-9      # and this long after
FIRST    = 5e-9      # peak of the first pulse at the detector
PULSES   = 16


class CountError(RuntimeError):
    """A waveform or parameter that cannot be counted."""


@dataclasses.dataclass(frozen=True)
class Count:
    edges:   tuple
    matched: tuple
    missed:  int
    extra:   int


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def _check(time, volts):
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise CountError(f"the waveform has {time.size} times and {volts.size} values, not two equal rows of 2 or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise CountError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        raise CountError("the waveform's time does not rise at every point")
    return time, volts


def _crossing(time, volts, index, level):
    """Time where the segment from index - 1 to index crosses level, by linear interpolation."""
    t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def edges(time, volts, vdd, low=LOW, high=HIGH, hold=HOLD):
    """Times of OUT's full rising swings, each taken where OUT crosses VDD12/2 on its way up.

    A swing counts when OUT has been below low * vdd since the swing before, rises above high * vdd and
    stays above it for hold seconds. A runt, a sliver and a rise from an incomplete fall are not counted."""
    time, volts = _check(time, volts)
    if not vdd > 0:
        raise CountError(f"the supply {vdd!r} is not a positive voltage")
    low_level, high_level, middle = low * vdd, high * vdd, vdd / 2
    found = []
    armed = volts[0] < low_level
    index, count = 1, len(time)
    while index < count:
        if volts[index] < low_level:
            armed = True
        elif armed and volts[index] >= high_level and volts[index - 1] < high_level:
            start = _crossing(time, volts, index, high_level)
            below = np.nonzero(volts[index:] < high_level)[0]
            end = _crossing(time, volts, index + below[0], high_level) if below.size else float(time[-1])
            if end - start >= hold:
                # Midpoint crossing of this rise: the last upward crossing of VDD12/2 before the high level
                rising = next((step for step in range(index, 0, -1) if volts[step - 1] < middle <= volts[step]), None)
                found.append(_crossing(time, volts, rising, middle) if rising else float(time[index]))
                armed = False
            index += int(below[0]) if below.size else count
            continue
        index += 1
    return tuple(found)


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def arrivals(period, tline, pulses=PULSES, first=FIRST):
    """Times at which the pulses arrive at the pad."""
    if not period > 0 or not tline >= 0 or not isinstance(pulses, int) or pulses < 1:
        raise CountError(f"period {period!r}, line delay {tline!r} and {pulses!r} pulses cannot make a train")
    return tuple(first + tline + index * period for index in range(pulses))


def match(found, arriving, before=BEFORE, after=AFTER):
    """Matches edges to pulses in order. The k-th pulse takes the first edge not yet used that comes no
    earlier than before its arrival, if that edge comes no later than after it. Every edge left over is extra."""
    found = sorted(found)
    matched, position = [], 0
    for arrival in arriving:
        while position < len(found) and found[position] < arrival - before:
            position += 1
        if position < len(found) and found[position] <= arrival + after:
            matched.append(found[position])
            position += 1
        else:
            matched.append(None)
    missed = sum(edge is None for edge in matched)
    extra = len(found) - (len(arriving) - missed)
    return Count(tuple(found), tuple(matched), missed, extra)


def count(time, volts, vdd, period, tline, pulses=PULSES, first=FIRST):
    """Missed pulses and extra edges of one train.

    OUT must idle below the low level when the first window opens. An output that idles high, as an
    inverted one does, counts no pulse, and each of its edges is extra (design review, DR-4)."""
    time, volts = _check(time, volts)
    arriving = arrivals(period, tline, pulses, first)
    if time[-1] < arriving[-1] + AFTER:
        raise CountError(f"the waveform ends at {time[-1] * 1e9:.4g} ns, before the last window closes at "
                         f"{(arriving[-1] + AFTER) * 1e9:.4g} ns")
    found = edges(time, volts, vdd)
    opening = arriving[0] - BEFORE
    if time[0] > opening or np.interp(opening, time, volts) >= LOW * vdd:
        return Count(found, (None,) * len(arriving), len(arriving), len(found))
    return match(found, arriving)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def _environment(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise CountError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(value)
    except ValueError:
        raise CountError(f"SIGNOFF_{name.upper()} = {value!r} is no number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Counts OUT's edges against the pulses of a train bench.")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--raw", type=Path, default=folder / "train.raw", help="raw file of the transient")
    parser.add_argument("--node", default="out", help="output node")
    parser.add_argument("--pulses", type=int, default=PULSES, help="pulses in the train")
    parser.add_argument("--no-pulses", action="store_true", help="a run without pulses, where every edge is a false count")
    arguments = parser.parse_args(argv)
    try:
        vdd = _environment("vdd")
        vectors = read_raw(arguments.raw)
        key = f"v({arguments.node.lower()})"
        if "time" not in vectors or key not in vectors:
            raise CountError(f"{arguments.raw} holds no time and {key}")
        time, volts = vectors["time"], vectors[key]
        if arguments.no_pulses:
            print(f"false_counts = {len(edges(time, volts, vdd))}")
            return 0
        else:
            result = count(time, volts, vdd, _environment("period"), _environment("tline"), arguments.pulses)
    except (CountError, StressError) as error:
        print(f"counter: {error}", file=sys.stderr)
        return 2
    print(f"missed = {result.missed}")
    print(f"extra = {result.extra}")
    print(f"edges = {len(result.edges)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
