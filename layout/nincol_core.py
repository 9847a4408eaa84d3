import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402,F401  the kit's PCell library imports pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import klayout.db as db  # noqa: E402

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
ROWS = [-28.5, -39.5, -50.5]   # band switches 0 to 2, bottom of active
BAND_X = [-0.51, 0.0, 0.51]    # gate taps, between gate contacts
BANK_X = [1.95, 3.9, 7.9]      # bank lines at each switch, mirrored
RES_TOP = -52.5
VARACTOR_Y = -23.0
GROUND_X = -17.0
GROUND_Y = -25.5
BOTTOM = {"vtune": -96.5, "vvarlow": -97.5, "vvarhigh": -98.5, "gnd": -100.3}
PORT_BASE = (-17.0, -5.0)
PORT_EMITTER = (-17.0, 0.0)

ROUTE_LIMIT = 15.0
PH_PER_UM = 0.5


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.side = db.DCplxTrans()
        self.cells = {}
        self.routes = []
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
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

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
                self.cuts("TopVia1", x, y, max(width, 0.62) - 0.2, max(height, 0.62) - 0.2, 0.42, 0.42)
            else:
                self.cuts(CUTS[level], x, y, width - 0.1, height - 0.1, 0.19, 0.22)

    def cuts(self, layer, x, y, width, height, size, space):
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

    def route(self, port, device, length):
        self.routes.append((port, device, length))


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
def half(canvas, side):
    # PAIR
    qx = -13.5
    canvas.place(canvas.pcell("npn13G2", Nx=6), qx, 0.0)
    for x in (-12.8, -8.4, -4.0):                     # collector to vcc
        canvas.box("Metal1", x - 0.5, 1.3, x + 0.5, 4.6)
    canvas.box("Metal1", -13.3, 3.6, -3.5, 4.6)
    canvas.via(-8.4, 4.6, "Metal1", "TopMetal1", 1.0, 0.6)
    canvas.box("TopMetal1", -9.22, 4.0, -7.58, 8.3)
    for x in (-13.0, -8.4, -3.9):                     # base to the bar
        canvas.box("Metal1", x - 0.3, -1.2, x + 0.3, -5.0)
        canvas.via(x, -5.0, "Metal1", "TopMetal1", 0.6, 0.6)
    canvas.box("Metal2", -17.9, -0.6, qx - 0.6, 0.6)  # emitter to C1
    canvas.via(*PORT_EMITTER, "Metal2", "Metal5", 1.6, 1.2)
    canvas.box("Metal5", -18.3, -0.6, -16.2, 0.6)
    canvas.label("em" + side, "Metal5", *PORT_EMITTER)
    canvas.route("em" + side, "pair emitter", abs(PORT_EMITTER[0] - (qx - 0.925)))

    # C1
    c1x, c1y = -26.6, -2.1
    c1 = canvas.pcell("cmim", w=8.0, l=8.0)
    canvas.place(c1, c1x, c1y)
    plate = canvas.extent(c1, "TopMetal1")
    canvas.box("TopMetal1", c1x + plate.left, BAR[1] - 0.1, c1x + plate.right, c1y + plate.bottom + 0.3)
    canvas.route("em" + side, "C1", abs(PORT_EMITTER[0] - (c1x + canvas.extent(c1, "Metal5").right)))

    # BASE BAR
    canvas.box("TopMetal1", -38.5, BAR[0], -2.6, BAR[1])
    canvas.label("b" + side, "TopMetal1", *PORT_BASE)
    canvas.route("b" + side, "pair base", abs(PORT_BASE[0] + 13.0) + abs(PORT_BASE[1] + 1.14))
    canvas.route("b" + side, "C1", abs(PORT_BASE[0] - (c1x + plate.right)) + abs(PORT_BASE[1] - c1y))

    # VARACTOR AND BANK CAPS
    caps = {}
    right = -2.0
    for name, size in (("cb0", 2.6), ("cb1", 3.7), ("cb2", 5.25), ("ch", 8.5), ("cl", 9.5)):
        left = right - size
        cap = canvas.pcell("cmim", w=size, l=size)
        canvas.place(cap, left, CAP_TOP - size)
        plate = canvas.extent(cap, "TopMetal1")
        low = CAP_TOP - size + plate.top
        canvas.box("TopMetal1", left + plate.left, BAR[0] + 0.1, left + plate.right, low - 0.3)
        nearest = min(max(PORT_BASE[0], left + plate.left), left + plate.right)
        canvas.route("b" + side, name, abs(PORT_BASE[0] - nearest) + abs(PORT_BASE[1] - CAP_TOP))
        caps[name] = (left, right, CAP_TOP - size)
        right = left - CAP_GAP

    # BANK LINES
    # Each bottom plate drops on a Metal5 tab to a Metal3 line that meets its
    # switch at the row and ends on its bias resistor under the switches.
    tabs = {"cb0": -2.3, "cb1": -6.3, "cb2": -11.6}
    for bit, name in enumerate(("cb0", "cb1", "cb2")):
        bottom = caps[name][2]
        tab, join, row = tabs[name], -BANK_X[bit], ROWS[bit]
        canvas.box("Metal5", tab - 0.35, bottom - 0.6, tab + 0.35, -17.3)
        canvas.via(tab, -17.3, "Metal3", "Metal5", 0.6, 0.6)
        canvas.box("Metal3", tab - 0.3, -17.3, tab + 0.3, row + 0.45)
        canvas.box("Metal3", min(tab, join) - 0.3, row + 0.45, max(tab, join) + 0.3, row + 1.49)
        canvas.box("Metal3", join - 0.3, row + 0.45, join + 0.3, RES_TOP)
        canvas.place(canvas.pcell("rppd", w=0.5, l=40.0), join - 0.25, RES_TOP - 40.43)
        canvas.via(join, RES_TOP - 0.15, "Metal1", "Metal3", 0.46, 0.5)
    canvas.box("Metal1", -8.3, RES_TOP - 40.93, 0.0, RES_TOP - 40.53)

    # VARACTORS
    # Gates are contacted at both ends of 4 um fingers, so the gate resistance
    # matches that of 2 um fingers contacted at one end.
    for name, width, fingers, bias in (("cl", 12.0, 3, "vvarlow"), ("ch", 14.0, 4, "vvarhigh")):
        left, right, bottom = caps[name]
        edges, pitch = strips(fingers, 0.5)
        span = edges[-1] + 0.23
        height = width / fingers
        x0, y0 = (left + right) / 2 - span / 2, VARACTOR_Y
        centre = x0 + span / 2
        canvas.place(canvas.pcell("nmos", w=width, l=0.5, ng=fingers), x0, y0)
        top = gate_bar(canvas, x0, edges, pitch, y0 + height + 0.18, True)
        low = gate_bar(canvas, x0, edges, pitch, y0 - 0.18, False)
        canvas.box("Metal1", x0 - 0.45, low[0], x0 - 0.25, top[1])
        canvas.box("Metal1", x0 - 0.45, low[0], x0 + 0.37, low[1])
        canvas.box("Metal5", centre - 0.35, bottom - 0.6, centre + 0.35, top[1])
        canvas.via(centre, (top[0] + top[1]) / 2, "Metal1", "Metal5", 0.6, 0.32)

        middle = y0 + height / 2                      # vtune bar
        for edge in edges:
            strip_via(canvas, x0 + edge, middle)
        canvas.box("Metal2", x0 + edges[0] - 0.05, middle - 0.145, x0 + edges[-1] + 0.21, middle + 0.145)
        canvas.box("Metal2", centre - 0.3, middle, centre + 0.3, BOTTOM["vtune"] - 0.3)
        canvas.rails["vtune"] = max(canvas.rails.get("vtune", 0.0), abs(centre) + 0.3)

        rx = x0 - 1.6                                 # gate resistor to its bias
        canvas.place(canvas.pcell("rppd", w=0.5, l=5.0), rx, top[1] - 5.43)
        canvas.box("Metal1", rx + 0.02, top[0], x0 + edges[0] + 0.37, top[1])
        end = top[1] - 5.71
        layer = "Metal3" if bias == "vvarlow" else "Metal5"
        canvas.via(rx + 0.25, end, "Metal1", layer, 0.46, 0.4)
        canvas.box(layer, rx - 0.05, end, rx + 0.55, BOTTOM[bias] - 0.3)
        canvas.rails[bias] = abs(rx) + 0.05

        tie = x0 + span + 0.6                         # substrate tie
        canvas.place(canvas.pcell("ptap1", w=1.0, l=1.0), tie, y0)
        canvas.box("Metal1", tie + 0.08, GROUND_Y - 0.3, tie + 0.92, y0 + 0.92)
    canvas.box("Metal1", -39.0, GROUND_Y - 0.3, GROUND_X, GROUND_Y + 0.3)

    # GROUND SPINE
    canvas.box("Metal1", GROUND_X - 0.3, BOTTOM["gnd"] - 0.3, GROUND_X + 0.3, 7.3)
    canvas.via(GROUND_X, 7.3, "Metal1", "Metal5", 0.6, 0.6)

    # C2
    c2x, c2y = -29.0, 7.6
    canvas.place(canvas.pcell("cmim", w=9.0, l=9.0), c2x, c2y)
    canvas.box("Metal5", c2x + 9.0, c2y + 1.0, -17.8, c2y + 8.0)
    canvas.label("x" + side, "TopMetal1", c2x + 4.5, c2y + 4.5)
    canvas.route("x" + side, "C2", 0.0)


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


def core():
    canvas = Canvas("nincol_core")
    half(canvas, "p")
    canvas.side = db.DCplxTrans(1, 180, True, 0, 0)
    half(canvas, "n")
    canvas.side = db.DCplxTrans()
    switches(canvas)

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


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/nincol_core.gds"
    canvas = core()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)

    worst = 0.0
    for port, device, length in canvas.routes:
        print(f"route {port:4s} to {device:12s} {length:5.1f} um {length * PH_PER_UM:5.1f} pH")
        worst = max(worst, length)
    box = canvas.top.dbbox()
    print(f"core {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
    if worst > ROUTE_LIMIT:
        sys.exit(f"layout: a route of {worst:.1f} um is longer than {ROUTE_LIMIT} um")


if __name__ == "__main__":
    main()
