# EXTBlock over the poly resistors

import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
end = int(round(0.18 / layout.dbu))

# Magic writes no EXTBlock: cover each rppd body and heads as the kit's PCell does,
# with the guard ring's contacts left outside
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    body = db.Region(cell.begin_shapes_rec(poly)) + db.Region(cell.begin_shapes_rec(salblock))
    box = body.bbox()
    cell.shapes(extblock).insert(db.Box(box.left, box.bottom - end, box.right, box.top + end))
    count += 1
    print(f"extblock: {cell.name}: {box}")

if count == 0:
    sys.exit("extblock: no rppd cell found in " + path)
layout.write(path)
