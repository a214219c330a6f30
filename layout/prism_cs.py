from mim_unit import MET2, PITCH_X, PITCH_Y, SLOTS, Array

GDS = "build/layout/prism_cs.gds"
PNG = "layout/prism_cs.png"  # made by this script, committed as the picture of the capacitor

COLUMNS, ROWS = 16, 9      # 14 x 7 = 98 units in one ring of dummies
SLOT = 0

array = Array(COLUMNS, ROWS)

for column in range(1, COLUMNS - 1):
    for row in range(1, ROWS - 1):
        array.active(column, row, SLOT)
array.ring()
array.top_plates("CS")

# BOTTOM PLATES TO VSS: a met2 track under each column, down to a via2 on the ring below the dummies
for column in range(1, COLUMNS - 1):
    x = column * PITCH_X + SLOTS[SLOT]
    array.box(MET2, x - 70, -600, x + 70, (ROWS - 2) * PITCH_Y - 115)
    array.pad(x, -600)

array.write("prism_cs", GDS, PNG, 600, 560)
