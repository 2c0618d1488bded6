# ============================================================================
# stress.py  Largest device voltages over a transient
# ============================================================================

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

# The kit's limits for sg13_lv devices and the npn13G2 collector-emitter voltage
LIMIT_V = 1.5

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)


class StressError(RuntimeError):
    """A raw file, netlist or deck that cannot be read, or a device whose node has no waveform."""


@dataclasses.dataclass(frozen=True)
class Device:
    name:  str
    model: str
    nodes: tuple


@dataclasses.dataclass(frozen=True)
class Peak:
    figure: str
    volts:  float
    device: str
    time:   float


# ----------------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """{vector name in lower case: values} of the first plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"{path}: no raw file")
    data = path.read_bytes()
    names, points, body = [], None, None
    position, count = 0, None
    while position < len(data):
        end = data.find(b"\n", position)
        if end < 0:
            break
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise StressError(f"{path}: complex data, not a transient")
        elif line.startswith("Variables:"):
            if count is None:
                raise StressError(f"{path}: the variables come before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: a garbled variable line")
                names.append(fields[1].lower())
        elif line.startswith(("Binary:", "Values:")):
            body = (line.split(":")[0], position)
            break
    if not names or points is None or body is None:
        raise StressError(f"{path}: no variables, point count or data section")

    kind, start = body
    if kind == "Binary":
        size = 8 * len(names) * points
        if len(data) - start < size:
            raise StressError(f"{path}: the data stop after {(len(data) - start) // (8 * len(names))} of {points} points")
        table = np.frombuffer(data, dtype="<f8", count=len(names) * points, offset=start).reshape(points, len(names))
    else:
        numbers = data[start:].decode("latin-1").split()
        # Each point starts with its index, then one value per variable
        if len(numbers) < points * (len(names) + 1):
            raise StressError(f"{path}: the data stop before {points} points")
        try:
            values = np.array(numbers[:points * (len(names) + 1)], dtype=float).reshape(points, len(names) + 1)
        except ValueError as error:
            raise StressError(f"{path}: a value that is no number ({error})") from None
        table = values[:, 1:]
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

def _lines(text):
    """Lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def _subcircuits(lines):
    """{name in lower case: (ports, body lines)} of every subcircuit of a netlist."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = (tuple(word for word in words[2:] if "=" not in word), [])
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def _expand(subcircuits, cell, prefix, outside, found, depth=0, label=""):
    """Appends the devices of one subcircuit instance, with its nets named as ngspice names them."""
    if depth > 20:
        raise StressError(f"the subcircuits below {cell} nest deeper than 20 levels")
    ports, body = subcircuits[cell]

    def net(name):
        name = name.lower()
        if name in ("0", "gnd"):
            return "0"
        return outside.get(name, f"{prefix}{name}")

    for words in body:
        if not words[0].lower().startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        nodes = positional[1:-1]
        if model in MOS_MODELS + NPN_MODELS:
            if len(nodes) != 4:
                raise StressError(f"{words[0]} of {cell} has {len(nodes)} nodes, not 4")
            found.append(Device(f"{label}{words[0]}", model, tuple(net(node) for node in nodes)))
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(nodes):
                raise StressError(f"{words[0]} of {cell} has {len(nodes)} nodes and {model} {len(inner_ports)} ports")
            mapping = {port.lower(): net(node) for port, node in zip(inner_ports, nodes)}
            _expand(subcircuits, model, f"{prefix}{words[0].lower()}.", mapping, found, depth + 1, f"{label}{words[0]}.")


def devices(netlist, cell):
    """The lv MOS devices and npn13G2 transistors of a subcircuit and of the own subcircuits inside it, with
    their nodes in the subcircuit's own names: a port by its name, an inner net as ngspice names it (x1.net)."""
    subcircuits = _subcircuits(_lines(netlist))
    if cell.lower() not in subcircuits:
        raise StressError(f"the netlist holds no subcircuit {cell}")
    ports = subcircuits[cell.lower()][0]
    found = []
    _expand(subcircuits, cell.lower(), "", {port.lower(): port.lower() for port in ports}, found)
    if not found:
        raise StressError(f"the subcircuit {cell} holds no lv MOS device or npn13G2")
    return ports, found


def instance(deck, cell):
    """The name and nodes of the one instance of cell in a bench deck."""
    hits = [line.split() for line in _lines(deck)
            if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == cell.lower()]
    if len(hits) != 1:
        raise StressError(f"the deck holds {len(hits)} instances of {cell}, not one")
    words = hits[0]
    return words[0].lower(), tuple(word.lower() for word in words[1:-1])


# ----------------------------------------------------------------------------
# Peaks
# ----------------------------------------------------------------------------

def _wave(vectors, node, length):
    if node in ("0", "gnd"):
        return np.zeros(length)
    key = f"v({node})"
    if key not in vectors:
        raise StressError(f"the raw file has no {key}")
    return vectors[key]


def peaks(vectors, ports, found, name, nodes):
    """The largest |Vgs| and |Vgd| over the lv MOS devices and the largest Vce over the npn13G2 transistors."""
    if "time" not in vectors:
        raise StressError("the raw file has no time vector, so it is no transient")
    if len(ports) != len(nodes):
        raise StressError(f"the instance {name} has {len(nodes)} nodes and its subcircuit {len(ports)} ports")
    outside = {port.lower(): node for port, node in zip(ports, nodes)}
    time, length = vectors["time"], len(vectors["time"])

    def wave(net):
        net = net.lower()
        return _wave(vectors, outside.get(net, f"{name}.{net}"), length)

    best = {}

    def keep(figure, values, device):
        index = int(np.argmax(values))
        if figure not in best or values[index] > best[figure].volts:
            best[figure] = Peak(figure, float(values[index]), device.name, float(time[index]))

    for device in found:
        if device.model in MOS_MODELS:
            drain, gate, source, _ = (wave(net) for net in device.nodes)
            keep("vgs_max_v", np.abs(gate - source), device)
            keep("vgd_max_v", np.abs(gate - drain), device)
        else:
            collector, _, emitter, _ = (wave(net) for net in device.nodes)
            keep("vce_max_v", collector - emitter, device)
    return best


def report(best, limit=LIMIT_V):
    """The figure lines, and one line for each figure past the limit."""
    lines = [f"{figure} = {best[figure].volts:.6g}" for figure in ("vce_max_v", "vgs_max_v", "vgd_max_v") if figure in best]
    over = [f"stress: {peak.figure[:3]} of {peak.device} reached {peak.volts:.4g} V at {peak.time * 1e9:.4g} ns, "
            f"past the {limit:g} V limit" for peak in best.values() if peak.volts > limit]
    return lines, over


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Prints the largest device voltages of a transient.")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cell", required=True, help="subcircuit whose devices are checked")
    parser.add_argument("--raw", type=Path, default=folder / "stress.raw", help="raw file of the transient")
    parser.add_argument("--netlist", type=Path, default=Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice")),
                        help="netlist that holds the subcircuit")
    parser.add_argument("--deck", type=Path, default=folder / "run.sp", help="deck that instantiates the subcircuit")
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.netlist, arguments.deck):
            if not path.is_file():
                raise StressError(f"{path}: no such file")
        ports, found = devices(arguments.netlist.read_text(), arguments.cell)
        name, nodes = instance(arguments.deck.read_text(), arguments.cell)
        best = peaks(read_raw(arguments.raw), ports, found, name, nodes)
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    lines, over = report(best)
    print("\n".join(lines))
    if over:
        print("\n".join(over), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
