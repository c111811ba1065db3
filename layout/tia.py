import sys

import klayout.db as db

from kit import layer, new_layout, pcell, write

# npn13G2 with Nx=1, in its own coordinates
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
EMITTER = (-0.785, 0.77)
NPN_STRIP = 0.925
RING_SIDE = 2.9
RING_HALF = 0.25
RING_BOTTOM = -2.88
RING_TOP = 3.33

# neighbours share their substrate rings: 5.8 um apart in a row, rows 6.21 um apart,
# or 5.76 and 6.66 um where a mirrored row meets its neighbour bottom to bottom or top to top
PITCH = 5.8
Q1_COLUMNS = [(k - 2.5) * PITCH for k in range(6)]
UPPER_COLUMNS = [(k - 3.5) * PITCH for k in range(8)]

# row centres, and whether the row is mirrored
ROW_B = (0.0, True)
ROW_A = (5.76, False)
ROW_Q2 = (11.97, False)
ROW_Q3 = (18.18, False)
ROW_Q3_UPPER = (24.84, True)

VIA = 0.19
VIA_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36
GRID = 0.005

# input strap in the channel between the two q1 rows
IN_STRAP = (2.38, 3.38)

# ground strip along the bottom, the pin at its centre
BUS = (-3.9, -1.5)
PIN_HALF = 3.65
EDGE = -40.3


def snap(value):
    return round(value / GRID) * GRID


def at(row, y):
    centre, mirrored = row
    return centre - y if mirrored else centre + y


def span(row, low, high):
    return tuple(sorted((at(row, low), at(row, high))))


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(layer(self.layout, name)).insert(db.DBox(x1, y1, x2, y2))

    def place(self, cell, x, y, mirrored=False, turned=False):
        orientation = db.DTrans.M0 if mirrored else db.DTrans.R90 if turned else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(orientation, x, y)))

    def cuts(self, name, x1, y1, x2, y2, size=VIA, pitch=VIA_PITCH):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(name, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.cuts("Via1", x1, y1, x2, y2)

    def via2(self, x1, y1, x2, y2):
        self.cuts("Via2", x1, y1, x2, y2)

    def via3(self, x1, y1, x2, y2):
        self.cuts("Via3", x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(layer(self.layout, f"{metal}.text")).insert(text)

    def row(self, npn, row, columns):
        for x in columns:
            self.place(npn, x, row[0], row[1])

    def emitter_vias(self, x, row):
        self.via2(x - 0.8, row[0] - 0.7, x + 0.8, row[0] + 0.7)

    def collector_vias(self, x, row):
        low, high = span(row, *COLLECTOR)
        self.via1(x - 0.85, low + 0.02, x + 0.85, high - 0.02)

    def base_vias(self, x, row, half=0.3):
        low, high = span(row, *BASE)
        self.cuts("Via1", x - half, low + 0.025, x + half, high - 0.025, pitch=0.41)

    def ring_mesh(self, blocks, crossings_only=()):
        # a ring line under a signal strap is contacted only where the rings across it meet it,
        # to keep metal1 from under the strap
        bands = db.Region()
        contacts = []
        lines_across = {}
        for columns, lines in blocks:
            sides = [columns[0] - RING_SIDE] + [x + RING_SIDE for x in columns]
            left, right = sides[0] - RING_HALF, sides[-1] + RING_HALF
            for y in lines:
                if y in crossings_only:
                    contacts += [(x - 0.08, y - 0.08, x + 0.08, y + 0.08) for x in sides]
                    continue
                bands.insert(db.DBox(left, y - RING_HALF, right, y + RING_HALF).to_itype(self.layout.dbu))
                known = lines_across.get(y, (left, right))
                lines_across[y] = (min(left, known[0]), max(right, known[1]))
            for x in sides:
                bands.insert(db.DBox(x - RING_HALF, lines[0] - RING_HALF, x + RING_HALF,
                                     lines[-1] + RING_HALF).to_itype(self.layout.dbu))
                for low, high in zip(lines, lines[1:]):
                    contacts.append((x - 0.08, low + RING_HALF + 0.2, x + 0.08, high - RING_HALF - 0.2))
        for y, (left, right) in lines_across.items():
            contacts.append((left + 0.12, y - 0.08, right - 0.12, y + 0.08))
        self.top.shapes(layer(self.layout, "Metal1")).insert(bands.merged())
        for box in contacts:
            self.cuts("Cont", *box, size=CONTACT, pitch=CONTACT_PITCH)


def draw(path):
    layout, top = new_layout("tia")
    d = Drawing(layout, top)
    npn = pcell(layout, "npn13G2", Nx=1)
    rc = pcell(layout, "rppd", w="10u", l="5.25u")
    rf = pcell(layout, "rppd", w="2u", l="10.6u")
    sink = pcell(layout, "nmos", w="130u", l="1u", ng=10)

    d.row(npn, ROW_B, Q1_COLUMNS)
    d.row(npn, ROW_A, Q1_COLUMNS)
    d.row(npn, ROW_Q2, UPPER_COLUMNS)
    d.row(npn, ROW_Q3, UPPER_COLUMNS)
    d.row(npn, ROW_Q3_UPPER, UPPER_COLUMNS)

    # substrate rings, the q1 block and the upper rows
    q1_lines = [at(ROW_B, RING_TOP), at(ROW_A, RING_BOTTOM), at(ROW_A, RING_TOP)]
    upper_lines = [at(ROW_Q2, RING_BOTTOM), at(ROW_Q2, RING_TOP), at(ROW_Q3, RING_TOP), at(ROW_Q3_UPPER, RING_BOTTOM)]
    d.ring_mesh([(Q1_COLUMNS, q1_lines), (UPPER_COLUMNS, upper_lines)], crossings_only=(q1_lines[1],))
    ring_left = Q1_COLUMNS[0] - RING_SIDE - RING_HALF
    ring_right = Q1_COLUMNS[-1] + RING_SIDE + RING_HALF

    # feedback resistor turned in line with the channel, far end beside F
    rf_x, rf_y = -19.1, (IN_STRAP[0] + IN_STRAP[1]) / 2 - 1.0
    rf_far = rf_x - 11.03
    d.place(rf, rf_x, rf_y, turned=True)
    d.pin("Metal1", "FB", rf_far, rf_y + 0.02, rf_far + 0.3, rf_y + 1.98)

    # input strap, one via row at every q1 base
    d.box("Metal2", rf_x + 0.13, IN_STRAP[0], Q1_COLUMNS[-1] + NPN_STRIP, IN_STRAP[1])
    d.via1(rf_x + 0.13, IN_STRAP[0], rf_x + 0.43, IN_STRAP[1])
    for x in Q1_COLUMNS:
        d.base_vias(x, ROW_A)
        d.base_vias(x, ROW_B)
        d.box("Metal2", x - 0.35, IN_STRAP[1], x + 0.35, at(ROW_A, BASE[1]) - 0.02)
        d.box("Metal2", x - 0.35, at(ROW_B, BASE[1]) + 0.02, x + 0.35, IN_STRAP[0])

    # the pin sits at the middle of the strap, between the ground risers, and is reached from above
    d.pin("Metal2", "IN", -0.5, IN_STRAP[0], 0.5, IN_STRAP[1])

    # q1 emitters, one metal3 and metal4 strap a row, fed at its centre by two risers to the pin
    strap_left, strap_right = Q1_COLUMNS[0] - 1.0, Q1_COLUMNS[-1] + 1.0
    for row in (ROW_A, ROW_B):
        for x in Q1_COLUMNS:
            d.emitter_vias(x, row)
        low, high = row[0] - 0.8, row[0] + 0.8
        d.box("Metal3", strap_left, low, strap_right, high)
        d.box("Metal4", strap_left, low, strap_right, high)
        d.via3(strap_left, low, strap_right, high)
    for x in Q1_COLUMNS[2:4]:
        d.box("Metal4", x - 0.75, BUS[0], x + 0.75, ROW_A[0] + 0.8)
    for metal in ("Metal3", "Metal4"):
        d.box(metal, -PIN_HALF, BUS[0], PIN_HALF, BUS[1])
    d.via3(-PIN_HALF, BUS[0], PIN_HALF, BUS[1])
    d.pin("Metal3", "GND", -PIN_HALF, BUS[0], PIN_HALF, BUS[1])

    # ring mesh, tied down at the pin alone
    mesh_low, mesh_high = q1_lines[0] - RING_HALF, q1_lines[0] + RING_HALF
    d.box("Metal2", ring_left, mesh_low, ring_right, mesh_high)
    d.via1(ring_left + 0.3, mesh_low, ring_right - 0.3, mesh_high)
    d.via2(-PIN_HALF, mesh_low, PIN_HALF, mesh_high)

    # c1, one strap above each q1 row, row b brought up at the right end
    c1_a = (at(ROW_A, COLLECTOR[0]), at(ROW_A, COLLECTOR[0]) + 1.4)
    c1_b = (at(ROW_B, COLLECTOR[0]) - 1.44, at(ROW_B, COLLECTOR[0]))
    riser = (18.1, 19.7)
    for x in Q1_COLUMNS:
        d.collector_vias(x, ROW_A)
        d.collector_vias(x, ROW_B)
    d.box("Metal2", UPPER_COLUMNS[0] - 0.3, c1_a[0], UPPER_COLUMNS[-1] + 0.3, c1_a[1])
    d.box("Metal2", Q1_COLUMNS[0] - NPN_STRIP, c1_b[0], riser[1], c1_b[1])
    d.box("Metal2", riser[0], c1_b[0], riser[1], c1_a[1])

    # cascode row, emitters fed from the c1 strap, bases up to the vcas strap on metal3
    vcas = (at(ROW_Q2, BASE[0]) - 0.31, at(ROW_Q2, BASE[0]) + 0.09)
    for x in UPPER_COLUMNS:
        d.box("Metal2", x - 0.3, c1_a[1], x + 0.3, at(ROW_Q2, EMITTER[0]) + 0.1)
        d.base_vias(x + 0.83, ROW_Q2, half=0.095)
        d.box("Metal2", x + 0.55, vcas[0], x + 1.05, at(ROW_Q2, BASE[1]))
        d.via2(x + 0.55, vcas[0], x + 1.05, vcas[0] + 0.39)
        d.collector_vias(x, ROW_Q2)
    right = 35.0
    d.box("Metal3", UPPER_COLUMNS[0] + 0.5, vcas[0], right, vcas[1])
    d.pin("Metal3", "VCAS", right - 1.0, vcas[0], right, vcas[1])

    # node x along the cascode collectors, doubled on metal3 where most of rc's current flows
    x_strap = (at(ROW_Q2, COLLECTOR[0]), at(ROW_Q2, COLLECTOR[0]) + 1.92)
    rc_x, rc_y = 25.0, 14.4
    d.box("Metal2", UPPER_COLUMNS[0] - NPN_STRIP, x_strap[0], right, x_strap[1])
    d.box("Metal3", UPPER_COLUMNS[-3], x_strap[0], right, x_strap[1])
    d.via2(UPPER_COLUMNS[-3], x_strap[0], right, x_strap[1])
    d.pin("Metal2", "X", right - 1.0, x_strap[0], right, x_strap[0] + 1.0)

    # follower rows, sharing one vfc plate between their collectors
    vfc = (at(ROW_Q3, COLLECTOR[0]), at(ROW_Q3_UPPER, COLLECTOR[0]))
    upper_bases = (at(ROW_Q3_UPPER, BASE[0]) + 0.3, at(ROW_Q3_UPPER, BASE[0]) + 0.8)
    for x in UPPER_COLUMNS:
        d.base_vias(x, ROW_Q3, half=0.095)
        d.base_vias(x, ROW_Q3_UPPER, half=0.095)
        d.box("Metal2", x - 0.145, x_strap[1], x + 0.145, at(ROW_Q3, BASE[1]) - 0.02)
        d.box("Metal2", x - 0.145, upper_bases[0], x + 0.145, at(ROW_Q3_UPPER, BASE[1]) + 0.02)
        d.emitter_vias(x, ROW_Q3)
        d.emitter_vias(x, ROW_Q3_UPPER)
        d.collector_vias(x, ROW_Q3)
        d.collector_vias(x, ROW_Q3_UPPER)
    d.box("Metal2", UPPER_COLUMNS[0] - NPN_STRIP, vfc[0], UPPER_COLUMNS[-1] + NPN_STRIP, vfc[1])
    d.pin("Metal2", "VFC", UPPER_COLUMNS[-1], vfc[0], UPPER_COLUMNS[-1] + NPN_STRIP, vfc[1])

    # upper follower bases, joined to node x by one metal4 riser at the centre
    d.box("Metal2", UPPER_COLUMNS[0] - NPN_STRIP, upper_bases[0], UPPER_COLUMNS[-1] + NPN_STRIP, upper_bases[1])
    for low, high in (x_strap, upper_bases):
        d.box("Metal3", -0.5, low, 0.5, high)
        d.via2(-0.5, low, 0.5, high)
        d.via3(-0.3, low, 0.3, high)
    d.box("Metal4", -0.3, x_strap[0], 0.3, upper_bases[1])

    # collector load, x at the bottom, vt at the top
    d.place(rc, rc_x, rc_y)
    d.via1(rc_x + 0.05, rc_y - 0.43, rc_x + 9.95, rc_y - 0.13)
    vt_pad = (rc_y + 5.3, rc_y + 5.76)
    d.box("Metal2", rc_x, vt_pad[0], rc_x + 10.0, vt_pad[1])
    d.via1(rc_x + 0.05, rc_y + 5.38, rc_x + 9.95, rc_y + 5.68)
    d.via2(rc_x + 0.05, vt_pad[0], rc_x + 9.95, vt_pad[1])
    cell_top = at(ROW_Q3_UPPER, -3.33)
    d.box("Metal3", rc_x, vt_pad[0], rc_x + 10.0, cell_top)
    d.pin("Metal3", "VT", rc_x + 4.0, cell_top - 1.0, rc_x + 6.0, cell_top)

    # follower emitters, one metal3 strap a row, joined at the left and over the sink drains
    sink_x, sink_y = EDGE, 12.2
    f_bar = (-25.4, -24.2)
    lower_f = (ROW_Q3[0] - 0.8, ROW_Q3[0] + 0.8)
    upper_f = (ROW_Q3_UPPER[0] - 0.8, ROW_Q3_UPPER[0] + 0.8)
    for low, high in (lower_f, upper_f):
        d.box("Metal3", sink_x, low, UPPER_COLUMNS[-1] + NPN_STRIP, high)
    f_stub = (rf_y + 2.5, rf_y + 3.5)
    d.box("Metal3", f_bar[0], f_stub[0], f_bar[1], upper_f[1])
    d.box("Metal3", rf_far - 0.2, f_stub[0], f_bar[1], f_stub[1])
    d.pin("Metal3", "F", rf_far - 0.2, f_stub[0], rf_far + 0.8, f_stub[1])

    # follower sink, drains up to the f straps, sources down to its own ground bar
    d.place(sink, sink_x, sink_y)
    ground_bar = (sink_y - 1.9, sink_y - 0.7)
    for finger in range(11):
        x = sink_x + 0.15 + 1.38 * finger
        d.box("Metal1", x - 0.15, sink_y, x + 0.15, sink_y + 13.0)
        for step in range(16):
            y = sink_y + 0.3 + 0.82 * step
            d.box("Via1", x - VIA / 2, y, x + VIA / 2, y + VIA)
        if finger % 2:
            d.box("Metal2", x - 0.4, sink_y, x + 0.4, sink_y + 13.0)
            d.via2(x - 0.4, lower_f[0] + 0.1, x + 0.4, lower_f[1] - 0.1)
            d.via2(x - 0.4, upper_f[0] + 0.1, x + 0.4, sink_y + 12.9)
        else:
            d.box("Metal2", x - 0.4, ground_bar[1] - 0.1, x + 0.4, sink_y + 13.0)

    # sink gates
    gate_top = sink_y + 13.18
    d.box("GatPoly", sink_x + 0.34, gate_top - 0.05, sink_x + 13.76, gate_top + 0.5)
    for finger in range(10):
        x = sink_x + 0.34 + 1.38 * finger
        d.cuts("Cont", x + 0.1, gate_top + 0.1, x + 0.9, gate_top + 0.4, CONTACT, CONTACT_PITCH)
    d.box("Metal1", sink_x, gate_top + 0.12, sink_x + 13.76, gate_top + 0.38)
    d.pin("Metal1", "VBN", sink_x, gate_top + 0.12, sink_x + 1.0, gate_top + 0.38)

    # sink substrate tie and ground bar, returned to the pin on a strap of their own
    tie = pcell(layout, "ptap1", w="12u", l="0.78u")
    tie_x, tie_y = sink_x + 1.0, ground_bar[0] + 0.2
    d.place(tie, tie_x, tie_y)
    d.via1(tie_x + 0.3, tie_y + 0.14, tie_x + 11.7, tie_y + 0.64)
    for metal in ("Metal2", "Metal3"):
        d.box(metal, sink_x, ground_bar[0], sink_x + 14.1, ground_bar[1])
    d.via2(sink_x, ground_bar[0], sink_x + 14.1, ground_bar[1])
    d.box("Metal3", sink_x, BUS[0], sink_x + 2.0, ground_bar[1])
    d.box("Metal3", sink_x, BUS[0], -PIN_HALF, BUS[1])

    # substrate ties under the sink strap, left of the block
    bus_tie = pcell(layout, "ptap1", w="11u", l="0.78u")
    bus_tie_x, bus_tie_y = sink_x + 3.5, (BUS[0] + BUS[1]) / 2 - 0.39
    d.place(bus_tie, bus_tie_x, bus_tie_y)
    d.box("Metal2", bus_tie_x + 0.14, bus_tie_y + 0.09, bus_tie_x + 10.86, bus_tie_y + 0.69)
    d.via1(bus_tie_x + 0.3, bus_tie_y + 0.14, bus_tie_x + 10.7, bus_tie_y + 0.64)
    d.via2(bus_tie_x + 0.3, bus_tie_y + 0.14, bus_tie_x + 10.7, bus_tie_y + 0.64)

    write(layout, top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
