# ============================================================================
# netlist.py  Devices of a subcircuit read from a SPICE file
# ============================================================================

import dataclasses
import re
from pathlib import Path

from .pdk import ParameterError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALE  = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6}

# Terminal count of each kit device that a cell may hold
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "npn13g2": 4, "rhigh": 3, "rppd": 3, "rsil": 3, "cap_cmim": 2}


@dataclasses.dataclass(frozen=True)
class Device:
    name:   str
    model:  str
    nets:   tuple
    params: dict

    def length(self, key):
        """A length parameter in um."""
        text = self.params.get(key)
        match = re.fullmatch(rf"({NUMBER})([unp]?)", text or "")
        if not match:
            raise ParameterError(key, f"{self.name} gives {key} as {text!r}, not as a length such as 2u")
        return float(match[1]) * SCALE[match[2]]

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))


def subcircuit(text, cell, cells=None):
    """(ports, [Device]) of the subcircuit cell, with continuation lines joined. Names lose their X.
    cells maps the library's own subcircuits that the cell may place to their node counts."""
    terminals = {**TERMINALS, **{name.lower(): count for name, count in (cells or {}).items()}}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split(";")[0])
    ports, found = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = tuple(words[2:])
            continue
        if ports is None:
            continue
        if words[0].lower().startswith(".ends"):
            break
        if not words[0].lower().startswith("x"):
            raise ParameterError("netlist", f"{words[0]} in {cell} is no subcircuit instance of a kit device")
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in terminals:
            raise ParameterError("netlist", f"{words[0]} in {cell} is a {positional[-1]}, which no cell of this library holds")
        if len(positional) - 2 != terminals[model]:
            raise ParameterError("netlist", f"{words[0]} in {cell} has {len(positional) - 2} nodes, not {terminals[model]}")
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "m" in params:
            raise ParameterError("netlist", f"{words[0]} in {cell} has m=, which ngspice can drop; repeat the instance")
        found.append(Device(positional[0][1:].upper(), model, tuple(positional[1:-1]), params))
    if ports is None:
        raise ParameterError("netlist", f"the netlist holds no subcircuit {cell}")
    return ports, found


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise ParameterError("netlist", f"{path} does not exist")
    return subcircuit(path.read_text(), cell)
