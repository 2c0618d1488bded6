# ============================================================================
# test_counter.py  Pulse counter against drawn output waveforms
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import counter  # noqa: E402

VDD    = 1.14
PERIOD = 2e-9
TLINE  = 0.5e-9
STEP   = 1e-12
EDGE   = 50e-12
STOP   = counter.FIRST + TLINE + 16 * PERIOD + 3e-9

# ----------------------------------------------------------------------------
# Drawn waveforms
# ----------------------------------------------------------------------------


def arrival(index):
    return counter.FIRST + TLINE + index * PERIOD


def wave(pulses, stop=STOP, idle=0.0):
    """OUT with a trapezoid for each (mid-rise time, width above the top, top, bottom after), over idle."""
    time = np.arange(0.0, stop, STEP)
    volts = np.full_like(time, idle)
    for start, width, top, bottom in sorted(pulses):
        rise = (time >= start - EDGE / 2) & (time < start + EDGE / 2)
        volts[rise] = bottom_of(volts, rise) + (top - bottom_of(volts, rise)) * (time[rise] - start + EDGE / 2) / EDGE
        flat = (time >= start + EDGE / 2) & (time < start + EDGE / 2 + width)
        volts[flat] = top
        end = start + EDGE / 2 + width
        fall = (time >= end) & (time < end + EDGE)
        volts[fall] = top + (bottom - top) * (time[fall] - end) / EDGE
        volts[time >= end + EDGE] = bottom
    return time, volts


def bottom_of(volts, rise):
    first = np.argmax(rise)
    return volts[first - 1] if first else volts[0]


def train(latency=1e-9, width=0.6e-9, skip=(), double=(), top=VDD, bottom=0.0):
    pulses = []
    for index in range(16):
        if index in skip:
            continue
        pulses.append((arrival(index) + latency, width, top, bottom))
        if index in double:
            pulses.append((arrival(index) + latency + 0.9e-9, width / 2, top, bottom))
    return wave(pulses)


def counted(time, volts, vdd=VDD):
    return counter.count(time, volts, vdd, PERIOD, TLINE)


# ----------------------------------------------------------------------------
# Trains
# ----------------------------------------------------------------------------

def test_clean_train_counts_every_pulse():
    result = counted(*train())
    assert (result.missed, result.extra) == (0, 0)
    assert len(result.edges) == 16


def test_latency_above_the_window_misses_and_adds():
    # Each edge falls into the next pulse's window, so the first pulse is missed and the last edge is extra
    result = counted(*train(latency=PERIOD + 0.4e-9))
    assert (result.missed, result.extra) == (1, 1)


def test_dropped_edge_is_missed():
    result = counted(*train(skip=(6,)))
    assert (result.missed, result.extra) == (1, 0)


def test_doubled_edge_is_extra():
    result = counted(*train(double=(9,)))
    assert (result.missed, result.extra) == (0, 1)


def test_output_still_high_at_the_next_arrival_counts_when_it_falls_before_its_edge():
    # Pulse 4 leaves OUT high until 0.2 ns after pulse 5 arrives, and OUT falls before pulse 5's edge
    pulses = [(arrival(index) + 1e-9, 1.1e-9 if index == 4 else 0.4e-9, VDD, 0.0) for index in range(16)]
    result = counted(*wave(pulses))
    assert (result.missed, result.extra) == (0, 0)


def test_inverted_output_counts_nothing():
    # Each rising edge ends a pulse of the inverted output 1.65 ns after the arrival, inside its window
    time, volts = train()
    result = counted(time, VDD - volts)
    assert (result.missed, result.extra) == (16, 16)


def test_runt_is_no_count():
    pulses = [(arrival(index) + 1e-9, 0.6e-9, 0.62 if index == 3 else VDD, 0.0) for index in range(16)]
    result = counted(*wave(pulses))
    assert (result.missed, result.extra) == (1, 0)


def test_incomplete_fall_is_no_count():
    # OUT falls to only 0.5 V after pulse 4, so pulse 5 rises from there and is not counted
    pulses = [(arrival(index) + 1e-9, 0.6e-9, VDD, 0.5 if index == 4 else 0.0) for index in range(16)]
    result = counted(*wave(pulses))
    assert (result.missed, result.extra) == (1, 0)


# ----------------------------------------------------------------------------
# Limits, a step each side
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("latency, missed", [(counter.AFTER - 2e-12, 0), (counter.AFTER + 2e-12, 1)])
def test_late_limit(latency, missed):
    pulses = [(arrival(index) + (latency if index == 15 else 1e-9), 0.4e-9, VDD, 0.0) for index in range(16)]
    assert counted(*wave(pulses)).missed == missed


@pytest.mark.parametrize("latency, missed", [(-counter.BEFORE + 2e-12, 0), (-counter.BEFORE - 2e-12, 1)])
def test_early_limit(latency, missed):
    pulses = [(arrival(index) + (latency if index == 7 else 1e-9), 0.4e-9, VDD, 0.0) for index in range(16)]
    result = counted(*wave(pulses))
    assert result.missed == missed


# OUT stays above the high level for the flat top and the upper fifth of each 50 ps ramp
ABOVE_RAMPS = 2 * (1 - counter.HIGH) * EDGE


@pytest.mark.parametrize("width, missed", [(counter.HOLD - ABOVE_RAMPS - 3e-12, 1), (counter.HOLD - ABOVE_RAMPS + 3e-12, 0)])
def test_hold_limit(width, missed):
    pulses = [(arrival(index) + 1e-9, width if index == 2 else 0.4e-9, VDD, 0.0) for index in range(16)]
    assert counted(*wave(pulses)).missed == missed


@pytest.mark.parametrize("floor, missed", [(counter.LOW * VDD + 2e-3, 1), (counter.LOW * VDD - 2e-3, 0)])
def test_low_limit(floor, missed):
    pulses = [(arrival(index) + 1e-9, 0.4e-9, VDD, floor if index == 10 else 0.0) for index in range(16)]
    assert counted(*wave(pulses)).missed == missed


@pytest.mark.parametrize("top, missed", [(counter.HIGH * VDD - 2e-3, 1), (counter.HIGH * VDD + 2e-3, 0)])
def test_high_limit(top, missed):
    pulses = [(arrival(index) + 1e-9, 0.4e-9, top if index == 12 else VDD, 0.0) for index in range(16)]
    assert counted(*wave(pulses)).missed == missed


def test_edge_time_is_the_midpoint_crossing():
    time, volts = wave([(10e-9, 0.4e-9, VDD, 0.0)])
    edge, = counter.edges(time, volts, VDD)
    assert edge == pytest.approx(10e-9, abs=2e-12)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["reversed", "nan", "short", "unequal"])
def test_garbled_waveform_fails(garble):
    time, volts = train()
    if garble == "reversed":
        time = time[::-1].copy()
    elif garble == "nan":
        volts = volts.copy()
        volts[500] = np.nan
    elif garble == "short":
        time, volts = time[:1], volts[:1]
    else:
        volts = volts[:-1]
    with pytest.raises(counter.CountError):
        counted(time, volts)


def test_waveform_that_ends_early_fails():
    time, volts = train()
    keep = time < arrival(15) + 1e-9
    with pytest.raises(counter.CountError, match="ends"):
        counted(time[keep], volts[keep])


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_fails(vdd):
    with pytest.raises(counter.CountError):
        counted(*train(), vdd=vdd)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * counter test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, vectors=None, environment=None):
    if vectors is not None:
        ascii_raw(tmp_path / "train.raw", vectors)
    variables = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_PERIOD": str(PERIOD),
                 "SIGNOFF_TLINE": str(TLINE), **(environment or {})}
    variables = {key: value for key, value in variables.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "kristalcells.counter"], cwd=ROOT, env=variables,
                          capture_output=True, text=True)


def decimated():
    time, volts = train(skip=(3,))
    keep = slice(None, None, 5)
    return {"time": time[keep], "v(out)": volts[keep]}


def test_command_prints_the_figures(tmp_path):
    result = run(tmp_path, decimated())
    assert result.returncode == 0, result.stderr
    assert "missed = 1" in result.stdout and "extra = 0" in result.stdout


def test_command_without_raw_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 2 and "no raw file" in result.stderr


def test_command_without_out_fails(tmp_path):
    vectors = decimated()
    vectors["v(other)"] = vectors.pop("v(out)")
    result = run(tmp_path, vectors)
    assert result.returncode == 2 and "v(out)" in result.stderr


def test_command_without_period_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_PERIOD"}
    vectors = decimated()
    ascii_raw(tmp_path / "train.raw", vectors)
    environment.update({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD), "SIGNOFF_TLINE": str(TLINE)})
    result = subprocess.run([sys.executable, "-m", "kristalcells.counter"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_PERIOD" in result.stderr


# ----------------------------------------------------------------------------
# A simulated waveform, counted a second way
# ----------------------------------------------------------------------------

CASE = ROOT / "tests" / "cases" / "counter" / "train8_fast_hot.txt"


def test_simulated_train_agrees_with_a_crossing_count():
    # fast_hot corner, where VDD12 is 1.26 V. The second count takes every rising crossing of VDD12/2 and
    # the crossing's place in its window, with no rule on levels or widths.
    time, volts = np.loadtxt(CASE, unpack=True)
    vdd = 1.26
    result = counter.count(time, volts, vdd, PERIOD, TLINE)
    above = volts >= vdd / 2
    rising = np.nonzero(~above[:-1] & above[1:])[0] + 1
    crossings = time[rising]
    inside = [any(arrival(index) - counter.BEFORE <= edge <= arrival(index) + counter.AFTER for edge in crossings)
              for index in range(16)]
    assert len(crossings) == len(result.edges) == 16
    assert result.missed == 16 - sum(inside) == 0
    assert np.allclose(crossings, result.edges, atol=2 * np.diff(time).max())
