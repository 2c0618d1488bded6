# ============================================================================
# rows.py  Rows of a block drawn from its schematic
# ============================================================================

import dataclasses
import string

from kristalcells import netlist
from kristalcells.block import Block
from kristalcells.pdk import ParameterError
from kristalcells.primitives import mos_row

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclasses.dataclass(frozen=True)
class Row:
    suffix:  str
    column:  str
    model:   str
    length:  float
    finger:  float
    body:    str
    devices: tuple
    order:   str = "block"


def pattern(letters, counts, order):
    """The row's letters: each device's fingers side by side ('block'), or dealt out in turn ('deal')."""
    if order == "block":
        return "".join(letter * count for letter, count in zip(letters, counts))
    if order == "deal":
        left, text = list(counts), ""
        while any(left):
            for index, letter in enumerate(letters):
                if left[index]:
                    text += letter
                    left[index] -= 1
        return text
    raise ParameterError("order", f"'{order}' is no finger order; the orders are block and deal")


def row_primitive(name, row, found, build=None):
    """A mos_row for one row of the plan, with each device's fingers from its schematic width."""
    if len(row.devices) > len(string.ascii_uppercase):
        raise ParameterError("devices", f"row {row.suffix} has {len(row.devices)} devices, more than there are letters")
    letters, counts, terminals = [], [], {}
    for letter, device_name in zip(string.ascii_uppercase, row.devices):
        if device_name not in found:
            raise ParameterError("devices", f"row {row.suffix} names {device_name}, which the schematic does not hold")
        device = found[device_name]
        drain, gate, source, body = device.nets
        if device.model != row.model or abs(device.length("l") - row.length) > 1e-6:
            raise ParameterError("devices", f"{device_name} is a {device.model} of L = {device.length('l'):g} um, "
                                 f"not a {row.model} of L = {row.length:g} um as row {row.suffix} is")
        if body != row.body:
            raise ParameterError("devices", f"{device_name} has its body on {body}, not on {row.body} as row {row.suffix} has")
        fingers = device.length("w") / row.finger
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
            raise ParameterError("devices", f"{device_name} is {device.length('w'):g} um wide, no whole number of "
                                 f"{row.finger:g} um fingers")
        letters.append(letter)
        counts.append(round(fingers))
        terminals[letter] = (drain, gate, source)
    return mos_row(f"{name}_{row.suffix}", device=row.model, length=row.length, finger_width=row.finger, fingers=1,
                   pattern=pattern(letters, counts, row.order), devices=terminals, body=row.body, build=build)


def draw(name, schematic, plan, ports, first=(), build=None):
    """The block of a schematic from its row plan: every MOS device in exactly one row, nets on tracks."""
    _, devices = netlist.read(schematic, name)
    found = {device.name: device for device in devices}
    planned = [device for row in plan for device in row.devices]
    twice = sorted({device for device in planned if planned.count(device) > 1})
    missing = sorted(device.name for device in devices if device.model in MOS and device.name not in planned)
    if twice or missing:
        raise ParameterError("plan", f"devices in two rows: {', '.join(twice) or 'none'}; in no row: {', '.join(missing) or 'none'}")
    block = Block(name)
    for row in plan:
        block.stack(row_primitive(name, row, found, build), column=row.column)
    rails = {}
    for placed in block.placed:
        for net in placed.rails:
            rails[net] = rails.get(net, 0) + 1
    nets = sorted(net for net, count in rails.items() if count > 1 or net in ports)
    block.route(nets, first=[net for net in first if net in nets])
    for port in ports:
        block.label(port)
    return block, block.write(build)
