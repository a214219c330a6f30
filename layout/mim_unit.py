import itertools
import os
from collections import defaultdict

import klayout.db as db
import klayout.lay as lay

# LAYERS (GDS layer, datatype)
TAP, PSDM, LICON, LI, MCON, MET1, VIA = (65, 44), (94, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL = 5

# UNIT AND PITCH (nm)
CAP = 2980                 # capm side, the schematic's w and l
ENCLOSE = 140              # met3 around capm (capm.3)
TAB = 500                  # met3 below capm for the via2, which stays 0.2 um off capm (capm.8)
PITCH_X = CAP + 1500       # plates 1.22 um apart (capm.2b 1.2); a plate is 1.36 um from the next capm (Magic 1.34)
PITCH_Y = CAP + 1860       # the same, with the tab
SLOTS = [230 + 360 * s for s in range(8)]  # track offsets under a column: a 0.28 um via pad beside a 0.14 um track leaves 0.15 um
STRAP = 300                # half width of the top-plate strap over a row: narrow, to keep its fringe off the tracks
MARGIN = 1000              # the ring's met3 beyond the outer dummies


def gap(column):
    """Centre of the gap right of a column, where the top plates' spines run."""
    return column * PITCH_X + CAP + (PITCH_X - CAP) // 2


class Array:
    """Units on one grid, the outer row and column of which are dummies on a met3 ring."""

    def __init__(self, columns, rows):
        self.columns, self.rows = columns, rows
        self.right = (columns - 1) * PITCH_X + CAP
        self.top = (rows - 1) * PITCH_Y + CAP
        self.shapes = defaultdict(db.Region)
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, x, y):
        self.box(layer, x - 100, y - 100, x + 100, y + 100)

    def pad(self, x, y):
        self.box(MET2, x - 140, y - 185, x + 140, y + 185)
        self.cut(VIA2, x, y)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def inner(self, column, row):
        return 0 < column < self.columns - 1 and 0 < row < self.rows - 1

    # UNIT CELLS
    def unit(self, column, row):
        x, y = column * PITCH_X, row * PITCH_Y
        self.box(CAPM, x, y, x + CAP, y + CAP)
        for i in range(7):
            self.cut(VIA3, x + 290 + 400 * i, y + CAP // 2)  # 0.19 um inside capm (capm.4)
        return x, y

    def active(self, column, row, slot):
        """A unit with a bottom plate of its own, which a via2 at the slot takes down to a met2 track."""
        x, y = self.unit(column, row)
        self.box(MET3, x - ENCLOSE, y - TAB, x + CAP + ENCLOSE, y + CAP + ENCLOSE)
        self.pad(x + SLOTS[slot], y - 300)

    def dummy(self, column, row):
        x, y = self.unit(column, row)
        middle = y + CAP // 2
        self.box(MET4, x + 125, middle - STRAP, x + CAP - 125, middle + STRAP)
        # top plate down to the ring's met3, on the ring's outer side
        if column in (0, self.columns - 1):
            side = x - 600 if column == 0 else x + CAP + 600
            self.box(MET4, side - 165 if column == 0 else side + 165, middle - STRAP, x + CAP // 2, middle + STRAP)
            self.cut(VIA3, side, middle)
        else:
            side = y - 600 if row == 0 else y + CAP + 600
            self.box(MET4, x + CAP // 2 - 300, side - 165 if row == 0 else side + 165, x + CAP // 2 + 300, middle)
            self.cut(VIA3, x + CAP // 2, side)

    def ring(self):
        """Dummies all round, on one met3 piece that is VSS, with a p+ tap under each corner."""
        for column, row in itertools.product(range(self.columns), range(self.rows)):
            if not self.inner(column, row):
                self.dummy(column, row)
        ring = db.Region(db.Box(-MARGIN, -MARGIN, self.right + MARGIN, self.top + MARGIN))
        ring -= db.Region(db.Box(CAP + ENCLOSE, CAP + ENCLOSE,
                                 (self.columns - 1) * PITCH_X - ENCLOSE, (self.rows - 1) * PITCH_Y - ENCLOSE))
        self.shapes[MET3] += ring
        for x, y in itertools.product((-500, self.right + 500), (-500, self.top + 500)):
            self.box(PSDM, x - 430, y - 430, x + 430, y + 430)
            self.box(TAP, x - 300, y - 300, x + 300, y + 300)
            self.box(LI, x - 285, y - 285, x + 285, y + 285)
            self.box(MET1, x - 300, y - 300, x + 300, y + 300)
            self.box(MET2, x - 300, y - 300, x + 300, y + 300)
            self.box(LICON, x - 85, y - 85, x + 85, y + 85)
            self.box(MCON, x - 85, y - 85, x + 85, y + 85)
            self.box(VIA, x - 75, y - 75, x + 75, y + 75)
            self.cut(VIA2, x, y)
        self.label(MET3, "VSS", self.right + 500, -500)

    def top_plates(self, net):
        """met4 over each row's capm, joined by spines in the two outer gaps, and the pin above the array.
        No spine runs inside the array, where its fringe would reach the tracks at the row gaps."""
        low = PITCH_Y + CAP // 2 - STRAP
        high = (self.rows - 2) * PITCH_Y + CAP // 2 + STRAP
        for row in range(1, self.rows - 1):
            middle = row * PITCH_Y + CAP // 2
            self.box(MET4, gap(0) - 300, middle - STRAP, gap(self.columns - 2) + 300, middle + STRAP)
        for column in (0, self.columns - 2):
            self.box(MET4, gap(column) - 300, low, gap(column) + 300, high)
        centre = gap(self.columns // 2 - 1)
        self.box(MET4, centre - 300, high, centre + 300, self.top + 2000)
        self.label(MET4, net, centre, self.top + 1700)

    def write(self, name, gds, png, width, height):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, region in self.shapes.items():
            cell.shapes(layout.layer(*layer)).insert(region if layer in (VIA2, VIA3) else region.merged())
        for layer, text, x, y in self.labels:
            cell.shapes(layout.layer(layer[0], LABEL)).insert(db.Text(text, x, y))
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        layout.write(gds)

        # PICTURE
        view = lay.LayoutView()
        view.load_layout(gds)
        view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
        view.max_hier()
        view.zoom_box(cell.dbbox().enlarged(5, 5))  # room for the labels
        view.save_image(png, width, height)
