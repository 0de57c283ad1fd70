# ===========================================================================
# loop.py  Loop gain by Middlebrook's double injection
# ===========================================================================
import re
from pathlib import Path

import numpy as np

from bamvik.measure import MeasureError


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios.

    tv = -v(x)/v(y) with a series voltage injected so that v(y) = v(x) + vz,
    ti = i(x)/i(y) with a current injected into the joined node, both
    currents counted leaving that node (x: towards the driver, y: towards
    the load).
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


# ---------------------------------------------------------------------------
# netlist surgery for probed copies
# ---------------------------------------------------------------------------
def _joined(text):
    return re.sub(r"\n\s*\+", " ", text)


def netlist_text(path):
    """A netlist file with its .include files read in place."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"netlist {path} is missing")
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = path.parent / included
            if included.suffix in (".spice", ".cir", ".sp", ".net", ".inc") and included.is_file():
                parts.append(netlist_text(included))
                continue
        parts.append(line)
    return "\n".join(parts)


def subckt(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = _joined(text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends\b[^\n]*", joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    lines = [line.split(";")[0].strip() for line in match.group(0).splitlines()]
    return [line for line in lines if line and not line.startswith("*")]


def ports(lines):
    """Port names of a subcircuit from its .subckt line."""
    return [field for field in lines[0].split()[2:] if "=" not in field and field.lower() != "params:"]


def instance_model(fields):
    """Subcircuit or model name of an X line: the last field ahead of the parameters."""
    cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    return fields[cut - 1]


# ---------------------------------------------------------------------------
# break points by connectivity
# ---------------------------------------------------------------------------
def instances_of(lines, model):
    """Names and node lists of every instance of `model` in a subcircuit's lines."""
    found = []
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].lower() != "x":
            continue
        if instance_model(fields).lower() == model.lower():
            cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
            found.append((fields[0], fields[1:cut - 1]))
    return found


def pin_nets(text, parent, child, pins):
    """The one instance of `child` inside `parent`, and the parent's nets on its `pins`.

    Pins are found by the child's port order, so that the parent's own
    internal nets and instance names may carry any name, as they do in an
    extracted netlist.
    """
    parent_lines = subckt(text, parent)
    order = [port.lower() for port in ports(subckt(text, child))]
    found = instances_of(parent_lines, child)
    if len(found) != 1:
        raise MeasureError(f"{parent} holds {len(found)} instances of {child}, not one")
    name, nets = found[0]
    if len(nets) != len(order):
        raise MeasureError(f"{name} in {parent} has {len(nets)} nodes, {child} has {len(order)} ports")
    missing = [pin for pin in pins if pin.lower() not in order]
    if missing:
        raise MeasureError(f"{child} has no port {', '.join(missing)}")
    return name, {pin: nets[order.index(pin.lower())] for pin in pins}


def devices_on(lines, net):
    """Instance names in a subcircuit's lines with a node on `net`."""
    names = []
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].lower() in "xmrcl":
            cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
            if net in fields[1:cut - 1]:
                names.append(fields[0])
    return names


def rename_subckt(lines, new_name):
    first = lines[0].split()
    return [" ".join([first[0], new_name] + first[2:])] + lines[1:-1] + [f".ends {new_name}"]


def replace_node(lines, instance, old, new):
    """Rename node `old` to `new` on one instance line (not its model or parameters)."""
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
            positions = [i for i, field in enumerate(fields[1:cut - 1], 1) if field == old]
            if not positions:
                raise MeasureError(f"{instance} has no node {old}")
            for position in positions:
                fields[position] = new
            lines[index] = " ".join(fields)
            return lines
    raise MeasureError(f"no instance {instance}")


def replace_model(lines, instance, model):
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            cut = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
            fields[cut - 1] = model
            lines[index] = " ".join(fields)
            return lines
    raise MeasureError(f"no instance {instance}")


def add_lines(lines, extra):
    return lines[:-1] + list(extra) + lines[-1:]
