# ============================================================================
# test_benches.py  Comparator benches measured on behavioural stand-ins
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import spice, stress  # noqa: E402

BENCHES = ROOT / "benches" / "comparator"
VDD     = 1.2

# A measure that a bench lists in may_fail may find nothing, as signoff allows
with open(ROOT / "signoff" / "comparator.toml", "rb") as handle:
    MAY_FAIL = {bench["name"]: bench.get("may_fail", []) for bench in tomllib.load(handle)["bench"]}

# ----------------------------------------------------------------------------
# Stand-ins for kc_comparator
# ----------------------------------------------------------------------------

# Y is a 10 ohm resistor to VSS, so v(y) is 10 uV per uA of input and Y
# follows the input within 1 ps despite the bench's 100 fF. OUT
# follows a target through a conductance that may differ for rising and
# falling edges. These stand-ins exist only for the tests and are no design.
RIN   = 10
PORTS = ".subckt kc_comparator Y IREF OUT VDDF VDD12 VSS\nRin Y VSS 10\nRref IREF VDD12 100k\nRf VDDF VSS 3meg\n"


def stand_in(target, rise_ohm=2e3, fall_ohm=2e3, load_ohm=None):
    """A comparator whose OUT approaches the given target expression in v(y), v(vdd12) and time."""
    text = PORTS + f"Bt T VSS V = {target}\n"
    text += (f"Bo VSS OUT I = (v(T) - v(OUT)) * (v(T) > v(OUT) ? {1 / rise_ohm:g} : {1 / fall_ohm:g})\n"
             "Co OUT VSS 1f\n")
    if load_ohm:
        text += f"Rload VDD12 VSS {load_ohm:g}\n"
    return text + ".ends kc_comparator\n"


IDEAL      = stand_in("v(y) > 0 ? v(vdd12) : 0")
STUCK_LOW  = stand_in("0")
STUCK_HIGH = stand_in("v(vdd12)")
RUNT       = stand_in("v(y) > 0 ? 0.5*v(vdd12) : 0")


def run(bench, dut, tmp_path, parameters="", replace=None):
    """Runs a bench deck on a stand-in as signoff would, with vdd from the corner, and returns its output."""
    text = (BENCHES / f"{bench}.sp").read_text()
    if replace:
        assert replace[0] in text
        text = text.replace(*replace)
    lines = text.splitlines()
    deck = "\n".join([lines[0], f".param vdd={VDD:g}", parameters, dut, *lines[1:]]) + "\n"
    (tmp_path / "deck.sp").write_text(deck)
    init, environment = spice._environment()
    shutil.copy(init, tmp_path / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600,
                          env=environment)
    text = done.stdout + done.stderr
    allowed = [re.compile(rf"(?i)measure\s+{re.escape(name)}\s") for name in MAY_FAIL[bench]]
    checked = "\n".join(line for line in text.splitlines() if not any(pattern.search(line) for pattern in allowed))
    if done.returncode != 0 or spice.FAULTS.search(checked):
        raise spice.SimulationError(f"{bench}: {text[-400:]}")
    return text


def figure(text, name):
    return spice.values(text, [name])[name]


# ----------------------------------------------------------------------------
# Counting benches
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dut, missed", [(IDEAL, 0), (STUCK_LOW, 16), (STUCK_HIGH, 16), (RUNT, 16)])
def test_train_counts_full_swings_only(tmp_path, dut, missed):
    assert figure(run("train", dut, tmp_path), "missed") == missed


@pytest.mark.parametrize("peak, missed", [("3.2u", 0), ("2.9u", 16)])
def test_train_counts_pulses_just_above_the_trip_and_none_just_below(tmp_path, peak, missed):
    text = run("train", IDEAL, tmp_path, replace=(".param iref=1.7u cy=20f ithr=3u peak=5.8u", f".param iref=1.7u cy=20f ithr=3u peak={peak}"))
    assert figure(text, "missed") == missed


@pytest.mark.parametrize("dut, missed", [(IDEAL, 0), (STUCK_LOW, 8), (RUNT, 8)])
def test_recovery_counts_full_swings_only(tmp_path, dut, missed):
    assert figure(run("recovery", dut, tmp_path), "missed") == missed


SECOND_PULSE = stand_in("(v(y) > 0) || (time > 45n && time < 47n) ? v(vdd12) : 0")


@pytest.mark.parametrize("dut, extra", [(IDEAL, 0), (SECOND_PULSE, 2), (STUCK_LOW, 2), (STUCK_HIGH, 2)])
def test_settle_counts_every_edge_but_one_rise_and_one_fall(tmp_path, dut, extra):
    assert figure(run("settle", dut, tmp_path), "extra_edges") == extra


# ----------------------------------------------------------------------------
# Delay, offset, idle current, power and the single pulse
# ----------------------------------------------------------------------------

def test_delay_matches_the_hand_calculation_for_each_edge(tmp_path):
    # OUT charges 21 fF (20 fF of the bench and 1 fF of the stand-in) through 10 kohm when it rises and
    # 40 kohm when it falls, from the moment the input crosses the trip, so each delay is R C ln 2.
    dut = stand_in("v(y) > 0 ? v(vdd12) : 0", rise_ohm=10e3, fall_ohm=40e3)
    text = run("delay", dut, tmp_path)
    capacitance = 21e-15
    assert figure(text, "tpd_rise_ns") == pytest.approx(10e3 * capacitance * math.log(2) * 1e9, abs=0.01)
    assert figure(text, "tpd_fall_ns") == pytest.approx(40e3 * capacitance * math.log(2) * 1e9, abs=0.01)
    assert figure(text, "tpd_ns") == pytest.approx(figure(text, "tpd_fall_ns"))


def test_delay_takes_the_slower_edge_in_either_order(tmp_path):
    dut = stand_in("v(y) > 0 ? v(vdd12) : 0", rise_ohm=40e3, fall_ohm=10e3)
    text = run("delay", dut, tmp_path)
    assert figure(text, "tpd_rise_ns") > figure(text, "tpd_fall_ns")
    assert figure(text, "tpd_ns") == pytest.approx(figure(text, "tpd_rise_ns"))


def test_delay_of_an_output_that_never_switches_fails_the_row(tmp_path):
    text = run("delay", STUCK_LOW, tmp_path)
    assert figure(text, "tpd_rise_ns") > 9


@pytest.mark.parametrize("trip_ua", [0.2, -0.3])
def test_offset_reads_the_trip_with_its_sign(tmp_path, trip_ua):
    dut = stand_in(f"v(y) > {trip_ua * 1e-6 * RIN:g} ? v(vdd12) : 0")
    assert figure(run("offset", dut, tmp_path), "input_ua") == pytest.approx(trip_ua, abs=0.005)


def test_offset_without_a_trip_in_range_voids_the_run(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("offset", STUCK_LOW, tmp_path)


def test_wide_offset_reads_99_without_a_trip(tmp_path):
    assert figure(run("offset_wide", STUCK_LOW, tmp_path), "wide_ua") == 99


def test_wide_offset_reads_a_trip_far_out(tmp_path):
    dut = stand_in(f"v(y) > {25e-6 * RIN:g} ? v(vdd12) : 0")
    assert figure(run("offset_wide", dut, tmp_path), "wide_ua") == pytest.approx(25, abs=0.05)


def test_idle_reads_the_current_from_vddf(tmp_path):
    assert figure(run("idle", IDEAL, tmp_path), "follower_ua") == pytest.approx(VDD / 3e6 * 1e6, rel=1e-3)


def test_power_counts_vdd12_and_vddf(tmp_path):
    # Rload 12 kohm, Rref with IREF at its 1.7 uA, Rf 3 Mohm, and Y draws the threshold from VSS only
    dut = stand_in("v(y) > 0 ? v(vdd12) : 0", load_ohm=12e3)
    text = run("power", dut, tmp_path)
    expected = (VDD / 12e3 + 1.7e-6 + VDD / 3e6) * VDD * 1e3
    assert figure(text, "static_mw") == pytest.approx(expected, rel=0.02)
    assert figure(text, "out_idle_v") == pytest.approx(0, abs=1e-3)


def gaussian_charge_above(peak, threshold, fwhm):
    sigma = fwhm / (2 * math.sqrt(2 * math.log(2)))
    steps = 20000
    total, dt = 0.0, 8 * sigma / steps
    for index in range(steps):
        t = -4 * sigma + (index + 0.5) * dt
        total += max(peak * math.exp(-0.5 * (t / sigma) ** 2) - threshold, 0.0) * dt
    return total


def test_pulse_charge_matches_a_second_integration(tmp_path):
    text = run("pulse", IDEAL, tmp_path)
    assert figure(text, "charge_fc") == pytest.approx(gaussian_charge_above(5.8e-6, 3e-6, 300e-12) * 1e15, rel=0.01)
    assert figure(text, "detected") == 1
    assert figure(text, "pulse_delay_ns") == pytest.approx(2e3 * 21e-15 * math.log(2) * 1e9, abs=0.01)


@pytest.mark.parametrize("dut", [STUCK_LOW, RUNT, STUCK_HIGH])
def test_pulse_is_not_detected_without_a_full_swing(tmp_path, dut):
    assert figure(run("pulse", dut, tmp_path), "detected") == 0


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("train", "", tmp_path)


def test_garbled_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run("delay", PORTS + "Bt T VSS V = (((\n.ends kc_comparator\n", tmp_path)


# ----------------------------------------------------------------------------
# Headroom
# ----------------------------------------------------------------------------

def headroom_stand_in(gn, gp, mid=0.6, gain=15.0):
    """Core nodes at fixed levels, and MID that moves gain times as far as Y, the wrong way."""
    return (PORTS + f"Vgn GN VSS {gn}\nVgp GP VSS {gp}\nVnb NB VSS 0.5\n"
            f"Bmid MID VSS V = {mid} - {gain}*v(Y)\nBt T VSS V = 0\nCo OUT VSS 1f\nRo OUT VSS 1k\n.ends kc_comparator\n")


MODELS = ".lib cornerMOSlv.lib mos_tt"


def test_headroom_reads_the_gain_from_y_to_mid(tmp_path):
    text = run("headroom", headroom_stand_in(0.6, 0.6, gain=15.0), tmp_path, parameters=MODELS)
    assert figure(text, "gain") == pytest.approx(15.0, rel=1e-3)


@pytest.mark.parametrize("gn, gp, worst", [(1.16, 0.6, "pb_margin"), (0.6, 0.04, "ns_margin")])
def test_headroom_takes_the_smaller_of_the_stack_margins(tmp_path, gn, gp, worst):
    # GN 40 mV below VDD12 leaves PB short of saturation, and GP at 40 mV does the same to NS
    text = run("headroom", headroom_stand_in(gn, gp), tmp_path, parameters=MODELS)
    assert figure(text, worst) < 0
    assert figure(text, "margin_v") == pytest.approx(figure(text, worst))


def test_headroom_of_a_mid_near_a_rail_is_the_drain_rule(tmp_path):
    # Y sits 10 uV per uA above VSS, so MID stays at 0.2 V to within a millivolt
    text = run("headroom", headroom_stand_in(0.6, 0.6, mid=0.2, gain=15.0), tmp_path, parameters=MODELS)
    assert figure(text, "margin_v") == pytest.approx(0.2 - 0.25, abs=1e-3)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_stand_in(expression):
    """OUT follows an expression of time. XM holds VDD12 across its gate and source, for the post script."""
    return (PORTS + f"Bo OUT VSS V = {expression}\nXM VSS VDD12 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1\n"
            ".ends kc_comparator\n")


@pytest.mark.parametrize("expression, settle", [
    ("0", 0.0),
    ("(time > 1u) && (time < 2.4u) ? 1.2 : 0", 0.4),
    ("(time > 1u) ? 1.2 : 0", 2.0),
])
def test_startup_settling_after_iref(tmp_path, expression, settle):
    text = run("startup", startup_stand_in(expression), tmp_path,
               parameters=MODELS)
    assert figure(text, "settle_us") == pytest.approx(settle, abs=0.01)


def test_startup_raw_file_gives_the_gate_voltage_to_the_post_script(tmp_path):
    run("startup", startup_stand_in("0"), tmp_path, parameters=MODELS)
    deck = "* startup\nXdut y iref out vddf vdd 0 kc_comparator\n"
    ports, found = stress.devices(startup_stand_in("0"), "kc_comparator")
    best = stress.peaks(stress.read_raw(tmp_path / "stress.raw"), ports, found, *stress.instance(deck, "kc_comparator"))
    assert best["vgs_max_v"].volts == pytest.approx(VDD, abs=1e-3)
