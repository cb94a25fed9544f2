# ----------------------------------------------------------------------------
# cell_gds.py    one cell and its children out of a GDS
# ----------------------------------------------------------------------------

# Magic drops the implant of the xhigh_po resistors from every cell that an
# earlier gds write in the same session wrote already, so the macro's GDS is
# written once and the core's GDS is cut out of it here, with KLayout's
# Python module. Usage: cell_gds.py SOURCE_GDS CELL OUTPUT_GDS

import sys

import klayout.db as db


def main(source, cell, output):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(cell):
        raise SystemExit(f"{source}: no cell {cell}")
    options = db.SaveLayoutOptions()
    options.select_cell(layout.cell(cell).cell_index())
    layout.write(output, options)
    print(f"wrote {output}, cell {cell}")


if __name__ == "__main__":
    main(*sys.argv[1:])
