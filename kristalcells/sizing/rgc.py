# ============================================================================
# rgc.py  Hand sizing of the current buffer kc_rgc and its bias
# ============================================================================

import dataclasses
import functools
import math
import os
import re
from pathlib import Path

import numpy as np

from .. import spice
from ..spice import SimulationError
from . import devices

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# Each MOS device as (model, total width um, length um, fingers), each npn13G2
# as its emitter count, each resistor as (model, width um, length um). The
# schematics cells/kc_rgc.spice, kc_sink.spice and kc_bias.spice hold the
# same values, which a test compares.
MOS = {
    "M2":  ("sg13_hv_pmos", 15.0, 1.0,  6),
    "MA":  ("sg13_hv_pmos", 40.0, 0.5,  8),
    "MB":  ("sg13_hv_pmos", 40.0, 0.5,  8),
    "MC":  ("sg13_hv_pmos", 8.0,  0.4,  2),
    "MS":  ("sg13_lv_nmos", 72.0, 1.0,  18),
    "MK":  ("sg13_lv_nmos", 8.0,  0.5,  4),
    "AN":  ("sg13_lv_nmos", 1.5,  9.0,  1),
    "AP":  ("sg13_lv_pmos", 1.0,  12.0, 1),
    "R0":  ("sg13_hv_nmos", 10.0, 1.0,  2),
    "PD2": ("sg13_hv_pmos", 2.5,  1.0,  1),
    "PC1": ("sg13_hv_pmos", 6.5,  0.5,  1),
    "PC2": ("sg13_hv_pmos", 1.3,  0.4,  1),
    "ND":  ("sg13_lv_nmos", 12.0, 1.0,  3),
    "NI":  ("sg13_lv_nmos", 15.0, 1.0,  15),
    "PB":  ("sg13_lv_pmos", 1.0,  1.0,  1),
}
NPN = {"Q1": 2, "Q2": 2, "Q3": 1, "QD1": 1, "QD2": 1}
RESISTORS = {
    "RM":   ("rppd",  10.0, 1.48),
    "RS":   ("rhigh", 0.5,  50.0),
}
START_SEGMENTS = 3

IBIAS     = 20e-6
THRESHOLD = 3e-6
Y_LEVEL   = 0.55
CPAD      = 200e-15
LINE_OHM  = 50.0

# Test frequencies of the input impedance in the architecture
FREQUENCIES = (10e6, 1e9, 2e9)

# Q2's base takes more than its junctions and stored charge at frequency, so its capacitance is read from
# an .ac run of the device at the top of the band.
INDUCTANCE_FREQUENCY = 1e9

# The detector pulse of the echo estimate: 100 uA, 300 ps FWHM
PULSE_A    = 100e-6
PULSE_FWHM = 300e-12

SETTLED    = 0.2e-3
ITERATIONS = 20


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner:        str
    currents_ua:   dict
    nodes_v:       dict
    npn:           dict
    zin_dc_ohm:    float
    inductance_nh: float
    zin_ohm:       dict
    reflection:    float
    echo_ua:       float
    headroom_v:    dict
    mirror_ns:     float
    cap_y_ff:      float
    sink_us:       dict
    offset_ua:     dict
    sigma_ua:      float
    power_mw:      float
    ro_kohm:       float
    gm_ms:         dict


# ----------------------------------------------------------------------------
# Device look-ups
# ----------------------------------------------------------------------------

def _sweep(corner_name, name, vds, vsb=0.0):
    model, w, l, ng = MOS[name]
    return devices.sweep(corner_name, model, round(w, 4), round(l, 4), int(ng), round(vds, 3), round(vsb, 3))


def _diode(corner_name, name, current):
    vgs = 1.0
    for _ in range(ITERATIONS):
        point = _sweep(corner_name, name, vgs).at_current(current)
        if abs(point.vgs - vgs) < SETTLED:
            return point
        vgs = point.vgs
    raise SimulationError(f"the diode {name} at {corner_name} did not settle in {ITERATIONS} iterations")


def _caps(corner_name, name, vgs, vds):
    model, w, l, ng = MOS[name]
    return devices.mos_caps(corner_name, model, w, l, ng, round(vgs, 3), round(vds, 3))


def saturation_voltage(point, vt, slope=1.3):
    """EKV estimate of Vdsat: 4 VT in weak inversion, Vgs - Vt + 2 VT in strong inversion."""
    return 2.0 * point.ids / (slope * point.gm) + 2.0 * vt


@functools.lru_cache(maxsize=None)
def resistance(corner_name, name):
    """Resistance of one resistor in ohm, with its body at the low end, at a small voltage."""
    model, w, l = RESISTORS[name]
    body = f"Va a 0 0.05\nXR a 0 0 {model} w={w:g}u l={l:g}u\n"
    control = "op\nlet resistance = -v(a)/i(va)\nprint resistance\n"
    text = spice.run(body, spice.corner(corner_name), control, name=f"resistor-{model}")
    return spice.values(text, ["resistance"])["resistance"]


def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def operating_point(corner_name):
    """Currents, node voltages and device points of kc_rgc with kc_bias at idle, THRESHOLD into X."""
    corner = spice.corner(corner_name)
    vdd25 = corner.params["vdd25"]
    start = START_SEGMENTS * resistance(corner_name, "RS")

    # Reference: IBIAS and the start-up current into the diode R0
    reference = IBIAS
    for _ in range(ITERATIONS):
        r0 = _diode(corner_name, "R0", reference)
        following = IBIAS + (vdd25 - r0.vgs) / start
        if abs(following - reference) < 1e-9:
            break
        reference = following
    else:
        raise SimulationError(f"the reference at {corner_name} did not settle")

    # Gate lines of M2 and of the sinks, and the diodes at the base of Q3
    pd2 = _diode(corner_name, "PD2", reference)
    nd = _diode(corner_name, "ND", reference)
    qd = devices.npn_point(corner_name, NPN["QD1"], reference, 0.75)
    vb3 = 2 * qd.vbe

    # The sinks hold their drain S at the amplifier's input voltage
    sp = _diode(corner_name, "PB", reference / MOS["NI"][3])
    amplifier_current = _sweep(corner_name, "AP", 0.4).at_voltage(sp.vgs).ids
    s = _sweep(corner_name, "AN", 0.5).at_current(amplifier_current).vgs
    sink = _sweep(corner_name, "MS", s).at_voltage(nd.vgs).ids

    # The loop: Q1 carries M2's current, Q2 the sink's less the threshold
    x, b2, c1 = 0.8, 1.6, 0.7
    cm = vdd25 - 1.0
    for _ in range(ITERATIONS):
        load = _sweep(corner_name, "M2", vdd25 - b2).at_voltage(pd2.vgs).ids
        q2_current = sink - THRESHOLD
        q2 = devices.npn_point(corner_name, NPN["Q2"], q2_current, cm - x)
        q1 = devices.npn_point(corner_name, NPN["Q1"], load - q2.ib, c1)
        q3 = devices.npn_point(corner_name, NPN["Q3"], load, b2 - c1)
        ma = _diode(corner_name, "MA", q2.ic)
        moved = (q1.vbe, q1.vbe + q2.vbe, vb3 - q3.vbe, vdd25 - ma.vgs)
        settled = max(abs(a - b) for a, b in zip(moved, (x, b2, c1, cm))) < SETTLED
        x, b2, c1, cm = moved
        if settled:
            break
    else:
        raise SimulationError(f"the buffer's loop at {corner_name} did not settle in {ITERATIONS} iterations")

    return {"vdd25": vdd25, "reference": reference, "sink": sink, "load": load, "amplifier": amplifier_current,
            "x": x, "b2": b2, "c1": c1, "cm": cm, "vb3": vb3, "s": s, "vgn": nd.vgs, "vb2": vdd25 - pd2.vgs,
            "Q1": q1, "Q2": q2, "Q3": q3, "QD": qd, "MA": ma, "PD2": pd2, "ND": nd}


# ----------------------------------------------------------------------------
# Input impedance and echo
# ----------------------------------------------------------------------------

def input_impedance(corner_name):
    """(DC Zin in ohm, inductance in H, Ro at Q2's base in ohm) of Rm and the regulated loop."""
    point = operating_point(corner_name)
    q1, q2, q3 = point["Q1"], point["Q2"], point["Q3"]
    vdd25 = point["vdd25"]
    m2 = _sweep(corner_name, "M2", vdd25 - point["b2"]).at_voltage(point["PD2"].vgs)
    # B2 is loaded by M2's drain, by the cascode Q3, whose output conductance its beta limits, and by
    # Q2's base, whose emitter sits on the held node X.
    ro = 1.0 / (m2.gds + q3.go * q3.gpi / q3.gm + q2.gpi)
    loop = 1.0 / (q2.gm * (1.0 + q1.gm * ro))
    inductance = capacitance_at_b2(corner_name) / (q1.gm * q2.gm)
    return resistance(corner_name, "RM") + loop, inductance, ro


def capacitance_at_b2(corner_name):
    """Capacitance at Q2's base in F: Q2's input at 1 GHz, Q3's collector and M2's drain."""
    point = operating_point(corner_name)
    q2, q3 = point["Q2"], point["Q3"]
    vdd25 = point["vdd25"]
    q2_input = devices.npn_input_capacitance(corner_name, NPN["Q2"], round(q2.vbe, 3),
                                             round(point["cm"] - point["x"], 2), INDUCTANCE_FREQUENCY)

    # Q2's collector moves against its base by gm,Q2 times the impedance of the mirror's diode, which
    # multiplies its base-collector capacitance.
    omega = 2 * math.pi * INDUCTANCE_FREQUENCY
    ma = point["MA"]
    diode = 1.0 / abs(ma.gm + 1j * omega * mirror_time_constant(corner_name) * ma.gm)
    miller = q2.cbc * q2.gm * diode

    m2_caps = _caps(corner_name, "M2", point["PD2"].vgs, vdd25 - point["b2"])
    return q2_input + miller + q3.cbc + q3.ccs + m2_caps["cjd"] + m2_caps["cgdol"] + m2_caps["cgd"]


def pad_impedance(zin_dc, inductance, frequency):
    omega = 2 * math.pi * frequency
    return 1.0 / (1.0 / (zin_dc + 1j * omega * inductance) + 1j * omega * CPAD)


def echo_peak(zin_dc, inductance):
    """Largest current that the reflection of a 100 uA pulse sends back, from the reflection coefficient of
    the pad impedance over the pulse's spectrum."""
    step, points = 5e-12, 4096
    time = (np.arange(points) - points // 2) * step
    sigma = PULSE_FWHM / (2 * math.sqrt(2 * math.log(2)))
    pulse = PULSE_A * np.exp(-0.5 * (time / sigma) ** 2)
    frequency = np.fft.rfftfreq(points, step)
    frequency[0] = 1.0
    impedance = np.array([pad_impedance(zin_dc, inductance, f) for f in frequency])
    reflection = (impedance - LINE_OHM) / (impedance + LINE_OHM)
    echo = np.fft.irfft(np.fft.rfft(pulse) * reflection, points)
    return float(echo.max())


# ----------------------------------------------------------------------------
# Headroom, capacitance and conductance
# ----------------------------------------------------------------------------

def headroom(corner_name):
    """Margin above saturation of each branch's device, in V."""
    point = operating_point(corner_name)
    corner = spice.corner(corner_name)
    vt, vdd25 = thermal_voltage(corner.temp), point["vdd25"]
    m2 = _sweep(corner_name, "M2", vdd25 - point["b2"]).at_voltage(point["PD2"].vgs)
    mc = _sweep(corner_name, "MC", point["cm"] - Y_LEVEL).at_current(point["Q2"].ic)
    ms = _sweep(corner_name, "MS", point["s"]).at_voltage(point["ND"].vgs)
    mk_y = _sweep(corner_name, "MK", Y_LEVEL - point["s"], point["s"]).at_current(point["sink"])
    mk_x = _sweep(corner_name, "MK", point["x"] - point["s"], point["s"]).at_current(point["sink"])
    gate = point["s"] + mk_y.vgs
    ap = _sweep(corner_name, "AP", spice.corner(corner_name).vdd - gate).at_current(point["amplifier"])
    return {
        "M2":      vdd25 - point["b2"] - saturation_voltage(m2, vt),
        "MC":      point["cm"] - Y_LEVEL - saturation_voltage(mc, vt),
        "MS":      point["s"] - saturation_voltage(ms, vt),
        "MK at Y": Y_LEVEL - point["s"] - saturation_voltage(mk_y, vt),
        "MK at X": point["x"] - point["s"] - saturation_voltage(mk_x, vt),
        "AP":      spice.corner(corner_name).vdd - gate - saturation_voltage(ap, vt),
    }


def worst_margin(margins):
    """The branch with the smallest margin above saturation."""
    return min(margins, key=margins.get)


def mirror_time_constant(corner_name):
    """Time constant of the mirror's gate node CM: its capacitance over MA's transconductance."""
    point = operating_point(corner_name)
    vdd25 = point["vdd25"]
    ma = point["MA"]
    ma_caps = _caps(corner_name, "MA", ma.vgs, ma.vgs)
    mb_caps = _caps(corner_name, "MB", ma.vgs, vdd25 - point["cm"])
    capacitance = ma_caps["cgg"] + mb_caps["cgg"] + ma_caps["cjd"] + point["Q2"].cbc + point["Q2"].ccs
    return capacitance / ma.gm


def capacitance_at_y(corner_name):
    """Capacitance at Y in F: the drains of MC and MK, and the node S behind MK, which follows Y by
    MK's gds over gm while the decoupled amplifier output holds MK's gate."""
    point = operating_point(corner_name)
    s = point["s"]
    mc = _sweep(corner_name, "MC", point["cm"] - Y_LEVEL).at_current(point["Q2"].ic)
    mk = _sweep(corner_name, "MK", Y_LEVEL - s, s).at_current(point["sink"])
    drains = [_caps(corner_name, "MC", mc.vgs, point["cm"] - Y_LEVEL),
              _caps(corner_name, "MK", mk.vgs, Y_LEVEL - s)]
    direct = sum(caps[name] for caps in drains for name in ("cjd", "cgdol", "cgd"))

    ms = _sweep(corner_name, "MS", s).at_voltage(point["ND"].vgs)
    ms_caps = _caps(corner_name, "MS", point["ND"].vgs, s)
    an_caps = _caps(corner_name, "AN", s, 0.5)
    node_s = ms_caps["cjd"] + ms_caps["cgdol"] + an_caps["cgg"] + mk.cgg
    return direct + node_s * mk.gds / mk.gm


def sink_conductance(corner_name, drain):
    """Output conductance of a sink with its drain at a voltage: the cascode's, divided by the amplifier's gain."""
    point = operating_point(corner_name)
    ms = _sweep(corner_name, "MS", point["s"]).at_voltage(point["ND"].vgs)
    mk = _sweep(corner_name, "MK", drain - point["s"], point["s"]).at_current(point["sink"])
    an = _sweep(corner_name, "AN", 0.5).at_current(point["amplifier"])
    ap = _sweep(corner_name, "AP", 0.4).at_current(point["amplifier"])
    gain = an.gm / (an.gds + ap.gds)
    return ms.gds * mk.gds / (mk.gm * (1.0 + gain))


# ----------------------------------------------------------------------------
# Offset, sigma and power
# ----------------------------------------------------------------------------

MISMATCH_FILES = {
    "sg13_lv_nmos": ("sg13g2_moslv_mismatch.lib", "sg13g2_lv_nmos"),
    "sg13_hv_pmos": ("sg13g2_moshv_mismatch.lib", "sg13g2_hv_pmos"),
}


def mismatch(model):
    """The kit's one-device mismatch terms: Vt in V um and the current factor in um, both over the root
    of the gate area, and the length in m, which does not shrink with area."""
    if model not in MISMATCH_FILES:
        raise SimulationError(f"no mismatch coefficients for {model}")
    name, prefix = MISMATCH_FILES[model]
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / name
    if not path.is_file():
        raise SimulationError(f"the kit's mismatch file {path} is missing")
    text = path.read_text()
    found = {}
    for term in ("delvto", "factuo", "dl"):
        key = f"{prefix}_{term}_mm"
        hits = re.findall(rf"(?im)^\s*\.param\s+{key}\s*=\s*({spice.NUMBER})\s*$", text)
        if len(hits) != 1:
            raise SimulationError(f"{path} sets {key} {len(hits)} times, not once")
        found[term] = float(hits[0])
    return found


def pair_sigma(name, point):
    """One-sigma current difference in A between two devices of this size at an operating point, such as
    MT against MS: the Vt term through gm, and the current factor and length terms in proportion."""
    model, w, l, _ = MOS[name]
    terms = mismatch(model)
    area = math.sqrt(w * l)
    vt = point.gm * terms["delvto"] / area
    factor = point.ids * terms["factuo"] / area
    length = point.ids * terms["dl"] / (l * 1e-6)
    return math.sqrt(2.0) * math.sqrt(vt ** 2 + factor ** 2 + length ** 2)


def offset_split(corner_name):
    """Parts of the buffer's systematic offset at Y, in A: positive where Y receives more than it should."""
    point = operating_point(corner_name)
    q1, q2 = point["Q1"], point["Q2"]
    # Y receives Q2's collector current, which is the emitter current less the base current. The emitter
    # current is the sink's less the threshold plus Q1's base current, which X supplies.
    base = q1.ib - q2.ib
    # MB's drain sits where the bias replica of MA and MC puts it, against MA's diode voltage. The
    # replica's sink XS2 has only VBC across it, so its current is found with its drain at VBC.
    vdd25 = point["vdd25"]
    r0 = _diode(corner_name, "R0", point["reference"])
    current, vbc = point["reference"], 0.4
    for _ in range(ITERATIONS):
        current = _sweep(corner_name, "R0", vbc).at_voltage(r0.vgs).ids
        pc1 = _diode(corner_name, "PC1", current)
        pc2 = _diode(corner_name, "PC2", current)
        moved = vdd25 - pc1.vgs - pc2.vgs
        if abs(moved - vbc) < SETTLED:
            break
        # Half steps, since XS2 near the edge of saturation makes the plain iteration swing
        vbc = 0.5 * (vbc + moved)
    else:
        raise SimulationError(f"the cascode bias at {corner_name} did not settle in {ITERATIONS} iterations")
    mc = _sweep(corner_name, "MC", point["cm"] - Y_LEVEL).at_current(q2.ic)
    mo = vbc + mc.vgs
    mb = _sweep(corner_name, "MB", vdd25 - mo).at_voltage(point["MA"].vgs)
    mirror = mb.ids - q2.ic
    sinks = -sink_conductance(corner_name, Y_LEVEL) * (Y_LEVEL - point["x"])
    return {"base currents": base, "mirror": mirror, "sinks": sinks, "total": base + mirror + sinks}


def random_sigma(corner_name):
    """One-sigma output current error at Y in A from the mismatch of MT against MS and of MA against MB."""
    point = operating_point(corner_name)
    vdd25 = point["vdd25"]
    ms = _sweep(corner_name, "MS", point["s"]).at_voltage(point["ND"].vgs)
    mb = _sweep(corner_name, "MB", vdd25 - point["cm"]).at_voltage(point["MA"].vgs)
    return math.hypot(pair_sigma("MS", ms), pair_sigma("MB", mb))


def power(corner_name):
    """Static power of kc_rgc with kc_bias in mW, IBIAS counted at VDD25."""
    point = operating_point(corner_name)
    corner = spice.corner(corner_name)
    reference = point["reference"]
    # The reference diode and six branches of the reference current from VDD25
    branches25 = 7 * reference + point["load"] + point["Q2"].ic + point["sink"]
    # On VDD12 the amplifiers' bias branch and the two amplifiers
    branches12 = reference / MOS["NI"][3] + 2 * point["amplifier"]
    return (point["vdd25"] * branches25 + corner.vdd * branches12) * 1e3


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

def predict(corner_name):
    point = operating_point(corner_name)
    zin_dc, inductance, ro = input_impedance(corner_name)
    impedances = {f: abs(pad_impedance(zin_dc, inductance, f)) for f in FREQUENCIES}
    worst = max(abs((z - LINE_OHM) / (z + LINE_OHM)) for z in impedances.values())
    q1, q2, q3 = point["Q1"], point["Q2"], point["Q3"]
    npn = {
        "Q1": {"vce": point["c1"], "vbc": point["x"] - point["c1"]},
        "Q2": {"vce": point["cm"] - point["x"], "vbc": point["b2"] - point["cm"]},
        "Q3": {"vce": point["b2"] - point["c1"], "vbc": point["vb3"] - point["b2"]},
    }
    return Prediction(
        corner=corner_name,
        currents_ua={"reference": point["reference"] * 1e6, "Q1": q1.ic * 1e6, "Q2": q2.ic * 1e6,
                     "sink": point["sink"] * 1e6, "amplifier": point["amplifier"] * 1e6},
        nodes_v={node: point[node] for node in ("x", "b2", "c1", "cm", "vb3", "s")},
        npn=npn,
        zin_dc_ohm=zin_dc,
        inductance_nh=inductance * 1e9,
        zin_ohm=impedances,
        reflection=worst,
        echo_ua=echo_peak(zin_dc, inductance) * 1e6,
        headroom_v=headroom(corner_name),
        mirror_ns=mirror_time_constant(corner_name) * 1e9,
        cap_y_ff=capacitance_at_y(corner_name) * 1e15,
        sink_us={"Y": sink_conductance(corner_name, Y_LEVEL) * 1e6,
                 "X": sink_conductance(corner_name, point["x"]) * 1e6},
        offset_ua={part: value * 1e6 for part, value in offset_split(corner_name).items()},
        sigma_ua=random_sigma(corner_name) * 1e6,
        power_mw=power(corner_name),
        ro_kohm=ro * 1e-3,
        gm_ms={"Q1": q1.gm * 1e3, "Q2": q2.gm * 1e3},
    )


def table(names=None):
    names = names or list(spice.corners())
    lines = [f"{'corner':13s} {'IQ1':>6s} {'IQ2':>6s} {'ZinDC':>6s} {'L':>5s} {'|Z|10M':>6s} {'|Z|1G':>6s} {'|Z|2G':>6s} "
             f"{'echo':>5s} {'VceQ1':>5s} {'VceQ2':>5s} {'VceQ3':>5s} {'VbcQ2':>6s} {'worst margin':>14s} "
             f"{'pole':>5s} {'CY':>5s} {'gY':>6s} {'gX':>6s} {'offset':>6s} {'sigma':>5s} {'power':>5s}",
             f"{'':13s} {'uA':>6s} {'uA':>6s} {'ohm':>6s} {'nH':>5s} {'ohm':>6s} {'ohm':>6s} {'ohm':>6s} "
             f"{'uA':>5s} {'V':>5s} {'V':>5s} {'V':>5s} {'V':>6s} {'V':>14s} "
             f"{'ns':>5s} {'fF':>5s} {'uS':>6s} {'uS':>6s} {'uA':>6s} {'uA':>5s} {'mW':>5s}"]
    for name in names:
        p = predict(name)
        worst = worst_margin(p.headroom_v)
        z = [p.zin_ohm[f] for f in FREQUENCIES]
        lines.append(f"{name:13s} {p.currents_ua['Q1']:6.1f} {p.currents_ua['Q2']:6.1f} {p.zin_dc_ohm:6.2f} "
                     f"{p.inductance_nh:5.2f} {z[0]:6.2f} {z[1]:6.2f} {z[2]:6.2f} {p.echo_ua:5.2f} "
                     f"{p.npn['Q1']['vce']:5.2f} {p.npn['Q2']['vce']:5.2f} {p.npn['Q3']['vce']:5.2f} "
                     f"{p.npn['Q2']['vbc']:+6.2f} {worst:>7s} {p.headroom_v[worst]:+6.3f} {p.mirror_ns:5.3f} "
                     f"{p.cap_y_ff:5.1f} {p.sink_us['Y']:6.3f} {p.sink_us['X']:6.3f} {p.offset_ua['total']:+6.3f} "
                     f"{p.sigma_ua:5.2f} {p.power_mw:5.2f}")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table())
