# Switch and detector core layout

import os
import sys
import time

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path.append(os.path.join(kit, "libs.tech/klayout/python"))
sys.path.append(os.path.join(kit, "libs.tech/klayout/python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
WIDTH = [0.16, 0.2, 0.2, 0.2, 0.2, 1.64]


class Sheet:
    """A top cell with its own drawing helpers, in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)

    def wire(self, level, points, width=None):
        """A Manhattan wire on metal level 1 to 6 through the points."""
        half = (width or WIDTH[level - 1] * 2) / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(METALS[level - 1], min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, low, high, columns=1, rows=1):
        """A stack of via arrays from metal level low to high, centred on (x, y)."""
        for level in range(low, high):
            size, pitch, pad = (0.42, 0.84, 0.1) if level == 5 else (0.19, 0.5, 0.1)
            width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
            for i in range(columns):
                for j in range(rows):
                    cx, cy = x - width / 2 + size / 2 + i * pitch, y - height / 2 + size / 2 + j * pitch
                    self.box(VIAS[level - 1], cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
            top_pad = 0.42 if level == 5 else pad
            for metal, margin in ((level, pad), (level + 1, top_pad)):
                grow = max(margin, (0.4 - width) / 2, (0.4 - height) / 2)
                if metal == 6:
                    grow = max(margin, (1.64 - width) / 2, (1.64 - height) / 2)
                self.box(METALS[metal - 1], x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)

    def poly_contact(self, x, y):
        """A gate contact with its poly and Metal1 pads."""
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METALS[0], x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def place(self, device, x, y, flip=False):
        """A kit device with its origin at (x, y), flipped left to right if asked."""
        trans = pya.DCplxTrans(1, 180, True, x, y) if flip else pya.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        return trans

    def label(self, level, text, x, y):
        metal = METALS[level - 1]
        self.cell.shapes(self.layout.layer(metal[0], 25)).insert(pya.DText(text, x, y))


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
            library.read(os.path.join(kit, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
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
    sheet.place(kit_cells.pcell("nmos", w="1u", l="0.13u", ng=1), *(lambda p: (p.x, p.y))(trans * pya.DPoint(0, 0)), flip=flip)
    sheet.place(kit_cells.pcell("pmos", w="2u", l="0.13u", ng=1), *(lambda p: (p.x, p.y))(trans * pya.DPoint(0, 2.2)), flip=flip)
    sheet.place(kit_cells.pcell("ptap1", w="1u", l="1u"), *(lambda p: (p.x, p.y))(trans * pya.DPoint(0, -2.0)), flip=flip)
    sheet.place(kit_cells.pcell("ntap1", w="1u", l="1u"), *(lambda p: (p.x, p.y))(trans * pya.DPoint(0, 5.0)), flip=flip)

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


def main():
    start = time.time()
    os.makedirs(OUT, exist_ok=True)
    layout = pya.Layout()
    layout.dbu = 0.001
    kit_cells = Kit(layout)
    for build in (switch,):
        sheet = build(layout, kit_cells)
        path = os.path.join(OUT, sheet.cell.name + ".gds")
        options = pya.SaveLayoutOptions()
        options.select_cell(sheet.cell.cell_index())
        layout.write(path, options)
        box = sheet.cell.dbbox()
        print(f"core: wrote {path}, {box.width():.1f} x {box.height():.1f} um")
    print(f"core: drawn in {time.time() - start:.1f} s")


main()
