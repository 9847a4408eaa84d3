import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402,F401  the kit's PCell library imports pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import klayout.db as db  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from nincol import routes  # noqa: E402

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# FLOORPLAN
# Lengths in um. The differential axis is x = 0. The p half is drawn at
# negative x and mirrored for the n half.
BAR = (-6.0, -4.0)             # base bar on TopMetal1
CAP_TOP = -6.7                 # top edge of the varactor and bank caps
CAP_GAP = 1.8                  # plates 1.64 apart
ROWS = [-56.0, -45.0, -34.0]   # band switches 0 to 2, bottom of active; the MSB nearest its cap
BAND_X = [-0.51, 0.0, 0.51]    # gate taps, between gate contacts
BANK_X = [1.95, 3.9, 7.9]      # bank lines at each switch, mirrored
BANK_LINE = (2.0, 2.0, 3.0)    # bank lines from cap to switch, as wide as their neighbours allow
RES_TOP = -58.0
VARACTOR_ROWS = {"ch": -17.0, "cl": -24.0}   # bottom of active, devices across the axis
VARACTOR_GAP = 0.9             # from the axis to each device
GATE_ROUTE = 3.0               # Metal4 from each coupling cap to its varactor gates
GATE_RES_X = {"ch": -14.25, "cl": -15.75}
FEED_Y = -11.6                 # strap feed resistor, on the axis above the straps
GROUND_X = -21.0
BOTTOM = {"vtune": -102.0, "vvarlow": -103.0, "vvarhigh": -104.0, "gnd": -105.8}
PORT_BASE = (-17.0, -5.0)
PORT_EMITTER = (-20.7, 0.0)
PAIR_NX = 8                    # Nx 8 holds the Jc of minimum NFmin at the scaled tail
EMITTER_PITCH = 1.85
C1_SIZE = 10.0                 # C1 150 fF and C2 180 fF: the most -G at band 7, vtune 0
C2_SIZE = 11.0

ROUTE_LIMIT = 15.0


class Canvas:
    """The core cell, and above it the cell that draws the routes between its ports."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.core = self.layout.create_cell(name)
        self.routed = self.layout.create_cell(name + "_routed")
        self.routed.insert(db.CellInstArray(self.core.cell_index(), db.Trans()))
        self.top = self.core
        self.side = db.DCplxTrans()
        self.cells = {}
        self.segments = []
        self.rails = {}

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(number, datatype)).insert(self.side * shape)

    def pcell(self, device, **params):
        key = (device, tuple(sorted(params.items())))
        if key not in self.cells:
            values = {k: (f"{v}u" if isinstance(v, float) else v) for k, v in params.items()}
            self.cells[key] = self.layout.create_cell(device, "SG13_dev", values)
        return self.cells[key]

    def extent(self, cell, layer):
        number, datatype = LAYERS[layer]
        return db.Region(cell.begin_shapes_rec(self.layout.layer(number, datatype))).bbox().to_dtype(self.layout.dbu)

    def place(self, cell, x, y):
        trans = self.side * db.DCplxTrans(1, 0, False, x, y)
        self.core.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, x, y, bottom, top, width=0.6, height=0.6):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            w, h = width, height
            if METALS[level] == "Metal5" and top == "TopMetal1":
                w, h = max(w, 0.62), max(h, 0.62)
            if METALS[level] == "TopMetal1":
                w, h = max(w, 1.64), max(h, 1.64)
            self.box(METALS[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for level in range(low, high):
            if CUTS[level] == "TopVia1":
                # TopMetal1 keeps 0.42 around the cuts (TV1.d)
                self.cuts("TopVia1", x, y, min(max(width, 0.62) - 0.2, max(width, 1.64) - 0.84),
                          min(max(height, 0.62) - 0.2, max(height, 1.64) - 0.84), 0.42, 0.42)
            else:
                self.cuts(CUTS[level], x, y, width - 0.1, height - 0.1, 0.19, 0.22, array_space=0.29)

    def cuts(self, layer, x, y, width, height, size, space, array_space=None):
        columns = max(1, int((width + space) // (size + space)))
        rows = max(1, int((height + space) // (size + space)))
        if array_space and columns > 3 and rows > 3:
            # An array of more than three rows and columns takes the wider space (V1.b1 to V4.b1).
            space = array_space
            columns = max(1, int((width + space) // (size + space)))
            rows = max(1, int((height + space) // (size + space)))
        x0 = x - (columns * size + (columns - 1) * space) / 2
        y0 = y - (rows * size + (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                left, low = x0 + i * (size + space), y0 + j * (size + space)
                self.box(layer, left, low, left + size, low + size)

    def label(self, name, layer, x, y):
        number, _ = LAYERS[layer]
        pin = self.layout.layer(number, 2)
        point = self.side * db.DPoint(x, y)
        self.top.shapes(pin).insert(db.DBox(point.x - 0.1, point.y - 0.1, point.x + 0.1, point.y + 0.1))
        self.top.shapes(pin).insert(db.DText(name, db.DTrans(point.x, point.y)))

    def routes(self):
        """Draw into the cell above the core from here on."""
        self.top = self.routed

    def bar(self, name, taps, feed, y, width, layer):
        """Segments of a horizontal bar, drawn already, between its taps {x: node}, each carrying
        current away from the tap at x = feed."""
        along = sorted(taps)
        centre = along.index(feed)
        for k in range(len(along) - 1):
            first, second = (along[k + 1], along[k]) if k < centre else (along[k], along[k + 1])
            self.segment(f"{name}{k}", taps[first], taps[second], (first, y), (second, y), width, layer, draw=False)

    def segment(self, name, a, b, start, end, width, layer, draw=True):
        """A straight route from node a at start to node b at end, drawn as wide as given and
        carried in the route tree. Its box ends at the two nodes."""
        (x0, y0), (x1, y1) = start, end
        if draw:
            if x0 == x1:
                self.box(layer, x0 - width / 2, y0, x1 + width / 2, y1)
            else:
                self.box(layer, x0, y0 - width / 2, x1, y1 + width / 2)
        p0, p1 = self.side * db.DPoint(x0, y0), self.side * db.DPoint(x1, y1)
        self.segments.append(routes.Segment(name, a, b, round(p0.x, 4), round(p0.y, 4), round(p1.x, 4),
                                            round(p1.y, 4), width, layer))


# MOS HELPERS
# The kit's nmos PCell draws 0.16 um source and drain strips from x = 0.07
# and poly fingers 0.18 past the active, without gate contacts.
def strips(fingers, length):
    pitch = length + 0.38 if length > 0.13 else 0.51
    return [0.07 + k * pitch for k in range(fingers + 1)], pitch


def gate_bar(canvas, x0, edges, pitch, y, up):
    first, last = edges[0] + 0.17, edges[-1] - 0.01
    if up:
        poly, cont, metal = (y, y + 0.54), (y + 0.18, y + 0.34), (y + 0.13, y + 0.45)
    else:
        poly, cont, metal = (y - 0.54, y), (y - 0.34, y - 0.18), (y - 0.45, y - 0.13)
    canvas.box("GatPoly", x0 + first, poly[0], x0 + last, poly[1])
    for k in range(len(edges) - 1):
        centre = x0 + edges[k] + 0.16 + (pitch - 0.16) / 2
        canvas.box("Cont", centre - 0.08, cont[0], centre + 0.08, cont[1])
    canvas.box("Metal1", x0 + first - 0.02, metal[0], x0 + last + 0.02, metal[1])
    return metal


def strip_via(canvas, x, y):
    canvas.box("Metal1", x - 0.025, y - 0.145, x + 0.185, y + 0.145)
    canvas.box("Via1", x - 0.015, y - 0.095, x + 0.175, y + 0.095)


# HALF CORE
# Every RF terminal of a device is a port of the core. The routes between them are drawn in
# the cell above and carried as segments of the route tree.
def half(canvas, s):
    core, routed = canvas.core, canvas.routed

    # PAIR
    # Four risers each take the collector up and the base down from the device's bars.
    qx = -1.1 - 3.7 - 12.4                              # Activ 1.1 from the axis
    canvas.top = core
    canvas.place(canvas.pcell("npn13G2", Nx=PAIR_NX), qx, 0.0)
    length = PAIR_NX * EMITTER_PITCH - 1.25             # the device's base and collector bars
    risers = [qx + 0.7 + k * (length - 1.4) / 3 for k in range(4)]
    middle_x = qx + length / 2 - 0.6
    canvas.label(f"c{s}", "Metal1", middle_x, 1.24)
    canvas.label(f"b{s}_q", "Metal1", middle_x, -1.14)
    canvas.label(f"em{s}_q", "Metal2", middle_x, 0.0)

    canvas.top = routed                                # collector to the decoupling
    taps = {middle_x: f"c{s}_v"}
    for k, x in enumerate(risers):
        canvas.segment(f"c{s}{k}", f"c{s}_{k}", f"c{s}", (x, 4.1), (x, 1.24), 1.0, "Metal1")
        taps[x] = f"c{s}_{k}"
    canvas.bar(f"c{s}bar", taps, middle_x, 4.1, 1.0, "Metal1")
    canvas.box("Metal1", risers[0] - 0.5, 3.6, risers[-1] + 0.5, 4.6)
    canvas.via(middle_x, 4.6, "Metal1", "TopMetal1", 1.6, 1.0)
    canvas.segment(f"c{s}v", f"c{s}_v", "vcc", (middle_x, 4.1), (middle_x, 8.3), 1.64, "TopMetal1")

    # C1
    c1x, c1y = PORT_EMITTER[0] - 1.2 - C1_SIZE - 0.6, BAR[1] + 0.6
    canvas.top = core
    c1 = canvas.pcell("cmim", w=C1_SIZE, l=C1_SIZE)
    canvas.place(c1, c1x, c1y)
    plate, bottom = canvas.extent(c1, "TopMetal1"), canvas.extent(c1, "Metal5")
    canvas.label(f"b{s}_c1", "TopMetal1", c1x + plate.center().x, c1y + plate.center().y)
    canvas.label(f"em{s}_c1", "Metal5", c1x + bottom.right - 0.4, 0.0)

    # EMITTER
    canvas.top = routed
    canvas.box("Metal2", PORT_EMITTER[0] - 0.9, -0.6, qx - 0.6, 0.6)
    canvas.via(*PORT_EMITTER, "Metal2", "Metal5", 1.6, 1.2)
    canvas.box("Metal5", c1x + bottom.right - 0.2, -0.6, PORT_EMITTER[0] + 0.7, 0.6)
    canvas.label("em" + s, "Metal5", *PORT_EMITTER)
    canvas.segment(f"em{s}q", "em" + s, f"em{s}_q", PORT_EMITTER, (qx - 0.925, 0.0), 1.2, "Metal2", draw=False)
    canvas.segment(f"em{s}c", "em" + s, f"em{s}_c1", PORT_EMITTER, (c1x + bottom.right, 0.0), 1.2, "Metal5",
                   draw=False)

    # CAPS UNDER THE BAR
    caps = {}
    right = -2.0
    canvas.top = core
    for name, size in (("b0", 2.6), ("b1", 3.7), ("b2", 5.25), ("ch", 8.5), ("cl", 9.5)):
        left = right - size
        cap = canvas.pcell("cmim", w=size, l=size)
        canvas.place(cap, left, CAP_TOP - size)
        plate = canvas.extent(cap, "TopMetal1")
        caps[name] = (left, right, CAP_TOP - size, left + plate.left, left + plate.right, CAP_TOP - size + plate.top)
        canvas.label(f"b{s}_{name}", "TopMetal1", left + size / 2, CAP_TOP - size / 2)
        right = left - CAP_GAP

    # BASE BAR
    # Taps sit at the middle of each riser and cap strap, and the port in the middle of the bar.
    canvas.top = routed
    canvas.box("TopMetal1", -38.5, BAR[0], -2.6, BAR[1])
    canvas.label("b" + s, "TopMetal1", *PORT_BASE)
    middle = (BAR[0] + BAR[1]) / 2
    taps = {PORT_BASE[0]: "b" + s}
    for k, x in enumerate(risers):
        canvas.via(x, -5.0, "Metal1", "TopMetal1", 1.6, 1.6)
        canvas.segment(f"b{s}q{k}", f"b{s}_r{k}", f"b{s}_q", (x, middle), (x, -1.14), 2.0, "Metal1")
        taps[x] = f"b{s}_r{k}"
    plate = canvas.extent(c1, "TopMetal1")
    x = c1x + plate.center().x
    canvas.segment(f"b{s}c1", f"b{s}_t1", f"b{s}_c1", (x, middle), (x, c1y + plate.bottom), plate.width(),
                   "TopMetal1")
    taps[x] = f"b{s}_t1"
    for name, (left, right, low, plate_left, plate_right, plate_top) in caps.items():
        x = (plate_left + plate_right) / 2
        canvas.segment(f"b{s}{name}", f"b{s}_t{name}", f"b{s}_{name}", (x, middle), (x, plate_top),
                       plate_right - plate_left, "TopMetal1")
        taps[x] = f"b{s}_t{name}"
    canvas.bar(f"b{s}bar", taps, PORT_BASE[0], middle, BAR[1] - BAR[0], "TopMetal1")

    # BANK LINES
    # Each bottom plate drops on a Metal5 tab to a Metal3 line that meets its switch at the
    # row. The line on from the switch to the bias resistor carries DC only and stays in the core.
    tabs = {"b0": -2.3, "b1": -6.3, "b2": -11.6}
    for bit, name in enumerate(("b0", "b1", "b2")):
        bottom, tab, join, row = caps[name][2], tabs[name], -BANK_X[bit], ROWS[bit]
        level = row + 0.97
        canvas.top = core
        canvas.label(f"s{bit}{s}_c", "Metal5", tab, bottom - 0.3)
        canvas.box("Metal3", join - 0.3, row + 1.49, join + 0.3, RES_TOP)
        canvas.label(f"s{bit}{s}", "Metal3", join, row + 0.8)
        canvas.place(canvas.pcell("rppd", w=0.5, l=40.0), join - 0.25, RES_TOP - 40.43)
        canvas.via(join, RES_TOP - 0.15, "Metal1", "Metal3", 0.46, 0.5)

        canvas.top = routed
        line = BANK_LINE[bit]
        canvas.segment(f"s{bit}{s}t", f"s{bit}{s}_c", f"s{bit}{s}_1", (tab, bottom - 0.6), (tab, -17.3), line, "Metal5")
        canvas.via(tab, -17.3, "Metal3", "Metal5", line, 0.6)
        canvas.segment(f"s{bit}{s}v", f"s{bit}{s}_1", f"s{bit}{s}_2", (tab, -17.3), (tab, level), line, "Metal3")
        canvas.segment(f"s{bit}{s}h", f"s{bit}{s}_2", f"s{bit}{s}", (tab, level), (join, level), 1.04, "Metal3",
                       draw=False)
        canvas.box("Metal3", min(tab - line / 2, join - 0.3), row + 0.45, max(tab + line / 2, join + 0.3), row + 1.49)
    canvas.top = core
    canvas.box("Metal1", -8.3, RES_TOP - 40.93, 0.0, RES_TOP - 40.53)

    # VARACTORS
    # Each segment's p and n devices sit side by side across the axis, their source-drain
    # strips on one Metal2 strap. Gates are contacted at both ends of the fingers.
    for name, width, fingers, bias in (("ch", 14.0, 4, "vvarhigh"), ("cl", 12.0, 3, "vvarlow")):
        left, right, bottom, plate_left, plate_right, plate_top = caps[name]
        h = name[1]
        edges, pitch = strips(fingers, 0.5)
        span = edges[-1] + 0.23
        height = width / fingers
        x0, y0 = -VARACTOR_GAP - span, VARACTOR_ROWS[name]
        level = y0 + height / 2
        canvas.top = core
        canvas.place(canvas.pcell("nmos", w=width, l=0.5, ng=fingers), x0, y0)
        top = gate_bar(canvas, x0, edges, pitch, y0 + height + 0.18, True)
        low = gate_bar(canvas, x0, edges, pitch, y0 - 0.18, False)
        canvas.box("Metal1", x0 - 0.45, low[0], x0 - 0.25, top[1])
        canvas.box("Metal1", x0 - 0.45, low[0], x0 + 0.37, low[1])
        canvas.box("Metal1", x0 - 0.45, top[0], x0 + 0.37, top[1])
        canvas.via(x0 - 0.9, level, "Metal1", "Metal4", 0.6, 1.8)
        canvas.box("Metal1", x0 - 1.2, level - 0.9, x0 - 0.25, level + 0.9)
        canvas.label(f"g{h}{s}", "Metal1", x0 - 0.35, level + 1.0)
        canvas.label(f"g{h}{s}_c", "Metal5", (plate_left + plate_right) / 2, bottom + 1.0)

        for edge in edges:                            # strap
            x = x0 + edge
            canvas.box("Metal1", x - 0.025, y0, x + 0.185, y0 + height)
            canvas.cuts("Via1", x + 0.08, level, 0.19, height - 0.2, 0.19, 0.22)
        canvas.box("Metal2", x0 + edges[0] - 0.05, y0, x0 + edges[-1] + 0.21, y0 + height)
        canvas.label(f"v{h}{s}", "Metal2", x0 + span / 2, level)

        rx, ytop = GATE_RES_X[name], top[1]           # gate resistor to its bias
        canvas.place(canvas.pcell("rppd", w=0.5, l=5.0), rx, ytop - 5.43)
        canvas.box("Metal1", rx + 0.02, ytop - 0.3, x0 - 0.25, ytop)
        end = ytop - 5.71
        layer = "Metal3" if bias == "vvarlow" else "Metal5"
        canvas.via(rx + 0.25, end, "Metal1", layer, 0.46, 0.4)
        canvas.box(layer, rx - 0.05, end, rx + 0.55, BOTTOM[bias] - 0.3)
        canvas.rails[bias] = abs(rx) + 0.05

        canvas.top = routed                           # gate route from the coupling cap
        centre = (plate_left + plate_right) / 2
        corner = bottom + GATE_ROUTE / 2
        canvas.via(centre, corner, "Metal4", "Metal5", GATE_ROUTE, GATE_ROUTE)
        canvas.segment(f"g{h}{s}d", f"g{h}{s}_c", f"g{h}{s}_k", (centre, corner), (centre, level), GATE_ROUTE,
                       "Metal4")
        canvas.segment(f"g{h}{s}", f"g{h}{s}_k", f"g{h}{s}", (centre, level), (x0 - 0.9, level), GATE_ROUTE, "Metal4")
        canvas.box("Metal4", centre - GATE_ROUTE / 2, level - GATE_ROUTE / 2, centre + GATE_ROUTE / 2,
                   level + GATE_ROUTE / 2)
        canvas.box("Metal2", x0 + edges[-1], y0, 0.0, y0 + height)
        canvas.segment(f"v{h}{s}", f"v{h}{s}", f"v{h}_m", (x0 + span / 2, level), (0.0, level), height, "Metal2",
                       draw=False)

    # GROUND SPINE
    canvas.top = core
    canvas.box("Metal1", GROUND_X - 0.3, BOTTOM["gnd"] - 0.3, GROUND_X + 0.3, 7.3)
    canvas.via(GROUND_X, 7.3, "Metal1", "Metal5", 0.6, 0.6)
    canvas.box("Metal5", GROUND_X - 0.3, 7.0, -18.3, 7.6)

    # C2
    c2x, c2y = -18.6 - 1.2 - C2_SIZE - 0.6 + 0.6, 8.6
    c2 = canvas.pcell("cmim", w=C2_SIZE, l=C2_SIZE)
    canvas.place(c2, c2x, c2y)
    canvas.label("x" + s, "TopMetal1", c2x + C2_SIZE / 2, c2y + C2_SIZE / 2)
    edge = c2x + canvas.extent(c2, "Metal5").right
    canvas.label(f"g{s}_c2", "Metal5", edge - 0.4, c2y + C2_SIZE / 2)
    canvas.top = routed
    canvas.segment(f"g{s}c2", f"g{s}_c2", "gnd", (edge, c2y + C2_SIZE / 2), (-18.0 - 0.6, c2y + C2_SIZE / 2),
                   C2_SIZE - 2.0, "Metal5", draw=False)
    canvas.box("Metal5", edge - 0.6, c2y + 1.0, -17.8, c2y + C2_SIZE - 1.0)
    canvas.top = core


# BAND SWITCHES
# The switches straddle the axis. Sources (even strips) join on a Metal2 bar
# to the p side and drains on a second bar to the n side. The pull-downs and
# their ties sit on the p side only.
def switches(canvas):
    for bit, row in enumerate(ROWS):
        fingers = 2 * 2 ** bit
        edges, pitch = strips(fingers, 0.13)
        span = edges[-1] + 0.23
        x0 = -span / 2
        canvas.place(canvas.pcell("nmos", w=17.0 * 2 ** bit, l=0.13, ng=fingers), x0, row)
        gate = gate_bar(canvas, x0, edges, pitch, row - 0.18, False)

        for k, edge in enumerate(edges):
            strip_via(canvas, x0 + edge, row + (1.345 if k % 2 == 0 else 0.595))
        pull = x0 - 0.6 - 0.81
        join = BANK_X[bit]
        canvas.box("Metal2", min(pull + 0.53, -join - 0.25), row + 1.2, x0 + edges[-1] + 0.21, row + 1.49)
        canvas.box("Metal2", x0 + edges[0] - 0.05, row + 0.45, max(-x0, join + 0.25), row + 0.74)
        canvas.via(-join, row + 1.345, "Metal2", "Metal3", 0.5, 0.29)
        canvas.via(join, row + 0.595, "Metal2", "Metal3", 0.5, 0.29)

        canvas.place(canvas.pcell("nmos", w=3.0, l=0.13, ng=1), pull, row)
        canvas.box("GatPoly", pull + 0.34, row - 0.72, x0 + 0.34, row - 0.18)
        strip_via(canvas, pull + 0.58, row + 1.345)
        tie = pull - 1.5
        canvas.place(canvas.pcell("ptap1", w=1.0, l=1.0), tie, row + 1.0)
        canvas.place(canvas.pcell("ptap1", w=1.0, l=1.0), span / 2 + 0.6, row + 1.0)
        canvas.box("Metal1", tie + 0.5, row + 1.2, pull + 0.23, row + 1.8)
        canvas.box("Metal1", GROUND_X, row + 1.2, tie + 0.5, row + 1.8)
        canvas.box("Metal1", -GROUND_X, row + 1.2, span / 2 + 1.1, row + 1.8)

        x = BAND_X[bit]
        canvas.via(x, (gate[0] + gate[1]) / 2, "Metal1", "Metal4", 0.38, 0.38)
        canvas.box("Metal4", x - 0.1, (gate[0] + gate[1]) / 2, x + 0.1, BOTTOM["vtune"] + 1.0)
        canvas.label(f"band{bit}", "Metal4", x, BOTTOM["vtune"] + 1.1)


# STRAP TIE AND FEED
# The two straps meet on a Metal3 line down the axis, and one resistor feeds vtune to it.
def feed(canvas):
    levels = {name: VARACTOR_ROWS[name] + width / fingers / 2 for name, width, fingers in (("ch", 14.0, 4), ("cl", 12.0, 3))}
    top, bottom = FEED_Y + 0.78, FEED_Y - 0.28
    canvas.top = canvas.core
    canvas.place(canvas.pcell("rppd", w=1.0, l=0.5), -0.5, FEED_Y)
    canvas.via(0.0, bottom, "Metal1", "Metal3", 0.8, 0.3)
    canvas.label("vs", "Metal3", 0.0, bottom)
    canvas.via(0.0, top, "Metal1", "Metal5", 0.8, 0.3)
    canvas.box("Metal5", -0.3, top, 0.3, BOTTOM["vtune"])
    canvas.via(0.0, BOTTOM["vtune"], "Metal2", "Metal5", 0.6, 0.6)
    canvas.rails["vtune"] = 1.0

    canvas.top = canvas.routed
    for level in levels.values():
        canvas.via(0.0, level, "Metal2", "Metal3", 0.8, 0.8)
    canvas.box("Metal3", -0.5, bottom, 0.5, levels["cl"])
    canvas.segment("vth", "vs", "vh_m", (0.0, bottom), (0.0, levels["ch"]), 1.0, "Metal3", draw=False)
    canvas.segment("vtl", "vh_m", "vl_m", (0.0, levels["ch"]), (0.0, levels["cl"]), 1.0, "Metal3", draw=False)
    canvas.top = canvas.core


def core():
    canvas = Canvas("nincol_core")
    half(canvas, "p")
    canvas.side = db.DCplxTrans(1, 180, True, 0, 0)
    half(canvas, "n")
    canvas.side = db.DCplxTrans()
    switches(canvas)
    feed(canvas)

    # DECOUPLING
    canvas.place(canvas.pcell("cmim", w=36.0, l=36.0), -18.0, 7.6)
    canvas.label("vcc", "TopMetal1", 0.0, 25.0)

    # BOTTOM RAILS
    for net, layer in (("vtune", "Metal2"), ("vvarlow", "Metal3"), ("vvarhigh", "Metal5")):
        reach = canvas.rails[net]
        canvas.box(layer, -reach, BOTTOM[net] - 0.3, reach, BOTTOM[net] + 0.3)
    canvas.box("Metal1", GROUND_X - 0.3, BOTTOM["gnd"] - 0.3, -GROUND_X + 0.3, BOTTOM["gnd"] + 0.3)
    canvas.label("vtune", "Metal2", 0.0, BOTTOM["vtune"])
    canvas.label("vvarlow", "Metal3", 0.0, BOTTOM["vvarlow"])
    canvas.label("vvarhigh", "Metal5", 0.0, BOTTOM["vvarhigh"])
    canvas.label("gnd", "Metal1", 0.0, BOTTOM["gnd"])
    canvas.label("vbank", "Metal1", -5.0, RES_TOP - 40.73)
    return canvas


# ROUTE TREE
PORTS = ("bp bn emp emn vcc gnd cp cn bp_q bn_q emp_q emn_q bp_c1 bn_c1 emp_c1 emn_c1 gp_c2 gn_c2 "
         "bp_cl bn_cl glp_c gln_c glp gln vlp vln bp_ch bn_ch ghp_c ghn_c ghp ghn vhp vhn vs "
         "bp_b0 bn_b0 s0p_c s0n_c s0p s0n bp_b1 bn_b1 s1p_c s1n_c s1p s1n "
         "bp_b2 bn_b2 s2p_c s2n_c s2p s2n").split()
COIL_PORTS = {"bp": ("bp_q", "bp_c1", "bp_b0", "bp_b1", "bp_b2", "bp_ch", "bp_cl"), "emp": ("emp_q", "emp_c1")}


def distances(segments, start):
    """Shortest drawn length from start to every node of the tree."""
    near = {start: 0.0}
    todo = [start]
    while todo:
        node = todo.pop()
        for segment in segments:
            for here, there in ((segment.a, segment.b), (segment.b, segment.a)):
                if here == node and near[node] + segment.length < near.get(there, float("inf")):
                    near[there] = near[node] + segment.length
                    todo.append(there)
    return near


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/nincol_core.gds"
    tree = sys.argv[2] if len(sys.argv) > 2 else "build/routes/nincol_routes.spice"
    scale = float(sys.argv[3]) if len(sys.argv) > 3 else 1.0    # every route L scaled, for bracket runs
    canvas = core()
    for path in (out, tree):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(canvas.core.cell_index())
    canvas.layout.write(out, options)
    canvas.layout.write(out.replace(".gds", "_routed.gds"))

    comment = ("Route tree of the drawn core, written by layout/nincol_core.py from the routes that it draws.\n"
               "Vias are not carried, and the decoupling cap's plates are taken as ideal.")
    if scale != 1.0:
        comment += f"\nEvery inductance is scaled by {scale:g} for a bracket run. This tree is not the drawn core's."

    # The folded tree is the one every run includes. The form with one R and L for each segment
    # has the same port impedances and serves design runs that edit a segment.
    for path, folded in ((tree, True), (tree.replace(".spice", "_segments.spice"), False)):
        with open(path, "w") as text:
            text.write(routes.subcircuit("nincol_routes", PORTS, canvas.segments, comment, inductance_scale=scale,
                                         folded=folded))

    for port, devices in COIL_PORTS.items():
        near = distances(canvas.segments, port)
        for device in devices:
            over = "  over the plan's 15 um" if near[device] > ROUTE_LIMIT else ""
            print(f"route {port:4s} to {device:6s} {near[device]:5.1f} um{over}")
    for segment in canvas.segments:
        print(f"segment {segment.name:8s} {segment.layer:9s} {segment.length:5.2f} x {segment.width:5.2f} um "
              f"{routes.self_inductance(segment) * 1e12:6.2f} pH {routes.resistance(segment) * 1e3:7.1f} mohm")
    box = canvas.core.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
