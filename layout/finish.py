# ---------------------------------------------------------------------------
# finish.py    EXTBlock over the rppd resistors of a Magic GDS
# ---------------------------------------------------------------------------
"""Add EXTBlock (111/0) over every rppd body of a GDS that Magic wrote.

Magic writes rppd without EXTBlock. The kit's rules ask for EXTBlock around
the resistor's GatPoly by 0.18 um (Rppd.d), so the resistor's GatPoly and body
are grown by that amount and drawn into the cell that holds it.

Usage: $PYTHON_EXE layout/finish.py IN.gds OUT.gds
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    gatpoly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    # Drawn in the cell that holds the resistor, since Magic reads each
    # cell on its own and finds no rppd where EXTBlock is only above it
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(marker))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(body)
        cell.shapes(extblock).insert((heads + body).merged().sized(grow))
        count += 1
    if count == 0:
        print(f"{source}: no rppd found, written unchanged")
    layout.write(target)
    print(f"{target}: EXTBlock in {count} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(sys.argv[1], sys.argv[2])
