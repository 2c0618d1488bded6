# ============================================================================
# comparator.py  Hand sizing of the current comparator kc_comparator
# ============================================================================

import dataclasses
import math

from .. import spice
from . import devices

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

# Each device as (model, total width um, length um, fingers). The schematic
# cells/kc_comparator.spice holds the same values, which a test compares.
DEVICES = {}

# Reference current into IREF, the stack ratio ND/N1 = PD/P1, and the
# mirror multiples of P2 and P3 against the IREF diode MR.
IREF = 0.0
STACK_RATIO = 0


@dataclasses.dataclass(frozen=True)
class Prediction:
    corner:           str
    vdd:              float
    idle_ua:          float
    y_v:              float
    gn_v:             float
    gp_v:             float
    gn_headroom_v:    float
    gp_headroom_v:    float
    zin_open_kohm:    float
    loop_gain:        float
    zin_closed_kohm:  float
    swing_mv_per_ua:  float
    skew_mv:          float
    slope_n:          float
    offset_open_ua:   float
    tail_headroom_v:  dict


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE
