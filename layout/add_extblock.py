# ===========================================================================
# add_extblock.py  EXTBlock over the poly resistors of a GDS
# ===========================================================================
# Magic's GDS output leaves out EXTBlock (111/0), without which neither the
# extraction nor the kit's rule deck sees an rppd. The layer is copied from
# the resistor cell's own SalBlock, as the kit's PCell draws it.
import sys

import klayout.db as db

SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    resistors = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in resistors:
        shapes = cell.shapes(salblock)
        if shapes.is_empty():
            sys.exit(f"{path}: {cell.name} has no SalBlock")
        cell.shapes(extblock).insert(db.Region(shapes))
    layout.write(path)
    return len(resistors)


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: EXTBlock added to {add_extblock(path)} resistor cells")
