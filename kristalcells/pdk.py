# ============================================================================
# pdk.py  Kit name, layer map, grid and design rules
# ============================================================================

import functools
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4")
FRONT = ("Activ", "GatPoly")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ParameterError(ValueError):
    """A parameter that the kit or a primitive cannot draw. Its message starts with the parameter's name."""

    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def check_kit(kit):
    if kit != KIT:
        raise ParameterError("kit", f"'{kit}' is not a kit of this library; the only kit is '{KIT}'")
    return kit


def kit_root(kit=KIT):
    check_kit(kit)
    if not os.environ.get("PDK_ROOT"):
        raise ParameterError("kit", "PDK_ROOT is not set, so the kit's files cannot be found")
    root = Path(os.environ["PDK_ROOT"]) / kit
    if not root.is_dir():
        raise ParameterError("kit", f"{root} does not exist")
    return root


def klayout_path(kit=KIT):
    return kit_root(kit) / "libs.tech" / "klayout"


@functools.cache
def technology(kit=KIT):
    """The kit's rule values, as its PCells read them."""
    path = klayout_path(kit) / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return json.loads(path.read_text())["techParams"]


# ----------------------------------------------------------------------------
# Units and grid
# ----------------------------------------------------------------------------

def to_nm(value, parameter="value"):
    """A length in nm. Strings carry a unit suffix ('2u', '130n'); plain numbers are in um."""
    if isinstance(value, str):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)\s*", value)
        if not match or not match[2]:
            raise ParameterError(parameter, f"'{value}' is not a length with a unit suffix such as '2u'")
        metres = float(match[1]) * SUFFIXES[match[2]]
        nm = metres * 1e9
    elif isinstance(value, (int, float)):
        nm = float(value) * 1000
    else:
        raise ParameterError(parameter, f"{value!r} is not a length")
    if abs(nm - round(nm)) > 1e-3:
        raise ParameterError(parameter, f"{value} is not a whole number of nm, so it is off the {grid_nm()} nm grid")
    return int(round(nm))


def to_um(nm):
    return nm / 1000


def grid_nm(kit=KIT):
    return int(round(technology(kit)["grid"] * 1000))


def on_grid(nm, kit=KIT):
    return nm % grid_nm(kit) == 0


def check_grid(nm, parameter, kit=KIT):
    if not on_grid(nm, kit):
        raise ParameterError(parameter, f"{nm / 1000:g} um is off the {grid_nm(kit)} nm grid")
    return nm


def snap_nm(nm, kit=KIT):
    grid = grid_nm(kit)
    return int(round(nm / grid)) * grid


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------

def rule(key, kit=KIT):
    """A length rule from the kit's tech file, in nm."""
    value = technology(kit)[key]
    if isinstance(value, str):
        return to_nm(value, key)
    return int(round(value * 1000))


def area_rule(key, kit=KIT):
    """A minimum area from the kit's tech file, in nm2."""
    return int(round(technology(kit)[key] * 1e6))


def device_limit(key, kit=KIT):
    """A device limit such as 'nmos_minW' ('0.15u') in nm."""
    return to_nm(technology(kit)[key], key)


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

@functools.cache
def layers(kit=KIT):
    """{name: {purpose: (layer, datatype)}}: the kit's layer properties, and its stream map for the metal stack."""
    tech = klayout_path(kit) / "tech"
    table = {}
    for properties in ElementTree.parse(tech / "sg13g2.lyp").getroot().iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source or "." not in name:
            continue
        base, purpose = name.split(".", 1)
        match = re.fullmatch(r"(\d+)/(\d+)", source.strip())
        if match:
            table.setdefault(base, {})[purpose] = (int(match[1]), int(match[2]))

    # The stream map names the purposes that a router and an LVS deck read.
    uses = {"NET": "drawing", "PIN": "pin", "FILL": "filler", "LEFOBS": "blockage"}
    for line in (tech / "sg13g2.map").read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or line.startswith("#"):
            continue
        name, use, number, datatype = fields
        pair = (int(number), int(datatype))
        if name == "NAME" and use.endswith("/PIN"):
            table.setdefault(use[:-4], {})["label"] = pair
        elif name != "NAME":
            purpose = uses.get(use.split(",")[0])
            if purpose:
                table.setdefault(name, {})[purpose] = pair
    return table


def layer(name, purpose="drawing", kit=KIT):
    try:
        return layers(kit)[name][purpose]
    except KeyError:
        raise ParameterError("layer", f"the kit has no layer {name}.{purpose}") from None
