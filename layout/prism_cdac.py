import itertools
import math
from collections import Counter, defaultdict

from mim_unit import MET2, MET3, PITCH_X, PITCH_Y, SLOTS, Array, gap

GDS = "build/layout/prism_cdac.gds"
PNG = "layout/prism_cdac.png"  # made by this script, committed as the picture of the array

COLUMNS, ROWS = 34, 18     # 32 x 16 units in one ring of dummies
BUS_TOP, BUS_PITCH = -1600, 1000           # met3 buses below the array, 1.6 um off the dummies' capm

# NETS
NETS = ["B8A", "B8B", "B7A", "B7B", "B6A", "B6B", "B5A", "B5B", "B4A", "B4B", "B3A", "B3B", "B2A", "B2B", "B1A", "B1B", "B0", "BD"]
UNITS = {net: 2 ** (int(net[1]) - 1) for net in NETS[:16]} | {"B0": 1, "BD": 1}
# Halves A and B sit in mirrored slots, so that both see the same fringe from TOP at the row gaps.
SLOT = {"B8A": 0, "B8B": 7, "B7A": 1, "B7B": 6, "B6A": 2, "B6B": 5, "B5A": 3, "B5B": 4,
        "B4A": 0, "B4B": 7, "B3A": 1, "B3B": 6, "B2A": 2, "B2B": 5, "B1A": 3, "B1B": 3, "B0": 4, "BD": 4}

array = Array(COLUMNS, ROWS)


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


def draw():
    placed = placement()
    for (column, row), net in placed.items():
        array.active(column, row, SLOT[net])
    array.ring()
    array.top_plates("TOP")

    # BOTTOM-PLATE TRACKS: met2 under each column, one slot a net, from the net's highest unit down to its bus
    # Under the plates they are shielded from TOP, and the extracted weights stay within 0.02 units of binary,
    # so their lengths are left unmatched.
    taps = defaultdict(list)
    for column in range(1, COLUMNS - 1):
        highest = {placed[column, row]: row for row in range(1, ROWS - 1)}
        for net, row in highest.items():
            x = column * PITCH_X + SLOTS[SLOT[net]]
            array.box(MET2, x - 70, bus(net), x + 70, row * PITCH_Y - 115)
            array.pad(x, bus(net))
            taps[net].append(x)

    # BUSES AND PINS: each net drops in a column gap to the bottom edge, in port order
    bottom = bus(NETS[-1]) - 1300
    for index, net in enumerate(NETS):
        x = gap(round(index * (COLUMNS - 2) / (len(NETS) - 1)))
        array.box(MET2, x - 150, bottom, x + 150, bus(net))
        array.pad(x, bus(net))
        xs = taps[net] + [x]
        array.box(MET3, min(xs) - 300, bus(net) - 300, max(xs) + 300, bus(net) + 300)
        array.label(MET2, net, x, bottom + 300)


draw()
array.write("prism_cdac", GDS, PNG, 1000, 860)
