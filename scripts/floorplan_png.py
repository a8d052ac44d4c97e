import os
import sys
import tempfile

import klayout.db as db

from layout_png import render

# Lower-left corner of each block in the macro, from doc/floorplan.rst
ORIGINS = {
    "ln_trimdac": (0, 0),
    "ln_core": (210, 0),
    "ln_clkgen": (364, 100),
    "ln_bias": (0, 259.5),
    "ln_stage1": (210, 208),
    "ln_output": (210, 378),
}
FIELD = (580, 500)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: floorplan_png.py GDS_FOLDER PICTURE.png")
    folder, png = sys.argv[1:]

    macro = db.Layout()
    macro.dbu = 0.001
    top = macro.create_cell("ln_floorplan")
    for block, (x, y) in ORIGINS.items():
        path = os.path.join(folder, f"{block}.gds")
        if not os.path.isfile(path):
            sys.exit(f"no layout at {path}")
        source = db.Layout()
        source.read(path)
        cell = macro.create_cell(block)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        # every block is placed by its drawn lower-left corner
        shift = db.DCplxTrans(1, 0, False, x - box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))

    # the outline of the field and the ripple-reduction slot
    outline = macro.layer(235, 4)
    width, height = FIELD
    for corners in ([(0, 0), (width, 0), (width, height), (0, height), (0, 0)],
                    [(460, 208), (580, 208), (580, 368), (460, 368), (460, 208)]):
        top.shapes(outline).insert(db.DPath([db.DPoint(x, y) for x, y in corners], 1.0))

    with tempfile.TemporaryDirectory() as work:
        merged = os.path.join(work, "ln_floorplan.gds")
        macro.write(merged)
        render(merged, png, 900, 780, text=False)


if __name__ == "__main__":
    main()
