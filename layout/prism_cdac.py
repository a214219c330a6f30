import itertools
import math
import os
from collections import Counter, defaultdict

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/prism_cdac.gds"
PNG = "layout/prism_cdac.png"  # made by this script, committed as the picture of the array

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
COLUMNS, ROWS = 34, 18     # 32 x 16 units in one ring of dummies
SLOTS = [230 + 360 * s for s in range(8)]  # track offsets under a column: a 0.28 um via pad beside a 0.14 um track leaves 0.15 um
STRAP = 300                # half width of TOP's strap over a row: narrow, to keep its fringe off the tracks
BUS_TOP, BUS_PITCH = -1600, 1000           # met3 buses below the array, 1.6 um off the dummies' capm

# NETS
NETS = ["B8A", "B8B", "B7A", "B7B", "B6A", "B6B", "B5A", "B5B", "B4A", "B4B", "B3A", "B3B", "B2A", "B2B", "B1A", "B1B", "B0", "BD"]
UNITS = {net: 2 ** (int(net[1]) - 1) for net in NETS[:16]} | {"B0": 1, "BD": 1}
# Halves A and B sit in mirrored slots, so that both see the same fringe from TOP at the row gaps.
SLOT = {"B8A": 0, "B8B": 7, "B7A": 1, "B7B": 6, "B6A": 2, "B6B": 5, "B5A": 3, "B5B": 4,
        "B4A": 0, "B4B": 7, "B3A": 1, "B3B": 6, "B2A": 2, "B2B": 5, "B1A": 3, "B1B": 3, "B0": 4, "BD": 4}

shapes = defaultdict(db.Region)
labels = []


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(layer, x, y):
    box(layer, x - 100, y - 100, x + 100, y + 100)


def pad(x, y):
    box(MET2, x - 140, y - 185, x + 140, y + 185)
    cut(VIA2, x, y)


def gap(column):
    """Centre of the gap right of a column, where TOP's spines and the pin drops run."""
    return column * PITCH_X + CAP + (PITCH_X - CAP) // 2


def bus(net):
    return BUS_TOP - 300 - BUS_PITCH * NETS.index(net)


# COMMON-CENTROID PLACEMENT
def mirror(cell):
    return COLUMNS - 1 - cell[0], ROWS - 1 - cell[1]


def spread(placed, cells, bits):
    """Give each pair of cells mirrored through the centre to one bit, nearest pairs first.
    The ruler sequence (trailing zeros of 1, 2, 3 ...) gives the largest bit every other pair and the next every
    fourth, so that every bit spans the whole radius; a bit's pairs alternate between its halves A and B."""
    def polar(cell):
        dx, dy = (cell[0] - (COLUMNS - 1) / 2) * PITCH_X, (cell[1] - (ROWS - 1) / 2) * PITCH_Y
        return round(math.hypot(dx, dy)), math.atan2(dy, dx)

    ruler = ((j & -j).bit_length() - 1 for j in itertools.count(1))
    levels = (level for level in ruler if level < len(bits))
    used = Counter()
    for cell, level in zip(sorted(cells, key=polar), levels):
        half = bits[level] + "AB"[used[bits[level]] % 2]
        used[bits[level]] += 1
        placed[cell] = placed[mirror(cell)] = half


def placement():
    # bit 2's halves on one diagonal of the centre, bit 1 and the terminating unit on the other
    placed = {(16, 8): "B1A", (17, 9): "B1B", (16, 9): "B0", (17, 8): "BD"}
    spread(placed, [(16, row) for row in range(1, 17) if row not in (8, 9)], ["B4", "B3", "B2"])
    spread(placed, [(column, row) for column in range(1, 16) for row in range(1, 17)], ["B8", "B7", "B6", "B5"])
    assert Counter(placed.values()) == UNITS
    return placed


# UNIT CELLS
def unit(column, row):
    x, y = column * PITCH_X, row * PITCH_Y
    box(CAPM, x, y, x + CAP, y + CAP)
    for i in range(7):
        cut(VIA3, x + 290 + 400 * i, y + CAP // 2)  # 0.19 um inside capm (capm.4)
    return x, y


def active(column, row, net):
    x, y = unit(column, row)
    box(MET3, x - ENCLOSE, y - TAB, x + CAP + ENCLOSE, y + CAP + ENCLOSE)
    pad(x + SLOTS[SLOT[net]], y - 300)


def dummy(column, row):
    x, y = unit(column, row)
    middle = y + CAP // 2
    box(MET4, x + 125, middle - STRAP, x + CAP - 125, middle + STRAP)
    # top plate down to the ring's met3, on the ring's outer side
    if column in (0, COLUMNS - 1):
        side = x - 600 if column == 0 else x + CAP + 600
        box(MET4, side - 165 if column == 0 else side + 165, middle - STRAP, x + CAP // 2, middle + STRAP)
        cut(VIA3, side, middle)
    else:
        side = y - 600 if row == 0 else y + CAP + 600
        box(MET4, x + CAP // 2 - 300, side - 165 if row == 0 else side + 165, x + CAP // 2 + 300, middle)
        cut(VIA3, x + CAP // 2, side)


def draw():
    placed = placement()
    for column, row in itertools.product(range(COLUMNS), range(ROWS)):
        if (column, row) in placed:
            active(column, row, placed[column, row])
        else:
            dummy(column, row)

    # DUMMY RING: one met3 piece on VSS
    right, top = (COLUMNS - 1) * PITCH_X + CAP, (ROWS - 1) * PITCH_Y + CAP
    ring = db.Region(db.Box(-1000, -1000, right + 1000, top + 1000))
    ring -= db.Region(db.Box(CAP + ENCLOSE, CAP + ENCLOSE, (COLUMNS - 1) * PITCH_X - ENCLOSE, (ROWS - 1) * PITCH_Y - ENCLOSE))
    shapes[MET3] += ring
    # The ring reaches VSS through the substrate, by a p+ tap under each corner, so that no port is added.
    for x, y in itertools.product((-500, right + 500), (-500, top + 500)):
        box(PSDM, x - 430, y - 430, x + 430, y + 430)
        box(TAP, x - 300, y - 300, x + 300, y + 300)
        box(LI, x - 285, y - 285, x + 285, y + 285)
        box(MET1, x - 300, y - 300, x + 300, y + 300)
        box(MET2, x - 300, y - 300, x + 300, y + 300)
        box(LICON, x - 85, y - 85, x + 85, y + 85)
        box(MCON, x - 85, y - 85, x + 85, y + 85)
        box(VIA, x - 75, y - 75, x + 75, y + 75)
        cut(VIA2, x, y)

    # TOP GRID: met4 over each row's capm, joined by spines in the two outer gaps
    # No spine runs inside the array, where its fringe would reach the tracks at the row gaps.
    low, high = PITCH_Y + CAP // 2 - STRAP, (ROWS - 2) * PITCH_Y + CAP // 2 + STRAP
    for row in range(1, ROWS - 1):
        middle = row * PITCH_Y + CAP // 2
        box(MET4, gap(0) - 300, middle - STRAP, gap(COLUMNS - 2) + 300, middle + STRAP)
    for column in (0, COLUMNS - 2):
        box(MET4, gap(column) - 300, low, gap(column) + 300, high)
    centre = gap(COLUMNS // 2 - 1)
    box(MET4, centre - 300, high, centre + 300, top + 2000)

    # BOTTOM-PLATE TRACKS: met2 under each column, one slot a net, from the net's highest unit down to its bus
    # Under the plates they are shielded from TOP, and the extracted weights stay within 0.02 units of binary,
    # so their lengths are left unmatched.
    taps = defaultdict(list)
    for column in range(1, COLUMNS - 1):
        highest = {placed[column, row]: row for row in range(1, ROWS - 1)}
        for net, row in highest.items():
            x = column * PITCH_X + SLOTS[SLOT[net]]
            box(MET2, x - 70, bus(net), x + 70, row * PITCH_Y - 115)
            pad(x, bus(net))
            taps[net].append(x)

    # BUSES AND PINS: each net drops in a column gap to the bottom edge, in port order
    bottom = bus(NETS[-1]) - 1300
    for index, net in enumerate(NETS):
        x = gap(round(index * (COLUMNS - 2) / (len(NETS) - 1)))
        box(MET2, x - 150, bottom, x + 150, bus(net))
        pad(x, bus(net))
        xs = taps[net] + [x]
        box(MET3, min(xs) - 300, bus(net) - 300, max(xs) + 300, bus(net) + 300)
        labels.append((MET2, net, x, bottom + 300))
    labels.append((MET4, "TOP", centre, top + 1700))


def write():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("prism_cdac")
    for layer, region in shapes.items():
        cell.shapes(layout.layer(*layer)).insert(region if layer in (VIA2, VIA3) else region.merged())
    for layer, text, x, y in labels:
        cell.shapes(layout.layer(layer[0], LABEL)).insert(db.Text(text, x, y))
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)

    # PICTURE
    view = lay.LayoutView()
    view.load_layout(GDS)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1000, 860)


draw()
write()
