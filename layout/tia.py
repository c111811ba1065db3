import sys

import klayout.db as db

from kit import layer, new_layout, pcell, write

# npn13G2 with Nx=1, in its own coordinates
NPN_HALF_WIDTH = 3.35
NPN_STRIP = 0.925
NPN_BASE_STRIP = 0.975
COLLECTOR = (1.01, 1.25)
BASE = (-1.26, -1.02)
EMITTER = (-0.785, 0.77)

PITCH = 6.7
ROW_Q1 = 0.0
ROW_Q2 = 7.11
ROW_Q3 = 14.22
# the top row is mirrored so that both follower rows share one collector plate
ROW_Q3_MIRRORED = 21.78

Q1_COLUMNS = range(12)
UPPER_COLUMNS = range(3, 11)

LEFT = -8.0
RIGHT = 82.0

VIA = 0.19
VIA_PITCH = 0.48
CONTACT = 0.16
CONTACT_PITCH = 0.36


def column_x(column):
    return column * PITCH


class Drawing:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(layer(self.layout, name)).insert(db.DBox(x1, y1, x2, y2))

    def place(self, cell, x, y, mirrored=False):
        orientation = db.DTrans.M0 if mirrored else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(orientation, x, y)))

    def cuts(self, name, x1, y1, x2, y2, size=VIA, pitch=VIA_PITCH):
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(name, x, y, x + size, y + size)

    def via1(self, x1, y1, x2, y2):
        self.cuts("Via1", x1, y1, x2, y2)

    def via2(self, x1, y1, x2, y2):
        self.cuts("Via2", x1, y1, x2, y2)

    def pin(self, metal, net, x1, y1, x2, y2):
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(layer(self.layout, f"{metal}.text")).insert(text)

    def emitter_vias(self, x, y):
        self.via2(x - 0.8, y - 0.7, x + 0.8, y + 0.7)

    def collector_vias(self, x, y):
        self.via1(x - 0.85, y + COLLECTOR[0] + 0.02, x + 0.85, y + COLLECTOR[1] - 0.02)


def draw(path):
    layout, top = new_layout("tia")
    d = Drawing(layout, top)
    npn = pcell(layout, "npn13G2", Nx=1)
    rc = pcell(layout, "rppd", w="10u", l="5.25u")
    rf = pcell(layout, "rppd", w="2u", l="10.6u")
    sink = pcell(layout, "nmos", w="130u", l="1u", ng=10)
    tie = pcell(layout, "ptap1", w="12u", l="0.78u")

    # input row
    for column in Q1_COLUMNS:
        x = column_x(column)
        d.place(npn, x, ROW_Q1)
        d.emitter_vias(x, ROW_Q1)
        d.collector_vias(x, ROW_Q1)
    first, last = column_x(Q1_COLUMNS[0]), column_x(Q1_COLUMNS[-1])

    # input strap and feedback resistor
    rf_x, rf_y = -6.7, -1.07
    d.place(rf, rf_x, rf_y)
    d.box("Metal1", rf_x + 0.02, ROW_Q1 + BASE[1] - 0.3, last + NPN_BASE_STRIP, ROW_Q1 + BASE[1])
    d.pin("Metal1", "IN", -4.4, ROW_Q1 + BASE[1] - 0.3, -3.6, ROW_Q1 + BASE[1])
    d.pin("Metal1", "FB", rf_x + 0.02, rf_y + 10.73, rf_x + 1.98, rf_y + 11.03)

    # ground strap over the input emitters, 4 um wide for the whole cell's 7 mA
    ground_bottom, ground_top = ROW_Q1 - 0.63, ROW_Q1 + 3.37
    d.box("Metal3", first - 3.0, ground_bottom, last + NPN_HALF_WIDTH, ground_top)
    d.pin("Metal3", "GND", last + 2.35, ground_bottom, last + NPN_HALF_WIDTH, ground_top)

    # c1 strap
    c1_top = ROW_Q1 + 2.2
    d.box("Metal2", first - NPN_STRIP, ROW_Q1 + COLLECTOR[0], last + NPN_STRIP, c1_top)

    # cascode row
    for column in UPPER_COLUMNS:
        x = column_x(column)
        d.place(npn, x, ROW_Q2)
        d.box("Metal2", x - NPN_STRIP, c1_top, x + NPN_STRIP, ROW_Q2 + EMITTER[0])
        d.collector_vias(x, ROW_Q2)
    left_upper = column_x(UPPER_COLUMNS[0])
    right_upper = column_x(UPPER_COLUMNS[-1])
    vcas = (ROW_Q2 + BASE[1] - 0.48, ROW_Q2 + BASE[1])
    d.box("Metal1", left_upper - NPN_BASE_STRIP, vcas[0], RIGHT, vcas[1])
    d.pin("Metal1", "VCAS", RIGHT - 0.8, vcas[0], RIGHT, vcas[1])

    # node x strap, 2.9 um wide because all of rc's current enters at its right end
    spine_bottom, spine_top = ROW_Q2 + COLLECTOR[0], ROW_Q2 + 3.91
    rc_x, rc_y = 71.5, 9.93
    d.box("Metal2", left_upper - NPN_STRIP, spine_bottom, rc_x + 10.0, spine_top)
    d.pin("Metal2", "X", rc_x + 9.0, spine_bottom, rc_x + 10.0, spine_bottom + 0.8)

    # follower rows
    for column in UPPER_COLUMNS:
        x = column_x(column)
        d.place(npn, x, ROW_Q3)
        d.place(npn, x, ROW_Q3_MIRRORED, mirrored=True)
        d.box("Metal1", x - 0.5, spine_top - 0.7, x + 0.5, ROW_Q3 + BASE[1])
        d.via1(x - 0.5, spine_top - 0.65, x + 0.5, spine_top - 0.05)
        d.emitter_vias(x, ROW_Q3)
        d.emitter_vias(x, ROW_Q3_MIRRORED)

    # upper follower bases, joined to node x by two risers between columns
    upper_bases = (ROW_Q3_MIRRORED - BASE[1], ROW_Q3_MIRRORED - BASE[1] + 0.48)
    d.box("Metal1", left_upper - NPN_BASE_STRIP, upper_bases[0], right_upper + NPN_BASE_STRIP, upper_bases[1])
    for column in (UPPER_COLUMNS[0] + 0.5, UPPER_COLUMNS[-1] - 0.5):
        x = column_x(column)
        d.box("Metal2", x - 0.25, spine_top - 0.5, x + 0.25, upper_bases[1])
        d.via1(x - 0.25, upper_bases[0] + 0.02, x + 0.25, upper_bases[1] - 0.02)

    # follower collectors
    vfc_top = ROW_Q3_MIRRORED - COLLECTOR[0]
    d.box("Metal1", left_upper - NPN_STRIP, ROW_Q3 + COLLECTOR[0], right_upper + NPN_STRIP, vfc_top)
    d.box("Metal1", right_upper, ROW_Q3 + 2.8, RIGHT, vfc_top)
    d.pin("Metal1", "VFC", RIGHT - 0.8, ROW_Q3 + 2.8, RIGHT, vfc_top)

    # follower emitters, one strap over each row
    sink_x, sink_y = -1.0, 6.2
    f_joint = sink_x + 15.0
    f_end = right_upper + NPN_HALF_WIDTH
    lower_f = (ROW_Q3 + EMITTER[0], ROW_Q3 + EMITTER[1])
    upper_f = (ROW_Q3_MIRRORED - EMITTER[1], ROW_Q3_MIRRORED - EMITTER[0])
    d.box("Metal3", LEFT, lower_f[0], f_end, lower_f[1])
    d.box("Metal3", f_joint, upper_f[0], f_end, upper_f[1])
    d.box("Metal3", f_joint, lower_f[0], f_joint + 1.2, upper_f[1])
    d.pin("Metal3", "F", LEFT, lower_f[0], LEFT + 1.0, lower_f[1])

    # collector load
    d.place(rc, rc_x, rc_y)
    d.via1(rc_x + 0.05, rc_y - 0.43, rc_x + 9.95, rc_y - 0.13)
    vt_pad = (rc_x, rc_y + 5.3, rc_x + 10.0, rc_y + 5.76)
    d.box("Metal2", *vt_pad)
    d.via1(rc_x + 0.05, rc_y + 5.38, rc_x + 9.95, rc_y + 5.68)
    d.via2(rc_x + 0.05, vt_pad[1], rc_x + 9.95, vt_pad[3])

    # supply strap and riser down to rc
    vt_bottom, vt_top = ROW_Q3_MIRRORED + 1.85, ROW_Q3_MIRRORED + 4.85
    d.box("Metal3", rc_x, vt_pad[1], rc_x + 10.0, vt_top)
    d.box("Metal3", LEFT, vt_bottom, RIGHT, vt_top)
    d.pin("Metal3", "VT", LEFT, vt_bottom, LEFT + 1.0, vt_top)

    # follower sink, drains up to the lower emitter strap and sources down to a ground bar
    d.place(sink, sink_x, sink_y)
    ground_bar = (sink_x, sink_y - 1.9, sink_x + 14.1, sink_y - 0.7)
    d.box("Metal2", *ground_bar)
    for finger in range(11):
        x = sink_x + 0.15 + 1.38 * finger
        d.box("Metal1", x - 0.15, sink_y, x + 0.15, sink_y + 13.0)
        for step in range(16):
            y = sink_y + 0.3 + 0.82 * step
            d.box("Via1", x - VIA / 2, y, x + VIA / 2, y + VIA)
        if finger % 2:
            d.box("Metal2", x - 0.4, sink_y, x + 0.4, sink_y + 13.0)
            d.via2(x - 0.4, ROW_Q3 - 0.7, x + 0.4, ROW_Q3 + 0.7)
        else:
            d.box("Metal2", x - 0.4, ground_bar[3] - 0.1, x + 0.4, sink_y + 13.0)

    # sink gates
    gate_top = sink_y + 13.18
    d.box("GatPoly", sink_x + 0.34, gate_top - 0.05, sink_x + 13.76, gate_top + 0.5)
    for finger in range(10):
        x = sink_x + 0.34 + 1.38 * finger
        d.cuts("Cont", x + 0.1, gate_top + 0.1, x + 0.9, gate_top + 0.4, CONTACT, CONTACT_PITCH)
    d.box("Metal1", LEFT, gate_top + 0.12, sink_x + 13.76, gate_top + 0.38)
    d.pin("Metal1", "VBN", LEFT, gate_top + 0.12, LEFT + 1.0, gate_top + 0.38)

    # substrate tie and the sink's way down to the ground strap
    tie_x, tie_y = sink_x + 1.0, ground_bar[1] + 0.2
    d.place(tie, tie_x, tie_y)
    d.via1(tie_x + 0.3, tie_y + 0.14, tie_x + 11.7, tie_y + 0.64)
    d.via2(*ground_bar)
    d.box("Metal3", sink_x, ground_top, sink_x + 14.1, ground_bar[3])

    write(layout, top, path)


if __name__ == "__main__":
    draw(sys.argv[1])
