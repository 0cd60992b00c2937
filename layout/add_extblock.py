# EXTBlock over rppd resistors
import klayout.db as db
import sys

# Take the path from klayout -rd gds=PATH or from the command line
path = globals().get("gds") or (sys.argv[1] if len(sys.argv) > 1 else "build/layout/bunif_res.gds")
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
poly_resistor = layout.layer(128, 0)
block = layout.layer(111, 0)

# Cover each resistor's poly, heads included, as the kit's Magic rule means to
count = 0
for cell in layout.each_cell():
    if cell.shapes(poly_resistor).is_empty():
        continue
    region = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(poly_resistor))).sized(round(0.18 / layout.dbu))
    cell.shapes(block).insert(region.merged())
    count += 1

layout.write(path)
print(f"added EXTBlock to {count} resistor cells of {path}")
