# ===========================================================================
# results.py  Readers for bench output files
# ===========================================================================
import os
import re
from pathlib import Path

import numpy as np

from bamvik.measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def figures(log_path):
    """The 'name = number' lines that a deck printed, last value of each name."""
    path = Path(log_path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing figures: {', '.join(missing)}")
    return [found[name] for name in names]


def wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors: time and each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 * columns or table.shape[0] < 2:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {table.shape[1]}")
    return table[:, 0], table[:, 1::2]
