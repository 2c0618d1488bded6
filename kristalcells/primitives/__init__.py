# ============================================================================
# __init__.py  Primitive cells of the library
# ============================================================================

from .guard_ring import draw_ring, guard_ring
from .mos_pair import mos_mirror, mos_pair
from .mos_row import ROW_DEVICES, Terminals, mos_row
from .npn_array import npn_array
from .primitive import Primitive, Ring
from .rppd_string import rppd_string
from .shielded_route import shielded_route

__all__ = ["Primitive", "ROW_DEVICES", "Ring", "Terminals", "draw_ring", "guard_ring", "mos_mirror", "mos_pair", "mos_row",
           "npn_array", "rppd_string", "shielded_route"]
