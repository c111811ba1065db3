import sys

import klayout.db as db

from kit import layer, new_layout, pcell, write

# npn13G2 Nx=1 as the kit draws it, about its origin
COLLECTOR_STRIP = (1.01, 1.25)
BASE_MIDDLE = -1.14
EMITTER_HALF = 0.925
RING_METAL = (2.7, 3.1)
RING_TOP = 3.5

# metal1 on the outer side of each row's ring, as far as it goes from the inner collector strap
RING_LINE = (3.27, 3.53)
RING_LINE_GAP = 0.6

# rppd w=4u l=2.8u and nmos w=114u ng=6
LOAD_WIDTH = 4.0
LOAD_LOW_CUT = (-0.375, -0.185)
LOAD_HIGH_CUT = (2.985, 3.175)
FINGER_PITCH = 1.38
FINGER_LENGTH = 19.0
POLY_END = 0.18
TAIL_WIDTH = 8.58

# neighbouring npn13G2 share their substrate ring, in a row and between the two rows
PITCH = 5.8
ROW_STEP = 5.76
COLUMNS = 18
MIDDLE = (COLUMNS - 1) * PITCH / 2
LEFT = -3.35
RIGHT = (COLUMNS - 1) * PITCH + 3.35

VIA = 0.19
VIA_SPACE = 0.22
VIA_ARRAY_SPACE = 0.29
CONTACT = 0.16
CONTACT_SPACE = 0.18

# collector straps, outwards from the centre of their row, 4 um apart so that OUTP and OUTN
# couple little along the row
INNER_STRAP = (2.0, 2.5)
OUTER_STRAP = (6.5, 7.0)

# base straps in the channel between the rows
INP_STRAP = (-2.1, -1.8)
INN_STRAP = (-3.96, -3.66)

EMITTER_STRAP_HALF = 0.5
DUMMY_BARS = {0: (-0.925, -0.6), COLUMNS - 1: (0.6, 0.925)}

RISER_HALF = 1.0
RISER_OFFSET = 3.0
TRUNK_HALF = 0.75

LOAD_GAP = 1.0
LOAD_Y = 8.5
LOAD_PAD = (LOAD_Y - 0.7, LOAD_Y + 0.3)
VT_STRAP = (LOAD_Y + 2.7, LOAD_Y + 4.7)

TAIL_TOP = -17.3
DRAIN_BUS = (-16.5, -14.5)
GROUND_BUS = (-39.48, -37.48)

layout, top = new_layout("input_stage")


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(layout, name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(name, net, x1, y1, x2, y2):
    rect(name + ".pin", x1, y1, x2, y2)
    top.shapes(layer(layout, name + ".pin")).insert(db.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def fit(length, size, space):
    return max(1, int((length + space) / (size + space) + 1e-9))


def cuts(name, x1, y1, x2, y2, size=VIA, space=VIA_SPACE):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = fit(x2 - x1, size, space)
    rows = fit(y2 - y1, size, space)

    # arrays of more than three by three need the wider space
    if columns > 3 and rows > 3 and space < VIA_ARRAY_SPACE:
        space = VIA_ARRAY_SPACE
        columns = fit(x2 - x1, size, space)
        rows = fit(y2 - y1, size, space)

    x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2, inset=0.06):
    for level in range(lower, upper):
        cuts(f"Via{level}", x1 + inset, y1 + inset, x2 - inset, y2 - inset)
        if level > lower:
            rect(f"Metal{level}", x1, y1, x2, y2)


def place(cell, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


# input pair
npn = pcell(layout, "npn13G2", Nx=1)
rows = [
    # centre, mirrored, side of the odd columns, inner and outer collector nets, base stub offset
    (0.0, False, "P", ("OUTN", "OUTP"), -0.6),
    (-ROW_STEP, True, "N", ("OUTP", "OUTN"), 0.6),
]
collector_net = {"P": "OUTN", "N": "OUTP"}
base_net = {"P": "INP", "N": "INN"}
base_strap = {"INP": INP_STRAP, "INN": INN_STRAP}
first = PITCH
last = (COLUMNS - 2) * PITCH

outer_stubs = set()
for centre, mirrored, odd_side, (inner_net, outer_net), stub_offset in rows:
    direction = -1 if mirrored else 1
    even_side = "N" if odd_side == "P" else "P"
    collector_strap = {inner_net: INNER_STRAP, outer_net: OUTER_STRAP}

    for column in range(COLUMNS):
        place(npn, column * PITCH, centre, mirrored)

    # collector straps
    for low, high in (INNER_STRAP, OUTER_STRAP):
        rect("Metal2", first - 0.5, centre + direction * low, last + 0.5, centre + direction * high)

    # emitter strap
    rect("Metal3", first - EMITTER_HALF, centre - EMITTER_STRAP_HALF,
         last + EMITTER_HALF, centre + EMITTER_STRAP_HALF)

    for column in range(1, COLUMNS - 1):
        x = column * PITCH
        side = odd_side if column % 2 else even_side

        # collector stub
        low, high = collector_strap[collector_net[side]]
        rect("Metal1", x - 0.2, centre + direction * COLLECTOR_STRIP[0], x + 0.2, centre + direction * high)
        if (low, high) == OUTER_STRAP:
            outer_stubs.add(column)
        cuts("Via1", x - 0.095, centre + direction * (low + 0.1), x + 0.095, centre + direction * (high - 0.1))

        # base stub into the channel
        low, high = base_strap[base_net[side]]
        stub = x + stub_offset
        rect("Metal1", stub - 0.15, centre + direction * BASE_MIDDLE, stub + 0.15, high if mirrored else low)
        cuts("Via1", stub - 0.095, low + 0.055, stub + 0.095, high - 0.055)

        # emitter
        cuts("Via2", x - 0.3, centre - 0.095, x + 0.3, centre + 0.095)

    # dummy emitters onto their tie bars
    for column, (bar_left, bar_right) in DUMMY_BARS.items():
        x = column * PITCH
        cuts("Via1", x + bar_left, centre - 0.095, x + bar_right, centre + 0.095)

# base straps, each led out to one side of the cell
rect("Metal2", LEFT, INN_STRAP[0], last + 0.8, INN_STRAP[1])
rect("Metal2", first - 0.8, INP_STRAP[0], RIGHT, INP_STRAP[1])
pin("Metal2", "INN", LEFT, INN_STRAP[0], LEFT + 1.0, INN_STRAP[1])
pin("Metal2", "INP", RIGHT - 1.0, INP_STRAP[0], RIGHT, INP_STRAP[1])

# dummy ties up to the vt strap, and the contacted outer rings down to the ground bus
# the dummies sit on vt rather than on ground, because devices with every terminal at the
# substrate's potential stalled ngspice's operating point at fast_cold
for column, (bar_left, bar_right) in DUMMY_BARS.items():
    x = column * PITCH
    ring_left, ring_right = (-RING_METAL[1], -RING_METAL[0]) if column == 0 else RING_METAL
    rect("Metal1", x + bar_left, -ROW_STEP - COLLECTOR_STRIP[1], x + bar_right, VT_STRAP[1])
    pad = (x + bar_left - 0.4, x + bar_right + 0.4)
    rect("Metal1", pad[0], VT_STRAP[0], pad[1], VT_STRAP[1])
    stack(1, 3, pad[0], VT_STRAP[0], pad[1], VT_STRAP[1])
    rect("Metal1", x + ring_left, RING_TOP, x + ring_right, GROUND_BUS[0])
    cuts("Via1", x + ring_left + 0.105, GROUND_BUS[0] + 0.08, x + ring_right - 0.105, GROUND_BUS[1] - 0.08)
    cuts("Cont", x + ring_left + 0.12, -ROW_STEP - RING_TOP + 0.1, x + ring_right - 0.12, RING_TOP - 0.1,
         CONTACT, CONTACT_SPACE)

# collector risers up to the loads
outn_riser = (MIDDLE - RISER_OFFSET - RISER_HALF, MIDDLE - RISER_OFFSET + RISER_HALF)
outp_riser = (MIDDLE + RISER_OFFSET - RISER_HALF, MIDDLE + RISER_OFFSET + RISER_HALF)
for (x1, x2), net in ((outn_riser, "OUTN"), (outp_riser, "OUTP")):
    rect("Metal4", x1, -ROW_STEP - OUTER_STRAP[1], x2, LOAD_PAD[1])
    for centre, mirrored, _, (inner_net, _), _ in rows:
        low, high = INNER_STRAP if inner_net == net else OUTER_STRAP
        if mirrored:
            low, high = centre - high, centre - low
        stack(2, 4, x1, low, x2, high)
    pin("Metal4", net, x1, 1.5, x2, 3.0)

# outer ring lines, contacted along their length and bridged on metal2 over the metal1 that
# crosses them
# both rows are broken alike, at every outer stub, at the dummy bars (which cross the first
# row's line alone) and under both risers, so that both sides see the same metal
breaks = {(column * PITCH - 0.2, column * PITCH + 0.2) for column in outer_stubs}
for x1, x2 in (outn_riser, outp_riser):
    column = round((x1 + x2) / 2 / PITCH)
    breaks.add((column * PITCH - 0.2, column * PITCH + 0.2))
for column, (bar_left, bar_right) in DUMMY_BARS.items():
    breaks.add((column * PITCH + bar_left, column * PITCH + bar_right))
gaps = [(x1 - RING_LINE_GAP, x2 + RING_LINE_GAP) for x1, x2 in sorted(breaks)]
ends = [-RING_METAL[1]] + [x for gap in gaps for x in gap] + [(COLUMNS - 1) * PITCH + RING_METAL[1]]
contact_span = (-RING_METAL[0] + 0.4, (COLUMNS - 1) * PITCH + RING_METAL[0] - 0.4)

for centre, mirrored, *_ in rows:
    low, high = sorted(centre - y if mirrored else centre + y for y in RING_LINE)
    middle = (low + high) / 2
    for start, end in zip(ends[::2], ends[1::2]):
        rect("Metal1", start, low, end, high)
        cuts("Cont", max(start + 0.4, contact_span[0]), low + 0.05, min(end - 0.4, contact_span[1]), high - 0.05,
             CONTACT, CONTACT_SPACE)
    for left, right in gaps:
        rect("Metal2", left - 0.29, low, right + 0.29, high)
        rect("Via1", left - 0.24, middle - 0.095, left - 0.05, middle + 0.095)
        rect("Via1", right + 0.05, middle - 0.095, right + 0.24, middle + 0.095)

# loads
load = pcell(layout, "rppd", w="4u", l="2.8u")
for origin, riser in ((MIDDLE - LOAD_GAP - LOAD_WIDTH, outn_riser), (MIDDLE + LOAD_GAP, outp_riser)):
    place(load, origin, LOAD_Y)
    cuts("Via1", origin + 0.08, LOAD_Y + LOAD_LOW_CUT[0], origin + LOAD_WIDTH - 0.08, LOAD_Y + LOAD_LOW_CUT[1])
    rect("Metal2", origin + 0.02, LOAD_PAD[0], origin + LOAD_WIDTH - 0.02, LOAD_PAD[1])
    stack(2, 4, riser[0], LOAD_PAD[0], riser[1], LOAD_PAD[1])
    cuts("Via1", origin + 0.08, LOAD_Y + LOAD_HIGH_CUT[0], origin + LOAD_WIDTH - 0.08, LOAD_Y + LOAD_HIGH_CUT[1])
    rect("Metal2", origin + 0.02, VT_STRAP[0], origin + LOAD_WIDTH - 0.02, LOAD_Y + 3.5)
    cuts("Via2", origin + 0.08, VT_STRAP[0] + 0.06, origin + LOAD_WIDTH - 0.08, LOAD_Y + 3.44)

rect("Metal3", LEFT, VT_STRAP[0], RIGHT, VT_STRAP[1])
pin("Metal3", "VT", MIDDLE - 1.0, VT_STRAP[0], MIDDLE + 1.0, VT_STRAP[1])

# tail
tail = pcell(layout, "nmos", w="114u", l="1u", ng=6)
tail_x = MIDDLE - TAIL_WIDTH / 2
tail_y = TAIL_TOP - FINGER_LENGTH - POLY_END
place(tail, tail_x, tail_y)

# drains up to the emitter trunk and sources down to the ground bus, on Metal2 over every
# strip, because the kit's Metal1 strip is too narrow for the 0.7 mA of an inner drain
for index in range(7):
    x = tail_x + 0.15 + index * FINGER_PITCH
    rect("Metal1", x - 0.2, tail_y, x + 0.2, tail_y + FINGER_LENGTH)
    cuts("Via1", x - 0.095, tail_y + 0.1, x + 0.095, tail_y + FINGER_LENGTH - 0.1)
    if index % 2:
        rect("Metal2", x - 0.4, tail_y, x + 0.4, DRAIN_BUS[1])
    else:
        rect("Metal2", x - 0.4, GROUND_BUS[0], x + 0.4, tail_y + FINGER_LENGTH)

# gate strap below the fingers
rect("GatPoly", tail_x + 0.34, tail_y - 0.9, tail_x + TAIL_WIDTH - 0.34, tail_y - POLY_END)
for index in range(6):
    x = tail_x + 0.84 + index * FINGER_PITCH
    rect("Cont", x - 0.08, tail_y - 0.62, x + 0.08, tail_y - 0.46)
rect("Metal1", MIDDLE - 9.0, tail_y - 0.72, tail_x + TAIL_WIDTH - 0.34, tail_y - 0.36)
pin("Metal1", "VBN", MIDDLE - 9.0, tail_y - 0.72, MIDDLE - 8.0, tail_y - 0.36)

# emitter trunk from both rows to the tail drains
rect("Metal2", MIDDLE - 3.2, DRAIN_BUS[0], MIDDLE + 3.2, DRAIN_BUS[1])
rect("Metal4", MIDDLE - TRUNK_HALF, DRAIN_BUS[0], MIDDLE + TRUNK_HALF, EMITTER_STRAP_HALF)
for centre, *_ in rows:
    stack(3, 4, MIDDLE - TRUNK_HALF, centre - EMITTER_STRAP_HALF, MIDDLE + TRUNK_HALF, centre + EMITTER_STRAP_HALF)
stack(2, 4, MIDDLE - TRUNK_HALF, DRAIN_BUS[0], MIDDLE + TRUNK_HALF, DRAIN_BUS[1])

# ground bus and substrate ties
rect("Metal2", LEFT, GROUND_BUS[0], RIGHT, GROUND_BUS[1])
pin("Metal2", "GND", LEFT, GROUND_BUS[0], LEFT + 1.0, GROUND_BUS[1])
tie = pcell(layout, "ptap1")
tie_y = (GROUND_BUS[0] + GROUND_BUS[1]) / 2 - 0.39
for index in range(17):
    x = 1.5 + index * 6.0
    place(tie, x, tie_y)
    cuts("Via1", x + 0.295, tie_y + 0.295, x + 0.485, tie_y + 0.485)

# ties beside the tail keep its far end within the latch-up distance of a substrate tie
for x in (tail_x - 1.81, tail_x + TAIL_WIDTH + 1.03):
    for height in (2.0, 8.0, 14.0, 18.0):
        place(tie, x, tail_y + height)
        cuts("Via1", x + 0.295, tail_y + height + 0.295, x + 0.485, tail_y + height + 0.485)
    rect("Metal2", x + 0.14, GROUND_BUS[0], x + 0.64, tail_y + 18.64)

write(layout, top, sys.argv[1])
