# ============================================================================
# mos_pair.py  Interdigitated MOS pair and common-centroid mirror
# ============================================================================

from .. import pdk
from ..pdk import ParameterError
from .mos_row import ROW_DEVICES, mos_row
from .primitive import check_name

PAIR_PATTERNS = ("ABBA", "ABAB")


def _count(value, parameter):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(parameter, f"{value!r} is not a whole number of 1 or more")
    return value


def _device(device):
    if device not in ROW_DEVICES:
        raise ParameterError("device", f"'{device}' is no row device; the row devices are {', '.join(ROW_DEVICES)}")
    return device


def _rail(device):
    return "VDD" if device.endswith("pmos") else "VSS"


# ----------------------------------------------------------------------------
# Pair
# ----------------------------------------------------------------------------

def mos_pair(name, device="sg13_lv_nmos", length=0.13, finger_width=1.0, fingers=2, pattern="ABBA", repeats=1,
             drains=("DA", "DB"), gates=("GA", "GB"), source="S", body=None, dummies=1, ring=True, kit=pdk.KIT,
             build=None, cache=None):
    """A differential pair A and B on one row, ABBA or ABAB repeated, with dummies at both ends.

    Each letter is one unit of `fingers` fingers. The source is shared, and the body defaults to the
    supply rail of the device's kind. A body on the source gets one rail on each side of the drain rails, so
    that both drains see the same neighbours; with one source rail the drains' capacitances differed by 30
    percent after extraction."""
    _device(device)
    if pattern not in PAIR_PATTERNS:
        raise ParameterError("pattern", f"'{pattern}' is no pair pattern; the patterns are {', '.join(PAIR_PATTERNS)}")
    _count(repeats, "repeats")
    for parameter, nets in (("drains", drains), ("gates", gates)):
        if not isinstance(nets, (tuple, list)) or len(nets) != 2:
            raise ParameterError(parameter, f"{nets!r} is not a pair of net names")
        for net in nets:
            check_name(net, parameter)
    check_name(source, "source")
    devices = {"A": (drains[0], gates[0], source), "B": (drains[1], gates[1], source)}
    body = body or _rail(device)
    tied = body == source and ring
    return mos_row(name, device=device, length=length, finger_width=finger_width, fingers=fingers,
                   pattern=pattern * repeats, devices=devices, body=body, dummies=dummies, ring=ring,
                   rail_order=(source, *drains) if tied else (), outer_body_rail=tied, kit=kit, build=build,
                   cache=cache)


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

def _spread(first, second):
    """first A and second B letters, each spread as evenly as the counts allow."""
    letters, placed = [], {"A": 0, "B": 0}
    total = first + second
    for index in range(total):
        want_a = (index + 1) * first / total - placed["A"]
        want_b = (index + 1) * second / total - placed["B"]
        letter = "A" if (want_a > want_b or placed["B"] == second) and placed["A"] < first else "B"
        placed[letter] += 1
        letters.append(letter)
    return "".join(letters)


def centroid_pattern(ratio):
    """A palindromic unit pattern for an input:output ratio, so both devices share one centroid.

    A row has one middle place, so a ratio of two odd counts is drawn with both counts doubled."""
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise ParameterError("ratio", f"{ratio!r} is not (input units, output units)")
    first, second = (_count(value, "ratio") for value in ratio)
    if first % 2 and second % 2:
        first, second = 2 * first, 2 * second
    middle = "A" if first % 2 else "B" if second % 2 else ""
    half = _spread(first // 2, second // 2)
    return half + middle + half[::-1]


def mos_mirror(name, device="sg13_lv_nmos", length=1.0, finger_width=1.0, fingers=2, ratio=(1, 1),
               input="IN", output="OUT", source=None, body=None, dummies=1, ring=True, kit=pdk.KIT, build=None,
               cache=None):
    """A common-centroid current mirror: the diode A and the output B in the units of `ratio`, with dummies.

    Neighbouring units share their source strips only with an even finger count, so an odd count is refused."""
    _device(device)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 2 or fingers % 2:
        raise ParameterError("fingers", f"{fingers!r} is not an even finger count of 2 or more, which a mirror "
                             "needs so that every unit starts and ends on its source")
    check_name(input, "input")
    check_name(output, "output")
    if input == output:
        raise ParameterError("output", f"the output is on the input net {input}")
    source = check_name(source or _rail(device), "source")
    devices = {"A": (input, input, source), "B": (output, input, source)}
    return mos_row(name, device=device, length=length, finger_width=finger_width, fingers=fingers,
                   pattern=centroid_pattern(ratio), devices=devices, body=body or source, dummies=dummies, ring=ring,
                   kit=kit, build=build, cache=cache)
