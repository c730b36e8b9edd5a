"""Add the EXTBlock boxes (111/0) over rppd bodies, which Magic's GDS leaves out, to a Magic GDS.

Run by KLayout: klayout -b -r scripts/extblock.py -rd gds_in=A.gds -rd gds_out=B.gds -rd boxes="x0 y0 x1 y1;..."
with the boxes in um.
"""
import klayout.db as db

EXTBLOCK = (111, 0)

layout = db.Layout()
layout.read(gds_in)  # noqa: F821 (set by -rd)
shapes = layout.top_cell().shapes(layout.layer(*EXTBLOCK))
for box in boxes.split(";"):  # noqa: F821
    x0, y0, x1, y1 = (float(value) for value in box.split())
    shapes.insert(db.DBox(x0, y0, x1, y1))
layout.write(gds_out)  # noqa: F821
