# ============================================================================
# __init__.py  Primitive cells of the library
# ============================================================================

from .guard_ring import draw_ring, guard_ring
from .mos_row import ROW_DEVICES, Terminals, mos_row
from .primitive import Primitive, Ring

__all__ = ["Primitive", "ROW_DEVICES", "Ring", "Terminals", "draw_ring", "guard_ring", "mos_row"]
