# ============================================================================
# tia_opamp_fix.py  adds EXTBlock over the rppd resistors of a GDS
# ============================================================================
# Magic writes rppd without EXTBlock (111/0), which the kit's DRC deck needs
# to recognise the resistor. The block is drawn as the PCell draws it: over
# the pSD of both heads and the SalBlock of the body.

import sys

import klayout.db as db

PSD       = (14, 0)
SALBLOCK  = (28, 0)
POLYRES   = (128, 0)
EXTBLOCK  = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    fixed = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty() or not cell.shapes(extblock).is_empty():
            continue
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.merged())
        fixed += 1

    if fixed == 0:
        print(f"{path}: every resistor cell already has EXTBlock")
        return
    layout.write(path)
    print(f"{path}: EXTBlock added to {fixed} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
