# ===========================================================================
# loop.py  Loop gain by Middlebrook's double injection
# ===========================================================================
import re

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
def subckt(text, name):
    """The lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasureError(f"no subcircuit {name}")
    lines = [line.split(";")[0].rstrip() for line in match.group(0).splitlines()]
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def rename_subckt(lines, new_name):
    first = lines[0].split()
    return [" ".join([first[0], new_name] + first[2:])] + lines[1:-1] + [f".ends {new_name}"]


def replace_node(lines, instance, old, new):
    """Rename node `old` to `new` on one instance line (not its model or parameters)."""
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            positions = [i for i, field in enumerate(fields[1:], 1) if field == old and "=" not in field]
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
            cut = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
            fields[cut - 1] = model
            lines[index] = " ".join(fields)
            return lines
    raise MeasureError(f"no instance {instance}")


def add_lines(lines, extra):
    return lines[:-1] + list(extra) + lines[-1:]
