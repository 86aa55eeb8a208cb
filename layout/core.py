# Switch and detector core layout

import os
import sys
import time

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python"))
sys.path.append(os.path.join(KIT, "libs.tech/klayout/python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]

# The detector's caps sit this far above the band of its emitter resistor and load
LIFT = 46.0


class Sheet:
    """A top cell with its own drawing helpers, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.frame = pya.DCplxTrans()

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(self.frame * box)

    def wire(self, level, points, width):
        """A Manhattan wire on metal level 1 to 6 through the points."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, columns=1, rows=1):
        """A stack of via arrays from metal level low to high, centred on (x, y)."""
        for level in range(low, high):
            size, pitch = (0.42, 0.84) if level == 5 else (0.19, 0.5)
            width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
            for i in range(columns):
                for j in range(rows):
                    cx, cy = x - width / 2 + size / 2 + i * pitch, y - height / 2 + size / 2 + j * pitch
                    self.box(VIAS[level - 1], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

            # Keep every pad at least 0.4 um wide, for the Metal2 to Metal5 area rule
            for metal, margin, least in ((level, 0.1, 0.4), (level + 1, 0.42, 1.64) if level == 5 else (level + 1, 0.1, 0.4)):
                grow = max(margin, (least - width) / 2, (least - height) / 2)
                self.box(METALS[metal - 1], x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)

    def place(self, device, x, y, flip=False, angle=0):
        """A kit device with its origin at (x, y), turned and then flipped left to right if asked."""
        trans = pya.DCplxTrans(1, 180 + angle, True, x, y) if flip else pya.DCplxTrans(1, angle, False, x, y)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), self.frame * trans))
        return trans

    def label(self, level, text, x, y):
        metal = METALS[level - 1]
        point = self.frame * pya.DPoint(x, y)
        self.cell.shapes(self.layout.layer(metal[0], 25)).insert(pya.DText(text, point.x, point.y))


class Kit:
    """The kit's PCells and its npn13G2 cell, each size made once."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def npn(self):
        if "npn" not in self.cells:
            library = pya.Layout()
            library.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
            source = library.cell("npn13G2")
            target = self.layout.create_cell("npn13G2")
            target.copy_tree(source)
            self.cells["npn"] = target
        return self.cells["npn"]


def strip_vias(sheet, trans, fingers, pitch, bars):
    """Join a finger transistor's source and drain strips to Metal2 bars.

    bars maps 0 (even strips) and 1 (odd strips) to the bar's y in the
    device's frame. Returns each bar as (left, right, y) in cell um."""
    found = {}
    for parity, y in bars.items():
        xs = []
        for strip in range(parity, fingers + 1, 2):
            point = trans * pya.DPoint(0.15 + strip * pitch, y)
            sheet.box(METALS[0], point.x - 0.105, point.y - 0.2, point.x + 0.105, point.y + 0.2)
            sheet.box(VIAS[0], point.x - 0.095, point.y - 0.095, point.x + 0.095, point.y + 0.095)
            xs.append(point.x)
        sheet.box(METALS[1], min(xs) - 0.2, point.y - 0.2, max(xs) + 0.2, point.y + 0.2)
        found[parity] = (min(xs) - 0.2, max(xs) + 0.2, point.y)
    return found


def gate_bar(sheet, trans, fingers, pitch, length):
    """Join the gate fingers below the active with a poly bar and a Metal1 bar.

    Returns the bar's centre in cell um."""
    first, last = 0.34, 0.34 + (fingers - 1) * pitch + length
    a, b = trans * pya.DPoint(first - 0.1, -0.5), trans * pya.DPoint(last + 0.1, -0.18)
    sheet.box(POLY, a.x, a.y, b.x, b.y)
    a, b = trans * pya.DPoint(first - 0.1, -0.48), trans * pya.DPoint(last + 0.1, -0.2)
    sheet.box(METALS[0], a.x, a.y, b.x, b.y)
    for finger in range(fingers):
        point = trans * pya.DPoint(first + finger * pitch + length / 2, -0.34)
        sheet.box(CONT, point.x - 0.08, point.y - 0.08, point.x + 0.08, point.y + 0.08)
    return (a.x + b.x) / 2, -0.34


def inverter(sheet, kit_cells, x, y, flip):
    """A small inverter, nmos below pmos; returns its gate pad, drain via point and rails in cell um."""
    trans = pya.DCplxTrans(1, 180, True, x, y) if flip else pya.DCplxTrans(1, 0, False, x, y)
    for name, params, height in (("nmos", {"w": "1u", "l": "0.13u", "ng": 1}, 0), ("pmos", {"w": "2u", "l": "0.13u", "ng": 1}, 2.2),
                                 ("ptap1", {"w": "1u", "l": "1u"}, -2.0), ("ntap1", {"w": "1u", "l": "1u"}, 5.0)):
        point = trans * pya.DPoint(0, height)
        sheet.place(kit_cells.pcell(name, **params), point.x, point.y, flip=flip)

    def box(layer, x1, y1, x2, y2):
        a, b = trans * pya.DPoint(x1, y1), trans * pya.DPoint(x2, y2)
        sheet.box(layer, a.x, a.y, b.x, b.y)

    # Draw the shared gate, its contact, the drain and the source straps
    box(NWELL, -0.5, 1.9, 1.5, 6.3)
    box(POLY, 0.34, 1.18, 0.47, 2.02)
    box(POLY, -0.02, 1.45, 0.47, 1.75)
    box(CONT, 0.05, 1.52, 0.21, 1.68)
    box(METALS[0], -0.02, 1.45, 0.28, 1.75)
    box(METALS[0], 0.58, 1.0, 0.74, 2.2)
    box(METALS[0], 0.07, -0.7, 0.23, 0.0)
    box(METALS[0], 0.07, 4.2, 0.23, 4.8)
    gate, drain = trans * pya.DPoint(0.13, 1.6), trans * pya.DPoint(0.66, 3.2)
    return gate, drain, y - 0.9, y + 4.9


def switch(layout, kit_cells):
    sheet = Sheet(layout, "switch_core")
    series = kit_cells.pcell("nmos", w="80u", l="0.13u", ng=16)
    shunt = kit_cells.pcell("nmos", w="20u", l="0.13u", ng=4)
    gate_resistor = kit_cells.pcell("rppd", w="0.5u", l="19u", b=0)
    pitch = 0.51

    # Place the RF devices, the test arm mirroring the antenna arm about com
    arms = {side: (sheet.place(series, 1.2 * side, 0, flip=side < 0), sheet.place(shunt, 12.2 * side, 0, flip=side < 0))
            for side in (-1, 1)}

    # Join com on the series even strips and each arm's port on the odd strips
    ends = {}
    for side, (series_at, shunt_at) in arms.items():
        series_bars = strip_vias(sheet, series_at, 16, pitch, {0: 1.2, 1: 3.8})
        shunt_bars = strip_vias(sheet, shunt_at, 4, pitch, {0: 1.2, 1: 3.8})
        outer = max(shunt_bars[1][:2], key=abs)
        sheet.wire(2, [(min(series_bars[1][:2], key=abs), 3.8), (outer, 3.8)], 0.4)
        sheet.wire(2, [(min(series_bars[0][:2], key=abs), 1.2), (0, 1.2)], 0.4)
        ends[side] = outer, max(shunt_bars[0][:2], key=abs)
    sheet.label(2, "com", 0, 1.2)
    sheet.label(2, "ant", ends[-1][0], 3.8)
    sheet.label(2, "test", ends[1][0], 3.8)

    # Tie the substrate above the devices and strap it to the shunt sources
    sheet.place(kit_cells.pcell("ptap1", w="34u", l="1u"), -17, 7)
    for side in (-1, 1):
        x = 15.2 * side
        sheet.wire(2, [(ends[side][1], 1.2), (x, 1.2)], 0.4)
        sheet.via(x, 1.2, 2, 3)
        sheet.via(x, 7.5, 1, 3)
        sheet.wire(3, [(x, 1.2), (x, 7.5)], 0.4)

    # Join the gates and place each 10 kohm gate resistor below its gate
    gates = {}
    for side, (series_at, shunt_at) in arms.items():
        for name, at, fingers in (("series", series_at, 16), ("shunt", shunt_at, 4)):
            x, y = gate_bar(sheet, at, fingers, pitch, 0.13)
            sheet.place(gate_resistor, x - 0.25, -21.0)
            sheet.box(METALS[0], x - 0.2, y, x + 0.2, -1.7)
            gates[side, name] = x

    # Feed the gate resistors from the control buses: sw_testb on top, sw_testd below
    buses = {"sw_testb": -22.3, "sw_testd": -23.3}
    feeds = {(-1, "series"): "sw_testb", (1, "shunt"): "sw_testb", (-1, "shunt"): "sw_testd", (1, "series"): "sw_testd"}
    for key, bus in feeds.items():
        x = gates[key]
        sheet.box(METALS[0], x - 0.2, -21.4, x + 0.2, buses[bus])
        sheet.via(x, buses[bus], 1, 2)
    sheet.wire(2, [(gates[-1, "series"], buses["sw_testb"]), (gates[1, "shunt"], buses["sw_testb"])], 0.4)
    sheet.wire(2, [(gates[-1, "shunt"], buses["sw_testd"]), (gates[1, "series"], buses["sw_testd"])], 0.4)

    # Place the two control inverters and join them to the buses
    first = inverter(sheet, kit_cells, -2.81, -31.0, False)
    second = inverter(sheet, kit_cells, 2.81, -31.0, True)
    sheet.wire(1, [(first[0].x, first[0].y), (-5.0, first[0].y)], 0.3)
    sheet.label(1, "sw_test", -5.0, first[0].y)
    sheet.via(first[1].x, first[1].y, 1, 3)
    sheet.wire(3, [(first[1].x, first[1].y), (first[1].x, buses["sw_testb"])], 0.4)
    sheet.via(first[1].x, buses["sw_testb"], 2, 3)
    sheet.wire(1, [(second[0].x, second[0].y), (3.4, second[0].y)], 0.3)
    sheet.via(3.4, second[0].y, 1, 3)
    sheet.wire(3, [(3.4, second[0].y), (3.4, buses["sw_testb"])], 0.4)
    sheet.via(3.4, buses["sw_testb"], 2, 3)
    sheet.via(second[1].x, second[1].y, 1, 3)
    sheet.wire(3, [(second[1].x, second[1].y), (second[1].x, buses["sw_testd"])], 0.4)
    sheet.via(second[1].x, buses["sw_testd"], 2, 3)

    # Run the supply rails across both inverters and join vss to the substrate tie above
    sheet.box(METALS[0], -3.2, first[2] - 0.3, 3.2, first[2] + 0.3)
    sheet.box(METALS[0], -3.2, first[3] - 0.3, 3.2, first[3] + 0.3)
    sheet.label(1, "vss", 0, first[2])
    sheet.label(1, "vdd", 0, first[3])
    sheet.wire(1, [(-3.2, first[2]), (-16.5, first[2])], 0.6)
    sheet.via(-16.5, first[2], 1, 3)
    sheet.via(-16.5, 7.5, 1, 3)
    sheet.wire(3, [(-16.5, first[2]), (-16.5, 7.5)], 0.4)
    return sheet


def capacitor(sheet, kit_cells, x, y, size, tab, reach=3.4):
    """A square cap_cmim with its corner at (x, y) and its top plate brought out on a TopMetal1 tab.

    tab is the side ("down", "up", "left" or "right") on which the tab leaves.
    The tab ends on a Metal5 island with a TopVia1, taken down to Metal4;
    returns that Metal4 point."""
    sheet.place(kit_cells.pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    middle = size / 2
    ends = {"down": (x + middle, y - 0.6 - reach), "up": (x + middle, y + size + 0.6 + reach),
            "left": (x - 0.6 - reach, y + middle), "right": (x + size + 0.6 + reach, y + middle)}
    ex, ey = ends[tab]
    cx, cy = x + middle, y + middle
    sheet.box(METALS[5], min(cx, ex) - 1.0, min(cy, ey) - 1.0, max(cx, ex) + 1.0, max(cy, ey) + 1.0)
    sheet.box(METALS[4], ex - 0.6, ey - 0.6, ex + 0.6, ey + 0.6)
    sheet.box(VIAS[4], ex - 0.21, ey - 0.21, ex + 0.21, ey + 0.21)
    sheet.via(ex, ey, 4, 5, 2, 2)
    return pya.DPoint(ex, ey)


def quad(sheet, kit_cells):
    """The lit detector's four npn13G2 in its half of the quad, and their straps.

    The dummy's half is the same drawing turned by 180 degrees, which gives
    ABBA over BAAB. Exits go up on Metal3: base at x -12.5, collector at -7.2
    and emitter at -1.0."""
    npn = kit_cells.npn()
    for x, y, angle in ((-10.8, 4.5, 0), (10.8, 4.5, 0), (-3.6, -4.5, 180), (3.6, -4.5, 180)):
        sheet.place(npn, x, y, angle=angle)
        up = 1 if angle == 0 else -1

        # Run the collector stub out to its track and the base stub to the middle track
        collector = 9.8 if up > 0 else -9.0
        sheet.box(METALS[0], x - 0.2, y + 1.13 * up, x + 0.2, collector)
        sheet.via(x, collector, 1, 2)
        base_x = x - 0.5 * up
        sheet.box(METALS[0], base_x - 0.2, y - 1.14 * up, base_x + 0.2, 0.5)
        sheet.via(base_x, 0.5, 1, 2)

        # Take the emitter up to Metal4
        sheet.via(x, y + 0.45, 2, 4)

    # Draw the tracks and the exits
    sheet.wire(2, [(-10.8, 9.8), (10.8, 9.8)], 0.4)
    sheet.wire(2, [(-7.2, -9.0), (3.6, -9.0)], 0.4)
    sheet.wire(2, [(-12.5, 0.5), (10.3, 0.5)], 0.4)
    sheet.wire(4, [(-10.8, 4.95), (10.8, 4.95)], 0.4)
    sheet.wire(4, [(-3.6, -4.05), (3.6, -4.05)], 0.4)
    sheet.via(-7.2, -9.0, 2, 3)
    sheet.via(-7.2, 9.8, 2, 3)
    sheet.via(-12.5, 0.5, 2, 3)
    sheet.via(-1.0, -4.05, 3, 4)
    sheet.via(-1.0, 4.95, 3, 4)
    sheet.wire(3, [(-7.2, -9.0), (-7.2, 86.2 + LIFT)], 0.4)
    sheet.wire(3, [(-12.5, 0.5), (-12.5, 63.0 + LIFT)], 0.4)
    sheet.wire(3, [(-1.0, -4.05), (-1.0, 30.0 + LIFT)], 0.4)


def resistor(sheet, kit_cells, x, y, width, length):
    """An rppd with its body's corner at (x, y); returns its bottom and top pin centres."""
    sheet.place(kit_cells.pcell("rppd", w=f"{width}u", l=f"{length}u", b=0), x, y)
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


def half(sheet, kit_cells, names, lit):
    """One detector of a pair above its quad: lit, or turned by 180 degrees for the dummy."""
    quad(sheet, kit_cells)

    # Draw the bias and supply buses on Metal4
    buses = {"vss": 12.0, "idet": 13.4, "vcas": 14.8, "vdd": 16.2}
    for name, y in buses.items():
        sheet.wire(4, [(-32, y), (32, y)], 0.8 if name == "vss" else 0.6)

    # Place the base feed: Rb from b to g, Rg from idet to g
    rb_bottom, rb_top = resistor(sheet, kit_cells, -14.5, 20, 1, 4.55)
    rg_bottom, rg_top = resistor(sheet, kit_cells, -20, 20, 2, 0.5)
    sheet.wire(1, [(rb_bottom[0], rb_bottom[1]), (-12.5, rb_bottom[1])], 0.3)
    sheet.via(-12.5, rb_bottom[1], 1, 3)
    sheet.wire(1, [rg_top, (-16, rg_top[1]), (-16, rb_top[1]), rb_top], 0.3)
    sheet.via(-16, rb_top[1], 1, 3)
    sheet.wire(3, [(-16, rb_top[1]), (-16, 30.0 + LIFT)], 0.4)
    sheet.via(rg_bottom[0], rg_bottom[1], 1, 3)
    sheet.wire(3, [rg_bottom, (rg_bottom[0], buses["idet"])], 0.4)
    sheet.via(rg_bottom[0], buses["idet"], 3, 4)

    # Place the cascode: source strips to c, drain strips to d, gate to vcas
    cascode = pya.DCplxTrans(1, 0, False, -10.0, 19.0)
    sheet.place(kit_cells.pcell("nmos", w="80u", l="0.5u", ng=8), -10.0, 19.0)
    bars = strip_vias(sheet, cascode, 8, 0.88, {0: 1.5, 1: 8.5})
    gate_bar(sheet, cascode, 8, 0.88, 0.5)
    sheet.box(METALS[0], -10.8, 18.52, -9.7, 18.8)
    sheet.via(-10.6, 18.66, 1, 3)
    sheet.wire(3, [(-10.6, 18.66), (-10.6, buses["vcas"])], 0.4)
    sheet.via(-10.6, buses["vcas"], 3, 4)
    sheet.via(-7.2, bars[0][2], 2, 3)
    sheet.wire(2, [(bars[1][1], bars[1][2]), (4.0, bars[1][2])], 0.4)
    sheet.via(4.0, bars[1][2], 2, 3)
    sheet.wire(3, [(4.0, 19.72), (4.0, 84.1 + LIFT)], 0.4)

    # Tie the substrate above the cascode up to the vss plates
    sheet.place(kit_cells.pcell("ptap1", w="6u", l="0.6u"), -10.0, 29.7)
    sheet.via(-6.0, 30.0, 1, 5)
    sheet.box(METALS[4], -6.5, 29.6, -5.5, 34.0 + LIFT)

    # Place the emitter resistor above the devices, taken to vss on Metal5
    re_bottom, re_top = resistor(sheet, kit_cells, 0.5, 36, 10, 12.35)
    sheet.wire(1, [(-1.0, re_bottom[1]), re_bottom], 0.4)
    sheet.via(-1.0, re_bottom[1], 1, 3)
    sheet.via(re_top[0], re_top[1], 1, 5)
    sheet.box(METALS[4], re_top[0] - 0.5, re_top[1] - 0.5, 31.0, re_top[1] + 0.5)

    # Place the load beside it, vdd at the bottom and d taken across to its track on Metal2
    rd_vdd, rd_d = resistor(sheet, kit_cells, 13.5, 35.5, 6, 42.44)
    sheet.via(rd_vdd[0], rd_vdd[1], 1, 3)
    sheet.wire(3, [rd_vdd, (rd_vdd[0], buses["vdd"])], 0.4)
    sheet.via(rd_vdd[0], buses["vdd"], 3, 4)
    sheet.via(rd_d[0], rd_d[1], 1, 2)
    sheet.wire(2, [rd_d, (4.0, rd_d[1])], 0.4)
    sheet.via(4.0, rd_d[1], 2, 3)

    # Place the output filter resistor
    ro_bottom, ro_top = resistor(sheet, kit_cells, 9, 20, 2, 1.28)
    sheet.via(ro_bottom[0], ro_bottom[1], 1, 2)
    sheet.wire(2, [ro_bottom, (4.0, ro_bottom[1])], 0.4)
    sheet.via(4.0, ro_bottom[1], 2, 3)
    sheet.wire(1, [ro_top, (12.0, ro_top[1])], 0.3)
    sheet.via(12.0, ro_top[1], 1, 3)
    sheet.wire(3, [(12.0, ro_top[1]), (12.0, 88.2 + LIFT)], 0.4)

    # Place the caps: Cg and Ce next to the devices, Cin, Co, Cd and Cc above
    island = capacitor(sheet, kit_cells, -29, 34 + LIFT, 25.8, "down")
    sheet.wire(4, [(island.x, island.y), (-16, island.y)], 0.6)
    sheet.via(-16, island.y, 3, 4)
    island = capacitor(sheet, kit_cells, 1, 34 + LIFT, 25.8, "down")
    sheet.wire(4, [(island.x, island.y), (-1.0, island.y)], 0.6)
    sheet.via(-1.0, island.y, 3, 4)
    island_in = capacitor(sheet, kit_cells, -31, 66 + LIFT, 5, "up")
    island = capacitor(sheet, kit_cells, -24, 66 + LIFT, 18.2, "up")
    sheet.wire(4, [(island.x, island.y), (12.0, island.y)], 0.6)
    sheet.via(12.0, island.y, 3, 4)
    island = capacitor(sheet, kit_cells, -3, 66 + LIFT, 14.1, "up")
    sheet.via(4.0, island.y, 3, 4)
    sheet.wire(4, [(island.x, island.y), (4.0, island.y)], 0.6)
    island = capacitor(sheet, kit_cells, 14, 66 + LIFT, 14.1, "up", reach=5.5)
    sheet.wire(4, [(island.x, island.y), (-7.2, island.y)], 0.6)
    sheet.via(-7.2, island.y, 3, 4)

    # Join Cin's bottom plate to b
    sheet.box(METALS[4], -29, 62.8 + LIFT, -28, 66 + LIFT)
    sheet.via(-28.5, 63.0 + LIFT, 4, 5)
    sheet.wire(4, [(-28.5, 63.0 + LIFT), (-12.5, 63.0 + LIFT)], 0.4)
    sheet.via(-12.5, 63.0 + LIFT, 3, 4)

    # Join the other bottom plates on Metal5 and take them down to the vss bus
    for x1, y1, x2, y2 in ((-3.0, 40, 1.0, 54), (-5.4, 70, -3.4, 78), (11.5, 70, 13.6, 78), (-5.4, 60, -4.2, 66),
                           (27.0, 40, 31.0, 54), (28.3, 70, 31.0, 78)):
        sheet.box(METALS[4], x1, y1 + LIFT, x2, y2 + LIFT)
    sheet.box(METALS[4], 29.5, 11.6, 31.0, 78 + LIFT)
    sheet.via(30.25, buses["vss"], 4, 5)

    # Terminate the dummy's input in 50 ohm, or bring the lit one out
    if lit:
        sheet.label(4, names["in"], island_in.x, island_in.y)
    else:
        rt_bottom, rt_top = resistor(sheet, kit_cells, -31, 78 + LIFT, 10, 1.66)
        sheet.via(island_in.x, island_in.y, 1, 4)
        sheet.wire(1, [(island_in.x, island_in.y), (island_in.x, rt_bottom[1])], 0.4)
        sheet.via(-24.4, rt_top[1], 1, 5)

    # Label the pair's own ports
    sheet.label(3, names["b"], -12.5, 40.0)
    sheet.label(3, names["g"], -16.0, 27.0)
    sheet.label(3, names["o"], 12.0, 50.0)


def detector(layout, kit_cells):
    sheet = Sheet(layout, "det_core")
    pitch = 64.0
    places = {pair: (index - 1.5) * pitch for index, pair in enumerate((3, 4, 5, 6))}

    # Draw each pair's lit half and its dummy half, turned about the quad's centre
    for pair, x in places.items():
        sheet.frame = pya.DCplxTrans(1, 0, False, x, 0)
        half(sheet, kit_cells, {"in": f"in{pair}", "b": f"b{pair}", "g": f"g{pair}", "o": f"o{pair}"}, True)
        sheet.frame = pya.DCplxTrans(1, 180, False, x, 0)
        half(sheet, kit_cells, {"b": f"b{pair}d", "g": f"g{pair}d", "o": f"o{pair}d"}, False)

    # Place a tied dummy npn13G2 at each end of the row of quads
    for x, angle in ((places[3] - 20, 0), (places[6] + 20, 180)):
        sheet.frame = pya.DCplxTrans(1, angle, False, x, 0)
        sheet.place(kit_cells.npn(), 0, 0)
        sheet.box(METALS[0], -0.975, -1.26, 0.975, 1.25)
        sheet.via(0, 0, 2, 4)
        sheet.wire(4, [(0, 0), (0, 12.0)], 0.4)

    # Join each bus of the lit halves to its twin under the quads, at the left end
    sheet.frame = pya.DCplxTrans()
    left = places[3] - 32
    for step, (name, y) in enumerate((("vss", 12.0), ("idet", 13.4), ("vcas", 14.8), ("vdd", 16.2))):
        x = left - 1.0 - step
        for side in (1, -1):
            sheet.wire(4, [(left, y * side), (x, y * side)], 0.8 if name == "vss" else 0.6)
            sheet.via(x, y * side, 3, 4)
        sheet.wire(3, [(x, -y), (x, y)], 0.4)
        sheet.label(3, name, x, 0)
    return sheet


def main():
    start = time.time()
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit_cells = Kit(layout)
    for build in (switch, detector):
        sheet = build(layout, kit_cells)
        path = os.path.join(OUT, sheet.cell.name + ".gds")
        options = pya.SaveLayoutOptions()
        options.select_cell(sheet.cell.cell_index())
        layout.write(path, options)
        box = sheet.cell.dbbox()
        print(f"core: wrote {path}, {box.width():.1f} x {box.height():.1f} um")
    print(f"core: drawn in {time.time() - start:.1f} s")


main()
