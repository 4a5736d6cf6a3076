# The bounding box of a GDS file's top cell, read by KLayout (the second measure of the layout's
# area; Magic's own box is the first). Run: klayout -b -r scripts/gds_bbox.py -rd gds=FILE -rd top=CELL
# Prints "GDSBBOX CELL W_UM H_UM DBU" from KLayout's own reading of the file (its database unit),
# or "GDSBBOX FAIL why" when the file does not hold the cell or the cell is empty.
import pya

layout = pya.Layout()
try:
    layout.read(gds)  # noqa: F821 (set by -rd)
except Exception as e:
    print("GDSBBOX FAIL cannot read %s: %s" % (gds, e))  # noqa: F821
    raise SystemExit(0)
cell = layout.cell(top) if layout.has_cell(top) else None  # noqa: F821
if cell is None:
    print("GDSBBOX FAIL no cell %s in %s" % (top, gds))  # noqa: F821
elif cell.bbox().empty():
    print("GDSBBOX FAIL cell %s is empty" % top)  # noqa: F821
else:
    b = cell.dbbox()
    print("GDSBBOX %s %.4f %.4f %g" % (top, b.width(), b.height(), layout.dbu))  # noqa: F821
