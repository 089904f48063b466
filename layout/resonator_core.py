"""Resonator core of sable-notch: common-centroid MIM array and its switch row, drawn with klayout.db."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met1_pin": (68, 16), "met3_label": (70, 5), "met3_pin": (70, 16),
}

# unit counts of every ratio capacitor; every assignment below follows from this table
COUNTS = {"ci1": 20, "b": 9, "a1": 7, "k1": 7, "ci2": 21, "k2": 14, "a2": 6}

# top plate (capm side) first, as in the schematic
PLATES = {
    "ci1": ("vg1", "v1"), "b": ("n1", "b1a"), "a1": ("n1", "a1a"), "k1": ("n1", "k1a"),
    "ci2": ("vg2", "v2"), "k2": ("n2", "k2a"), "a2": ("n2", "a2a"), "dummy": ("vcm", "vcm"),
}

# fractional cells, side in um (w, l), from the outside in on the left and on the right
FRACTIONAL = [
    ("trim", "vg1", "v1", 4.79, 4.79),
    ("dither", "n1", "d1a", 1.845, 1.845),
    ("test_dac", "n2", "t2a", 3.38, 3.38),
]

# The damping capacitor sits under the switch row, below its two switches, because every femtofarad on
# its toggled plate adds to the damping. Its top plate dmp and the gate node dmpg stay off the bus.
DAMPING = ("damping", "dmp", "vcm", 4.68, 4.68)
DAMPING_SWITCHES = ("s2dv", "s2dg")

COLUMNS, ROWS = 7, 13

UNIT = 5.0
ROW_PITCH = 6.5
TRACK_PITCH = 0.8
# vcm tracks at both sides of the top-plate tracks, and first under the tab, shield the top plates
# from the bottom-plate tracks of the next column. An empty track (None) keeps each integrator's
# virtual ground and shared plate, one node while it integrates, away from the other tracks, because
# every femtofarad there loads the op-amp.
BOTTOM_TRACKS = ["vcm", "v1", "b1a", "a1a", "k1a", "v2", "k2a", "a2a"]
TOP_TRACKS = ["vcm", None, "vg1", "n1", None, "vg2", "n2", None, "vcm"]

# Top plates leave the array upwards and bottom plates downwards, so no track of a top plate crosses one
# of a bottom plate. The top-plate nets come down at the sides to the switches at the ends of the row.
TOP_BUS = ["vcm", None, "vg1", "n1", None, "vg2", "n2"]

# horizontal met3 bus between the array and the switches, from the array down; v1 and v2 first, so that
# their lines from the array cross nothing. The two empty slots keep every track where the notch was tuned.
BUS = ["v1", "v2", None, "b1a", "a1a", "k1a", "d1a", "k2a", "a2a", "t2a", "vin", "vsel", "dac1", "dac2",
       "dact", "dith", None, "test", "testb", "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b",
       "phi2d", "phi2db", "vcm"]

PORTS = ["vin", "vcm", "v1", "vg1", "v2", "vg2", "dac1", "dac2", "dact", "dith", "test", "testb",
         "phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db", "vdd", "vss"]

# transmission gates: name, the two switched nets, nfet gate, pfet gate, nfet and pfet widths; the
# shared-plate switches sit at the row's ends, under the lines that bring their top-plate nets down
SWITCHES = [
    ("s1nc", "vcm", "n1", "phi1", "phi1b", 12, 24),
    ("s1ng", "vg1", "n1", "phi2", "phi2b", 12, 24),
    ("sin", "vin", "vsel", "testb", "test", 6, 12),
    ("stn", "vcm", "vsel", "test", "testb", 6, 12),
    ("s1ba", "vsel", "b1a", "phi1d", "phi1db", 6, 12),
    ("s1bc", "vcm", "b1a", "phi2d", "phi2db", 6, 12),
    ("s1aa", "vcm", "a1a", "phi1d", "phi1db", 6, 12),
    ("s1ar", "dac1", "a1a", "phi2d", "phi2db", 6, 12),
    ("s1ka", "vcm", "k1a", "phi1d", "phi1db", 6, 12),
    ("s1kv", "v2", "k1a", "phi2d", "phi2db", 6, 12),
    ("s1da", "vcm", "d1a", "phi1d", "phi1db", 1, 2),
    ("s1dr", "dith", "d1a", "phi2d", "phi2db", 1, 2),
    ("s2kv", "v1", "k2a", "phi2d", "phi2db", 6, 12),
    ("s2kc", "vcm", "k2a", "phi1d", "phi1db", 6, 12),
    ("s2ac", "vcm", "a2a", "phi2d", "phi2db", 6, 12),
    ("s2ar", "dac2", "a2a", "phi1d", "phi1db", 6, 12),
    ("s2tc", "vcm", "t2a", "phi2d", "phi2db", 1, 2),
    ("s2tr", "dact", "t2a", "phi1d", "phi1db", 1, 2),
    ("s2dv", "v2", "dmp", "phi2d", "phi2db", 1, 2),
    ("s2dg", "dmpg", "dmp", "phi1", "phi1b", 1, 2),
    ("s2dt", "dmpg", "vg2", "test", "testb", 2, 4),
    ("s2dc", "vcm", "dmpg", "testb", "test", 1, 2),
    ("s2ng", "vg2", "n2", "phi1", "phi1b", 12, 24),
    ("s2nc", "vcm", "n2", "phi2", "phi2b", 12, 24),
]

GATE_LENGTH = 0.35
CONTACT_COLUMN = 0.36
FINGER_WIDTH = 3.0


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(name, snap(x), snap(y)))

    def via1(self, x, y):
        self.square("via", x, y, 0.075)
        self.square("met1", x, y, 0.16)
        self.square("met2", x, y, 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("met2", x, y, 0.185)
        self.square("met3", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.square("met3", x, y, 0.2)
        self.square("met4", x, y, 0.2)


# unit assignment

TRIPLES = [((1, 0), (0, 1), (-1, -1)), ((-1, 0), (0, -1), (1, 1)),
           ((2, 0), (0, 2), (-2, -2)), ((-2, 0), (0, -2), (2, 2))]


def assign(counts, columns=COLUMNS, rows=ROWS):
    """Net group of every cell (x, y) about the array's centre, each group's centroid on the centre."""
    half_x, half_y = columns // 2, rows // 2
    cells = [(x, y) for y in range(-half_y, half_y + 1) for x in range(-half_x, half_x + 1)]
    groups = dict(counts)
    groups["dummy"] = len(cells) - sum(counts.values())
    if groups["dummy"] < 0:
        raise ValueError(f"{sum(counts.values())} units do not fit {len(cells)} cells")

    # odd groups: the largest takes the centre, the others take mirrored triples
    odd = sorted((name for name in groups if groups[name] % 2), key=lambda name: (name == "dummy", -groups[name]))
    if len(odd) > 1 + len(TRIPLES):
        raise ValueError(f"{len(odd)} odd counts, at most {1 + len(TRIPLES)} can be centred")
    placed = {}
    remaining = dict(groups)
    for number, name in enumerate(odd):
        spots = [(0, 0)] if number == 0 else TRIPLES[number - 1]
        for spot in spots:
            placed[spot] = name
        remaining[name] -= len(spots)

    # the rest in mirrored pairs, spread by each group's share still to place
    pairs = [(x, y) for (x, y) in cells if (y > 0 or (y == 0 and x > 0)) and (x, y) not in placed]
    total = {name: remaining[name] // 2 for name in remaining}
    left = dict(total)
    for spot in pairs:
        name = max((name for name in left if left[name] > 0), key=lambda name: (left[name] / total[name], total[name]))
        left[name] -= 1
        placed[spot] = name
        placed[(-spot[0], -spot[1])] = name
    return placed


def check_centroids(placed):
    sums = {}
    for (x, y), name in placed.items():
        entry = sums.setdefault(name, [0, 0, 0])
        entry[0] += x
        entry[1] += y
        entry[2] += 1
    for name, (sum_x, sum_y, count) in sums.items():
        if sum_x or sum_y:
            raise ValueError(f"{name}: centroid off the centre by ({sum_x / count}, {sum_y / count})")
    return {name: entry[2] for name, entry in sums.items()}


# MIM columns

def spread(lower, size, pitch=0.8, margin=0.24):
    count = int((size - 2 * margin) / pitch + 1e-9) + 1
    start = lower + (size - pitch * (count - 1)) / 2
    return [start + pitch * k for k in range(count)]


class Column:
    """One column of cells: met2 bottom-plate tracks under a met3 tab, the capacitors, met4 top-plate tracks."""

    def __init__(self, x, bottom, top):
        self.x = x
        self.capm_x = x + len(bottom) * TRACK_PITCH + 0.4
        self.bottom_tracks = [(net, x + 0.4 + TRACK_PITCH * k) for k, net in enumerate(bottom)]
        self.top_tracks = [(net, self.capm_x + 7.4 + TRACK_PITCH * k) for k, net in enumerate(top) if net]
        self.bottom_x = {net: spot for net, spot in reversed(self.bottom_tracks)}
        self.top_x = {net: spot for net, spot in reversed(self.top_tracks)}
        self.width = self.capm_x - x + 7.6 + TRACK_PITCH * (len(top) - 1) + 0.6

    def cell(self, drawing, y, top_net, bottom_net, width=UNIT, height=UNIT):
        """A capacitor in the unit slot whose lower edge is y."""
        left = snap(self.capm_x + (UNIT - width) / 2)
        low = snap(y + (UNIT - height) / 2)
        middle = y + UNIT / 2
        drawing.box("capm", left, low, left + width, low + height)
        drawing.box("met3", self.x, low - 0.14, left + width + 0.14, low + height + 0.14)
        drawing.box("met4", left, low, left + width, low + height)

        # via3 grid on the top plate, 0.8 um pitch, at least 0.24 um from the capm edge
        for via_x in spread(left, width):
            for via_y in spread(low, height):
                drawing.square("via3", via_x, via_y, 0.1)

        # top plate out to its track: met4, then met3 under the other tracks
        stub = self.capm_x + 6.6
        drawing.box("met4", left + width / 2, middle - 0.5, stub + 0.2, middle + 0.5)
        drawing.square("via3", stub, middle, 0.1)
        last = self.top_tracks[-1][1]
        drawing.box("met3", stub - 0.2, middle - 0.2, last + 0.2, middle + 0.2)
        drawing.via3(self.top_x[top_net], middle)

        drawing.via2(self.bottom_x[bottom_net], middle)

    def tracks(self, drawing, low, high):
        """Bottom-plate met2 tracks from the cells down to a met3 pad, where they continue on met4."""
        for net, x in self.bottom_tracks:
            drawing.box("met2", x - 0.16, low - 0.185, x + 0.16, high + 0.3)
            drawing.box("met3", x - 0.2, low - 0.65, x + 0.2, low + 0.2)
            drawing.square("via2", x, low, 0.1)
            drawing.square("met2", x, low, 0.185)
            drawing.square("via3", x, low - 0.45, 0.1)
        return [(net, x, low - 0.25) for net, x in self.bottom_tracks]


# transistors

def transistor(drawing, x0, y0, width, fingers, gate_side):
    """Fingers along x, sources up to a met1 strap above, drains down to one below, gate pad at one end;
    implants, lvtn and wells come with the row.

    Returns the x span, the source and drain strap heights, the gate pad centre and the contact columns."""
    finger = width / fingers
    length = fingers * GATE_LENGTH + (fingers + 1) * CONTACT_COLUMN
    drawing.box("diff", x0, y0, x0 + length, y0 + finger)

    source_y = y0 + finger + 0.48
    drain_y = y0 - 1.0
    columns = []
    contacts = int((finger - 0.12 + 0.17) / 0.34 + 1e-9)
    span = (2 * contacts - 1) * 0.17
    first = snap(y0 + (finger - span) / 2)
    for column in range(fingers + 1):
        x = x0 + column * (CONTACT_COLUMN + GATE_LENGTH) + CONTACT_COLUMN / 2
        columns.append(x)
        for k in range(contacts):
            drawing.box("licon", x - 0.085, first + 0.34 * k, x + 0.085, first + 0.34 * k + 0.17)
        if column % 2 == 0:
            drawing.box("li", x - 0.085, first - 0.08, x + 0.085, source_y + 0.165)
            drawing.square("mcon", x, source_y, 0.085)
        else:
            drawing.box("li", x - 0.085, drain_y - 0.165, x + 0.085, first + span + 0.08)
            drawing.square("mcon", x, drain_y, 0.085)

    bar_low, bar_high = y0 - 0.53, y0 - 0.2
    for gate in range(fingers):
        x = x0 + CONTACT_COLUMN + gate * (CONTACT_COLUMN + GATE_LENGTH)
        drawing.box("poly", x, bar_low, x + GATE_LENGTH, y0 + finger + 0.13)
    gate_x = x0 - 0.5 if gate_side == "left" else x0 + length + 0.5
    gate_y = (bar_low + bar_high) / 2
    drawing.box("poly", min(gate_x - 0.165, x0 + CONTACT_COLUMN), bar_low,
                max(gate_x + 0.165, x0 + length - CONTACT_COLUMN), bar_high)
    drawing.square("licon", gate_x, gate_y, 0.085)
    drawing.square("npc", gate_x, gate_y, 0.185)
    drawing.square("li", gate_x, gate_y, 0.165)
    drawing.square("mcon", gate_x, gate_y, 0.085)
    drawing.square("met1", gate_x, gate_y, 0.2)
    return length, source_y, drain_y, gate_x, gate_y, columns


def finger_count(width):
    return max(1, math.ceil(width / FINGER_WIDTH - 1e-9))


class SwitchRow:
    """Transmission gates side by side: pfets in an nwell strip above the nfets, every terminal on its own
    met2 vertical up to the bus."""

    PITCH = 0.6

    def __init__(self, drawing, x, y):
        self.drawing = drawing
        self.x = x
        self.nfet_y = y
        self.pfet_y = y + 5.2
        self.verticals = []  # (net, x, lower y)
        self.starts = {}
        self.drains = {}  # pfet and nfet drain vias

    def place(self, switch):
        name, net_a, net_b, gate_n, gate_p, width_n, width_p = switch
        drawing = self.drawing
        x = self.x
        self.starts[name] = x
        fingers_p, fingers_n = finger_count(width_p), finger_count(width_n)
        length_p, source_p, drain_p, gate_px, gate_py, columns_p = transistor(
            drawing, x + 1.0, self.pfet_y, width_p, fingers_p, "left")
        length_n, source_n, drain_n, gate_nx, gate_ny, columns_n = transistor(
            drawing, x + 1.0, self.nfet_y, width_n, fingers_n, "right")

        # sources take net_a, drains net_b, in both devices
        candidates = []
        spot = x + 0.5 + self.PITCH
        while len(candidates) < 4:
            if abs(spot - gate_nx) >= self.PITCH - 1e-9:
                candidates.append(spot)
            spot += self.PITCH
        # both of net_a's lines on the left and net_b's on the right, so that a local track reaching
        # net_b from the right crosses none of net_a's
        source_px, source_nx, drain_px, drain_nx = candidates
        right = max(x + 1.0 + length_p, gate_nx + 0.2, candidates[-1] + 0.2) + 0.5
        self.drains[name] = ((drain_px, drain_p), (drain_nx, drain_n))

        for strap_y, ends in ((source_p, columns_p[0::2] + [source_px]), (drain_p, columns_p[1::2] + [drain_px]),
                              (source_n, columns_n[0::2] + [source_nx]), (drain_n, columns_n[1::2] + [drain_nx])):
            drawing.box("met1", min(ends) - 0.2, strap_y - 0.2, max(ends) + 0.2, strap_y + 0.2)
        for net, via_x, via_y in ((gate_p, gate_px, gate_py), (gate_n, gate_nx, gate_ny),
                                  (net_a, source_px, source_p), (net_b, drain_px, drain_p),
                                  (net_a, source_nx, source_n), (net_b, drain_nx, drain_n)):
            drawing.via1(via_x, via_y)
            self.verticals.append((net, via_x, via_y))
        self.x = right + 0.4

    def wells(self, left):
        """Implants, lvtn, nwell and the tap rails under the placed gates."""
        drawing = self.drawing
        right = self.x
        n, p = self.nfet_y, self.pfet_y
        drawing.box("nsdm", left + 0.5, n - 0.125, right - 0.5, n + FINGER_WIDTH + 0.125)
        drawing.box("psdm", left + 0.5, p - 0.125, right - 0.5, p + FINGER_WIDTH + 0.125)
        drawing.box("lvtn", left + 0.5, n - 0.18, right - 0.5, n + FINGER_WIDTH + 0.18)
        drawing.box("lvtn", left + 0.5, p - 0.18, right - 0.5, p + FINGER_WIDTH + 0.18)
        drawing.box("nwell", left, p - 1.4, right, p + FINGER_WIDTH + 1.95)
        self.rail("psdm", "vss", left, right, n - 1.845)
        self.rail("nsdm", "vdd", left, right, p + FINGER_WIDTH + 1.405)

    def rail(self, implant, net, left, right, y):
        drawing = self.drawing
        drawing.box("tap", left + 0.5, y - 0.205, right - 0.5, y + 0.205)
        drawing.box(implant, left + 0.375, y - 0.33, right - 0.375, y + 0.33)
        drawing.box("li", left + 0.5, y - 0.165, right - 0.5, y + 0.165)
        drawing.box("met1", left + 0.3, y - 0.25, right - 0.3, y + 0.25)
        x = left + 0.705
        while x + 0.205 <= right - 0.5:
            drawing.square("licon", x, y, 0.085)
            drawing.square("mcon", x, y, 0.085)
            x += 0.68
        drawing.text("met1_label", net, left + 1.0, y)
        drawing.box("met1_pin", left + 0.5, y - 0.2, left + 1.5, y + 0.2)


# damping capacitor

def damping(drawing, switches, vcm_y):
    """The damping MIM under the row: dmp comes down from both switches' drains to the top plate, and vcm
    comes down to the bottom plate in the gap before the first switch."""
    *_, width, height = DAMPING
    join_y = switches.nfet_y - 3.0
    drops = []
    for name in DAMPING_SWITCHES:
        (pfet_x, pfet_y), (nfet_x, _) = switches.drains[name]
        drawing.box("met2", pfet_x - 0.16, pfet_y - 0.16, nfet_x + 0.16, pfet_y + 0.16)
        drawing.box("met2", nfet_x - 0.16, join_y - 0.185, nfet_x + 0.16, pfet_y + 0.16)
        drawing.square("via2", nfet_x, join_y, 0.1)
        drawing.square("met2", nfet_x, join_y, 0.185)
        drawing.box("met3", nfet_x - 0.2, join_y - 0.65, nfet_x + 0.2, join_y + 0.2)
        drawing.square("via3", nfet_x, join_y - 0.45, 0.1)
        drops.append(nfet_x)

    # capacitor, its top plate joined to both drops on met4; the drops' met3 pads keep 1.34 um from the
    # capm edge (capm.11, capm.2b)
    centre = (drops[0] + drops[-1]) / 2
    left = snap(centre - width / 2)
    high = snap(join_y - 2.05)
    low = snap(high - height)
    drawing.box("capm", left, low, left + width, high)
    drawing.box("met4", left, low, left + width, high)
    drawing.box("met4", centre - 0.5, high, centre + 0.5, join_y - 0.2)
    drawing.box("met4", drops[0] - 0.2, join_y - 0.7, drops[-1] + 0.2, join_y - 0.2)
    for via_x in spread(left, width):
        for via_y in spread(low, height):
            drawing.square("via3", via_x, via_y, 0.1)
    drawing.box("met3", left - 0.14, low - 0.14, left + width + 0.14, high + 0.14)

    # bottom plate to the vcm track, down the gap between the previous switch and the first one
    feed_x = switches.starts[DAMPING_SWITCHES[0]] - 0.3
    middle = (low + high) / 2
    drawing.box("met3", feed_x - 0.2, middle - 0.3, left, middle + 0.3)
    drawing.via3(feed_x, middle)
    drawing.via3(feed_x, vcm_y)
    drawing.box("met4", feed_x - 0.2, middle, feed_x + 0.2, vcm_y)


# the core

def draw(counts=COUNTS):
    placed = assign(counts)
    check_centroids(placed)
    drawing = Drawing("resonator_core")

    # switch row at the bottom, bus above it, array on top
    switches = SwitchRow(drawing, 2.0, 2.0)
    for switch in SWITCHES:
        switches.place(switch)
    switches.wells(0.5)

    bus_low = switches.pfet_y + FINGER_WIDTH + 3.0 + 4 * TRACK_PITCH
    track_y = {}
    for k, net in enumerate(reversed(BUS)):
        if net:
            track_y[net] = bus_low + TRACK_PITCH * k
    bus_high = bus_low + TRACK_PITCH * (len(BUS) - 1)
    array_low = bus_high + 3.4

    # columns: fractional cells, the dummy ring, the array, the ring, fractional cells
    half_x, half_y = COLUMNS // 2, ROWS // 2
    positions = ([("fraction", FRACTIONAL[0]), ("fraction", FRACTIONAL[1])]
                 + [("array", x) for x in range(-half_x - 1, half_x + 2)]
                 + [("fraction", FRACTIONAL[2])])
    x = 1.0
    columns = []
    for kind, what in positions:
        if kind == "array":
            column = Column(x, BOTTOM_TRACKS, TOP_TRACKS)
        else:
            column = Column(x, [what[2]], [what[1]])
        columns.append((kind, what, column))
        x += column.width
    # one fractional column's width stays empty at the right, so that the side lines and every
    # top-plate net keep the length the notch was tuned with
    array_right = x + Column(x, [DAMPING[2]], [DAMPING[1]]).width

    def row_low(row):
        return array_low + (row + half_y + 1) * ROW_PITCH

    # top-plate bus above the array, from the array up
    top_bus_low = row_low(half_y + 1) + UNIT + 1.9
    top_y = {net: top_bus_low + TRACK_PITCH * k for k, net in enumerate(TOP_BUS) if net}

    downward = []
    upward = []
    for kind, what, column in columns:
        if kind == "array":
            rows = range(-half_y - 1, half_y + 2)
            for row in rows:
                name = placed.get((what, row), "dummy")
                top, bottom = PLATES[name]
                column.cell(drawing, row_low(row), top, bottom)
        else:
            rows = [0]
            _, top, bottom, width, height = what
            column.cell(drawing, row_low(0), top, bottom, width, height)
        lowest, highest = row_low(rows[0]) + UNIT / 2, row_low(rows[-1]) + UNIT / 2

        # met4 lines at vcm between the rows keep a top plate's fringe off the next row's bottom plate
        if kind == "array":
            shield_x = column.top_x["vcm"]
            for row in rows[:-1]:
                gap = row_low(row) + UNIT + (ROW_PITCH - UNIT) / 2
                drawing.box("met4", column.capm_x - 0.3, gap - 0.25, shield_x + 0.2, gap + 0.25)
        downward += column.tracks(drawing, array_low - 1.85, highest)
        for net, track_x in column.top_tracks:
            if net in top_y:
                upward.append((net, track_x, lowest - 0.3))
            else:
                drawing.box("met4", track_x - 0.2, array_low - 1.85, track_x + 0.2, highest + 0.3)
                downward.append((net, track_x, array_low - 1.65))

    # side lines from the top-plate bus down to the switches' own tracks, vcm innermost
    switch_right = switches.x
    right = max(array_right, switch_right) + 0.5
    side_x = {}
    for k, net in ((0, "vcm"), (2, "vg1"), (3, "n1")):
        side_x[("left", net)] = -1.0 - TRACK_PITCH * k
    for k, net in ((0, "vcm"), (2, "vg2"), (3, "n2")):
        side_x[("right", net)] = right + 1.0 + TRACK_PITCH * k

    for net, track_x, lower in upward:
        drawing.box("met4", track_x - 0.2, lower, track_x + 0.2, top_y[net] + 0.2)
        drawing.square("via3", track_x, top_y[net], 0.1)
    for net, y in top_y.items():
        left_end = side_x.get(("left", net), 0.5) - 0.2
        right_end = side_x.get(("right", net), array_right - 0.5) + 0.2
        drawing.box("met3", left_end, y - 0.2, right_end, y + 0.2)

    # local tracks under the bus: the top-plate nets, reached by the side lines and the end switches,
    # and dmpg between its two switches
    local_y = {"vg1": bus_low - 3 * TRACK_PITCH, "n1": bus_low - 4 * TRACK_PITCH,
               "vg2": bus_low - 3 * TRACK_PITCH, "n2": bus_low - 4 * TRACK_PITCH,
               "dmpg": bus_low - 5 * TRACK_PITCH}
    for (side, net), line_x in side_x.items():
        low = track_y["vcm"] if net == "vcm" else local_y[net]
        drawing.box("met4", line_x - 0.2, low - 0.2, line_x + 0.2, top_y[net] + 0.2)
        drawing.via3(line_x, top_y[net])
        drawing.via3(line_x, low)

    # array and switch connections onto the bus
    for net, via_x, upper in downward:
        y = track_y[net]
        drawing.box("met4", via_x - 0.2, y - 0.2, via_x + 0.2, upper)
        drawing.square("via3", via_x, y, 0.1)
    local_span = {}
    for net, via_x, lower in switches.verticals:
        if net == DAMPING[1]:
            continue
        y = local_y.get(net, track_y.get(net))
        drawing.box("met2", via_x - 0.16, lower - 0.16, via_x + 0.16, y + 0.185)
        drawing.square("via2", via_x, y, 0.1)
        if net in local_y:
            local_span.setdefault(net, []).append(via_x)

    for net, y in track_y.items():
        left_end = side_x[("left", "vcm")] - 0.2 if net == "vcm" else 0.0
        right_end = side_x[("right", "vcm")] + 0.2 if net == "vcm" else right
        drawing.box("met3", left_end, y - 0.2, right_end, y + 0.2)
    for net, y in local_y.items():
        side = "left" if net in ("vg1", "n1") else "right"
        ends = local_span[net] + ([side_x[(side, net)]] if (side, net) in side_x else [])
        drawing.box("met3", min(ends) - 0.2, y - 0.2, max(ends) + 0.2, y + 0.2)

    for net in PORTS:
        if net in local_y:
            y, label_x = local_y[net], side_x[("left" if net == "vg1" else "right", net)]
        elif net in track_y:
            y, label_x = track_y[net], 1.5
        else:
            continue
        drawing.text("met3_label", net, label_x, y)
        drawing.box("met3_pin", label_x - 0.2, y - 0.2, label_x + 0.2, y + 0.2)

    damping(drawing, switches, track_y["vcm"])
    return drawing, placed


# picture of the unit assignment

COLOURS = {"ci1": 0x4e79a7, "b": 0xf28e2b, "a1": 0xe15759, "k1": 0x76b7b2, "ci2": 0x59a14f,
           "k2": 0xedc948, "a2": 0xb07aa1, "dummy": 0xbab0ac, "fraction": 0x9c755f}


def write_png(placed, path, command):
    """Array map: one square per unit, coloured by capacitor, fractional cells at the centre row's ends."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("array")
    layers = {name: layout.layer(number + 1, 0) for number, name in enumerate(COLOURS)}
    text_layer = layout.layer(100, 0)
    half_x, half_y = COLUMNS // 2, ROWS // 2
    counts = check_centroids(placed)

    def square(name, x, y, label, size=0.8):
        cell.shapes(layers[name]).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        if label:
            cell.shapes(text_layer).insert(db.DText(label, db.DTrans(db.DVector(x - 0.3, y - 0.15))))

    for x in range(-half_x - 1, half_x + 2):
        for y in range(-half_y - 1, half_y + 2):
            name = placed.get((x, y), "dummy")
            square(name, x, y, "" if name == "dummy" else name)
    for x, (name, *_, width, _) in zip((-half_x - 3, -half_x - 2, half_x + 2), FRACTIONAL):
        square("fraction", x, 0, "", 0.8 * width / UNIT)
        cell.shapes(text_layer).insert(db.DText(name[:4], db.DTrans(db.DVector(x - 0.35, -0.8))))

    legend_x = half_x + 5
    entries = [(name, f"{name} ({PLATES[name][0]}/{PLATES[name][1]}): {counts[name]}") for name in COUNTS]
    entries.append(("dummy", f"dummy, both plates vcm: {counts.get('dummy', 0)} + ring {2 * (COLUMNS + ROWS + 2)}"))
    entries.append(("fraction", "fractional: trim, dither, test DAC"))
    for row, (name, label) in enumerate(entries):
        y = half_y + 1 - row * 1.2
        cell.shapes(layers[name]).insert(db.DBox(legend_x, y - 0.4, legend_x + 0.8, y + 0.4))
        cell.shapes(text_layer).insert(db.DText(label, db.DTrans(db.DVector(legend_x + 1.2, y - 0.2))))
    cell.shapes(text_layer).insert(db.DText(f"made by {command}", db.DTrans(db.DVector(-half_x - 3.4, -half_y - 2.5))))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", "0.35")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    for name, number in zip(COLOURS, range(1, len(COLOURS) + 1)):
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0"
        node.fill_color = COLOURS[name]
        node.frame_color = 0x303030
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = "100/0"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(db.DBox(-half_x - 4, -half_y - 3, legend_x + 14, half_y + 2))
    view.save_image(str(path), 1400, 900)


def summary(placed):
    counts = check_centroids(placed)
    lines = [f"{name}: {counts[name]} units" for name in list(COUNTS) + ["dummy"] if name in counts]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/resonator_core.gds")
    parser.add_argument("--png", help="also write the unit assignment as a PNG")
    args = parser.parse_args(argv)

    drawing, placed = draw()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.cell.dbbox()
    print(f"{out}: {box.width():.2f} x {box.height():.2f} um, " + ", ".join(summary(placed)))
    if args.png:
        write_png(placed, args.png, f"make array-png (python3 layout/resonator_core.py --png {args.png})")


if __name__ == "__main__":
    sys.exit(main())
