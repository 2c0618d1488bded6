# ============================================================================
# pcell.py  SG13_dev PCell runner with a parameter cache
# ============================================================================

import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import gdstk

from . import pdk
from .pdk import ParameterError

BUILD = Path(__file__).resolve().parents[1] / "build"
KLAYOUT = os.environ.get("KRISTALCELLS_KLAYOUT", "klayout")
MINUTES = 10

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# PCell name and the prefix of its limits in the kit's tech file, by model
MOS = {
    "sg13_lv_nmos": ("nmos",   "nmos"),
    "sg13_lv_pmos": ("pmos",   "pmos"),
    "sg13_hv_nmos": ("nmosHV", "nmosHV"),
    "sg13_hv_pmos": ("pmosHV", "pmosHV"),
}
MOS_PCELLS = {pcell: limits for pcell, limits in MOS.values()}

OTHER_PCELLS = (
    "NoFillerStack", "SVaricap", "bondpad", "cmim", "dantenna", "dpantenna", "esd", "inductor2", "inductor3",
    "isolbox", "npn13G2", "npn13G2L", "npn13G2V", "ntap1", "pnpMPA", "ptap1", "rfcmim", "rfnmos", "rfnmosHV",
    "rfpmos", "rfpmosHV", "rhigh", "rppd", "rsil", "schottky", "sealring", "via_stack",
)

# Below this finger width the PCell widens the diffusion at its contacts, and it draws no contact unless
# the width is a multiple of this step.
NARROW_FINGER_NM = 300
NARROW_FINGER_STEP_NM = 10


class PCellError(RuntimeError):
    """A KLayout run that failed, or that produced no cell."""


@dataclasses.dataclass(frozen=True)
class DeviceCell:
    device: str
    parameters: dict
    name: str
    path: Path
    bbox: tuple

    def load(self):
        """The cell as gdstk reads it from the cache."""
        library = gdstk.read_gds(str(self.path))
        cells = {cell.name: cell for cell in library.cells}
        if self.name not in cells:
            raise PCellError(f"{self.path} holds no cell {self.name}")
        return cells[self.name]


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def pcell_name(device):
    if device in MOS:
        return MOS[device][0]
    if device in MOS_PCELLS or device in OTHER_PCELLS:
        return device
    raise ParameterError("device", f"'{device}' is no device of {pdk.PCELL_LIBRARY}; "
                         f"known are {', '.join([*MOS, *MOS_PCELLS, *OTHER_PCELLS])}")


def checked_parameters(device, parameters, kit=pdk.KIT):
    """The parameters as the PCell is given them, in a canonical form. Raises ParameterError before KLayout runs."""
    pdk.check_kit(kit)
    pcell = pcell_name(device)
    if pcell not in MOS_PCELLS:
        return pcell, {key: str(value) for key, value in sorted(parameters.items())}

    for key in parameters:
        if key not in ("w", "l", "ng"):
            raise ParameterError(key, f"is no parameter that this library gives the {pcell} PCell (w, l, ng)")
    prefix = MOS_PCELLS[pcell]
    width = pdk.check_grid(pdk.to_nm(parameters.get("w", "1u"), "w"), "w", kit)
    length = pdk.check_grid(pdk.to_nm(parameters.get("l", pdk.technology(kit)[f"{prefix}_defL"]), "l"), "l", kit)
    fingers_text = str(parameters.get("ng", "1"))
    if not re.fullmatch(r"\d+", fingers_text) or not 1 <= int(fingers_text) <= int(pdk.technology(kit)[f"{prefix}_maxNG"]):
        raise ParameterError("ng", f"'{fingers_text}' is not a finger count from 1 to {pdk.technology(kit)[f'{prefix}_maxNG']}")
    fingers = int(fingers_text)

    finger = width / fingers
    if width % fingers or not pdk.on_grid(width // fingers, kit):
        raise ParameterError("w", f"the finger width w/ng = {finger / 1000:g} um is off the {pdk.grid_nm(kit)} nm grid")
    finger = width // fingers
    minimum_width = pdk.device_limit(f"{prefix}_minW", kit)
    if finger < minimum_width:
        raise ParameterError("w", f"the finger width w/ng = {finger / 1000:g} um is below the kit's minimum of {minimum_width / 1000:g} um")
    if finger < NARROW_FINGER_NM and finger % NARROW_FINGER_STEP_NM:
        raise ParameterError("w", f"the finger width w/ng = {finger / 1000:g} um is under {NARROW_FINGER_NM / 1000:g} um and no "
                             f"multiple of {NARROW_FINGER_STEP_NM} nm, and the PCell would draw it without contacts")
    minimum_length = pdk.device_limit(f"{prefix}_minL", kit)
    if length < minimum_length:
        raise ParameterError("l", f"{length / 1000:g} um is below the kit's minimum of {minimum_length / 1000:g} um")
    return pcell, {"w": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": str(fingers)}


def cell_name(pcell, parameters, kit=pdk.KIT):
    """A name unique to the PCell and its parameters: readable values, then a digest of all of them."""
    readable = "_".join(f"{key}{re.sub('[^A-Za-z0-9]', '_', value.replace('.', 'p'))}" for key, value in parameters.items())
    digest = hashlib.sha1(json.dumps([kit, pcell, parameters], sort_keys=True).encode()).hexdigest()[:8]
    return f"{pcell}_{readable[:48]}_{digest}" if readable else f"{pcell}_{digest}"


# ----------------------------------------------------------------------------
# KLayout run
# ----------------------------------------------------------------------------

SCRIPT = """\
import json
import pya

request = json.load(open({request!r}))
results = []
library = pya.Library.library_by_name(request["library"])
if library is None:
    raise RuntimeError("KLayout has no PCell library " + request["library"])
for item in request["cells"]:
    layout = pya.Layout()
    layout.technology_name = request["technology"]
    variant = layout.create_cell(item["pcell"], request["library"], item["parameters"])
    if variant is None:
        results.append({{"name": item["name"], "error": "the library has no PCell " + item["pcell"]}})
        continue
    index = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    cell = layout.cell(index)
    cell.name = item["name"]
    shapes = sum(cell.shapes(layer).size() for layer in layout.layer_indexes())
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(index)
    layout.write(item["path"], options)
    box = cell.dbbox()
    results.append({{"name": item["name"], "shapes": shapes, "bbox": [box.left, box.bottom, box.right, box.top]}})
json.dump({{"cells": results}}, open({result!r}, "w"))
"""


def _run(items, kit, klayout, folder):
    """Draws every item in one KLayout process, each into NAME.gds in a run folder of its own."""
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run_", dir=runs))
    request, result, script = work / "request.json", work / "result.json", work / "draw.py"
    request.write_text(json.dumps({"library": pdk.PCELL_LIBRARY, "technology": pdk.TECHNOLOGY, "cells": [
        {"pcell": pcell, "parameters": parameters, "name": name, "path": str(work / f"{name}.gds")}
        for pcell, parameters, name, _ in items]}))
    script.write_text(SCRIPT.format(request=str(request), result=str(result)))
    environment = dict(os.environ, KLAYOUT_PATH=str(pdk.klayout_path(kit)))
    try:
        run = subprocess.run([klayout, "-zz", "-r", str(script)], env=environment, capture_output=True, text=True,
                             timeout=MINUTES * 60, cwd=work)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PCellError(f"KLayout did not run to its end ({klayout}): {error}") from error
    output = run.stdout + run.stderr
    (work / "klayout.log").write_text(output)

    # The PCells report their own exceptions and hand back an empty cell, so the log is read as well.
    if run.returncode:
        raise PCellError(f"KLayout exited with {run.returncode}; see {work}/klayout.log:\n{output[-2000:]}")
    if "Traceback" in output or re.search(r"\bERROR\b", output):
        raise PCellError(f"KLayout reported an error; see {work}/klayout.log:\n{output[-2000:]}")
    try:
        found = {entry["name"]: entry for entry in json.loads(result.read_text())["cells"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PCellError(f"KLayout left no readable result ({error}); see {work}/klayout.log") from error
    for pcell, parameters, name, _ in items:
        entry = found.get(name)
        if not entry or entry.get("error") or not entry.get("shapes"):
            reason = entry.get("error") if entry else "no entry in the result"
            raise PCellError(f"{pcell} {parameters} produced no cell: {reason or 'the cell is empty'}; see {work}/klayout.log")
    return found, work


def device_cells(requests, kit=pdk.KIT, cache=None, klayout=None):
    """[(device, {parameter: '2u'})] to [DeviceCell], drawing in one KLayout run only those not yet cached."""
    cache = Path(cache) if cache else BUILD / "pcells"
    klayout = klayout or KLAYOUT
    wanted = []
    for device, parameters in requests:
        pcell, canonical = checked_parameters(device, parameters, kit)
        name = cell_name(pcell, canonical, kit)
        wanted.append((pcell, canonical, name, cache / f"{name}.gds"))

    missing = list({item[2]: item for item in wanted if not _cached(item[3], item[2])}.values())
    if missing:
        cache.mkdir(parents=True, exist_ok=True)
        found, work = _run(missing, kit, klayout, cache)
        for pcell, canonical, name, path in missing:
            drawn = work / f"{name}.gds"
            if not _readable(drawn, name):
                raise PCellError(f"{pcell} {canonical} produced no readable GDS cell {name}; see {work}/klayout.log")
            os.replace(drawn, path)
            (cache / f"{name}.json").write_text(json.dumps({"pcell": pcell, "parameters": canonical, "kit": kit,
                                                             "bbox": found[name]["bbox"]}, indent=1))
        shutil.rmtree(work, ignore_errors=True)

    cells = []
    for pcell, canonical, name, path in wanted:
        bbox = tuple(json.loads((cache / f"{name}.json").read_text())["bbox"])
        cells.append(DeviceCell(pcell, canonical, name, path, bbox))
    return cells


def device_cell(device, parameters, kit=pdk.KIT, cache=None, klayout=None):
    return device_cells([(device, parameters)], kit, cache, klayout)[0]


def _cached(path, name):
    return path.with_name(f"{name}.json").exists() and _readable(path, name)


def _readable(path, name):
    if not path.exists():
        return False
    try:
        library = gdstk.read_gds(str(path))
    except Exception:  # noqa: BLE001 - a cut or garbled file is redrawn
        return False
    return any(cell.name == name and (cell.polygons or cell.paths) for cell in library.cells)
