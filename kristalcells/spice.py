# ============================================================================
# spice.py  ngspice runs at the project's corners
# ============================================================================

import dataclasses
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[1]
BUILD   = ROOT / "build"
CORNERS = ROOT / "signoff" / "corners.toml"
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ngspice prints these for a run that went wrong, whatever it printed after
FAULTS = re.compile(r"(?im)^(?:error|fatal)\b.*$|could not find a valid modelname|simulation interrupted|"
                    r"timestep too small|singular matrix|no such vector|measure .* failed|"
                    r"vector .* is not available")


class SimulationError(RuntimeError):
    """An ngspice run that failed, or whose output could not be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    hbt:     str
    res:     str
    cap:     str
    temp:    float
    vdd:     float
    params:  dict

    def header(self):
        lines = [f".lib cornerMOSlv.lib mos_{self.process}", f".lib cornerMOShv.lib mos_{self.process}",
                 f".lib cornerHBT.lib hbt_{self.hbt}", f".lib cornerRES.lib res_{self.res}",
                 f".lib cornerCAP.lib cap_{self.cap}", f".temp {self.temp:g}", f".option temp={self.temp:g}",
                 f".param vdd={self.vdd:g}"]
        lines += [f".param {name}={value:g}" for name, value in self.params.items()]
        return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def corners(path=CORNERS):
    """The locked corners, in the order of the file."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    if not table.get("corner"):
        raise SimulationError(f"{path} lists no [[corner]]")
    found = {}
    for entry in table["corner"]:
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], entry["hbt"], entry["res"], entry["cap"],
                                          float(entry["temp"]), float(entry["vdd"]), dict(entry.get("params", {})))
        except KeyError as missing:
            raise SimulationError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    return found


def corner(name, path=CORNERS):
    table = corners(path)
    if name not in table:
        raise SimulationError(f"no corner {name}; the corners are {', '.join(table)}")
    return table[name]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _environment():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"the kit's ngspice set-up {init} is missing")
    return init, dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")


def run(body, corner_, control, name="run", include=(), minutes=10, outputs=()):
    """Runs one deck at one corner and returns ngspice's output. The body holds the circuit and the control
    section the analyses; every 'name = value' line of the output is a result. With outputs, it returns the
    output and the text of each file that the control section wrote."""
    init, environment = _environment()
    folder = BUILD / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{name}-", dir=folder) as place:
        place = Path(place)
        shutil.copy(init, place / ".spiceinit")
        included = "".join(f'.include "{Path(path).resolve()}"\n' for path in include)
        deck = (f"* {name} at {corner_.name}\n{corner_.header()}{included}{body}\n"
                f".control\nset noaskquit\n{control}\n.endc\n.end\n")
        (place / "deck.sp").write_text(deck)
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=environment, capture_output=True,
                                  text=True, timeout=60 * minutes)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name} at {corner_.name} ran past {minutes} minutes") from None
        written = []
        for output in outputs:
            if not (place / output).is_file():
                raise SimulationError(f"{name} at {corner_.name} wrote no {output}")
            written.append((place / output).read_text())
    text = done.stdout + done.stderr
    fault = FAULTS.search(text)
    if done.returncode != 0 or fault:
        raise SimulationError(f"{name} at {corner_.name}: {fault.group(0) if fault else f'exit {done.returncode}'}")
    return (text, *written) if outputs else text


def values(text, names):
    """The named results of a run, each required exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
        if len(hits) != 1:
            raise SimulationError(f"the run printed {name} {len(hits)} times, not once")
        value = float(hits[0])
        if not math.isfinite(value):
            raise SimulationError(f"the run printed {name} = {hits[0]}")
        found[name] = value
    return found


def table(text, columns, what, rows=100):
    """The numbers of a wrdata file, required to hold the given columns and at least the given rows."""
    if not text.strip():
        raise SimulationError(f"{what} wrote an empty table")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{what} wrote an unreadable table: {error}") from None
    if data.shape[1] != columns or len(data) < rows:
        raise SimulationError(f"{what} wrote {data.shape} values, not {columns} columns over {rows} rows or more")
    return data
