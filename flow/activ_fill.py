# Activ fill in the margin between core and die, added to the final GDS in place.
# OpenROAD knows no Activ layer, so the stock fill can't place it. We use the
# kit's pattern (3.4 um squares at a 5 um pitch) and keep 3 um clear of the
# placed rows and 1 um clear of the die edge.
import klayout.db as db

SQUARE = 3.4
PITCH = 5.0
ROW_CLEARANCE = 3.0
EDGE_CLEARANCE = 1.0
ACTIV_FILL = (1, 22)

layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu

rows = db.Box()
for instance in top.each_inst():
    if instance.cell.name.startswith("sg13g2_"):
        rows += instance.bbox()
if rows.empty():
    raise RuntimeError(f"{gds} holds no placed cells")

die = top.bbox()
allowed = db.Region(die.enlarged(-round(EDGE_CLEARANCE / dbu), -round(EDGE_CLEARANCE / dbu)))
allowed -= db.Region(rows.enlarged(round(ROW_CLEARANCE / dbu), round(ROW_CLEARANCE / dbu)))

square = round(SQUARE / dbu)
pitch = round(PITCH / dbu)
fill = db.Region()
for x in range(die.left, die.right - square + 1, pitch):
    for y in range(die.bottom, die.bottom + die.height() - square + 1, pitch):
        fill.insert(db.Box(x, y, x + square, y + square))
fill = fill.select_inside(allowed)

top.shapes(layout.layer(*ACTIV_FILL)).insert(fill)
layout.write(gds)
print(f"activ_fill: {fill.count()} squares, {fill.area() * dbu * dbu:.0f} um2 in the margin")
