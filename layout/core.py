import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

BUILD = Path("build/core")

# DEVICES
# name: (type, drain, gate, source, bulk, w um, l um, fingers), as in spice/ota.spice and spice/gainstage.spice
OTA_PORTS = {"INP": "VCM", "INN": "X", "OUT": "VOUT", "IB": "IB"}
OTA = {
    "XMB0": ("n", "IB", "IB", "VSS", "VSS", 1.1, 1, 1),
    "XMB1": ("n", "bias_p", "IB", "VSS", "VSS", 1.1, 1, 1),
    "XMB2": ("p", "bias_p", "bias_p", "VDD", "VDD", 3.5, 1, 1),
    "XMB3": ("p", "cascode_p", "cascode_p", "pbot", "VDD", 2, 0.4, 1),
    "XMB4": ("p", "pbot", "cascode_p", "VDD", "VDD", 1.5, 2, 1),
    "XMB5": ("n", "cascode_p", "IB", "VSS", "VSS", 1.1, 1, 1),
    "XMB6": ("n", "cascode_n", "cascode_n", "nbot", "VSS", 3, 0.45, 1),
    "XMB7": ("n", "nbot", "cascode_n", "VSS", "VSS", 1.5, 5, 1),
    "XMB8": ("p", "cascode_n", "bias_p", "VDD", "VDD", 3.5, 1, 1),
    "XMB9": ("p", "sink_n", "bias_p", "VDD", "VDD", 3.5, 1, 1),
    "XMBS": ("n", "sink_n", "sink_n", "VSS", "VSS", 0.7, 2, 1),
    "XMQP1": ("p", "class_p1", "class_p1", "VDD", "VDD", 5, 0.4, 1),
    "XMQP2": ("p", "class_p", "class_p", "class_p1", "VDD", 4, 0.4, 1),
    "XMQP3": ("n", "class_p", "IB", "VSS", "VSS", 1.1, 1, 1),
    "XMQN1": ("n", "class_n1", "class_n1", "VSS", "VSS", 1.25, 0.45, 1),
    "XMQN2": ("n", "class_n", "class_n", "class_n1", "VSS", 1, 0.45, 1),
    "XMQN3": ("p", "class_n", "bias_p", "VDD", "VDD", 3.5, 1, 1),
    "XMT": ("p", "tail", "bias_p", "VDD", "VDD", 77, 1, 22),
    "XM1": ("p", "fold_l", "INN", "tail", "tail", 160, 0.4, 16),
    "XM2": ("p", "fold_r", "INP", "tail", "tail", 160, 0.4, 16),
    "XM3": ("n", "fold_l", "sink_n", "VSS", "VSS", 15.4, 2, 4),
    "XM4": ("n", "fold_r", "sink_n", "VSS", "VSS", 15.4, 2, 4),
    "XM5": ("n", "mirror", "cascode_n", "fold_l", "VSS", 24, 0.45, 4),
    "XM6": ("n", "gate_n", "cascode_n", "fold_r", "VSS", 24, 0.45, 4),
    "XM7": ("p", "top_l", "mirror", "VDD", "VDD", 6, 0.5, 2),
    "XM8": ("p", "top_r", "mirror", "VDD", "VDD", 6, 0.5, 2),
    "XM9": ("p", "mirror", "cascode_p", "top_l", "VDD", 28, 0.4, 4),
    "XM10": ("p", "gate_p", "cascode_p", "top_r", "VDD", 28, 0.4, 4),
    "XMABP": ("p", "gate_p", "class_p", "gate_n", "VDD", 16, 0.4, 2),
    "XMABN": ("n", "gate_p", "class_n", "gate_n", "VSS", 4, 0.45, 1),
    "XMPO": ("p", "OUT", "gate_p", "VDD", "VDD", 96, 0.4, 24),
    "XMNO": ("n", "OUT", "gate_n", "VSS", "VSS", 24, 0.45, 24),
}
DEVICES = {name: (t, *[OTA_PORTS.get(net, net) for net in nets], w, l, ng)
           for name, (t, *nets, w, l, ng) in OTA.items()}
DEVICES.update({
    "XMAZ": ("n", "X", "AZ", "AZO", "VSS", 2, 0.45, 1),
    "XMAZD": ("n", "X", "AZB", "X", "VSS", 1, 0.45, 1),
    "XMXFN": ("n", "X", "XFERB", "X", "VSS", 8, 0.45, 2),
    "XMXFP": ("p", "X", "XFER", "X", "VDD", 8, 0.45, 2),
})
for k in range(4):
    DEVICES.update({
        f"XMX{k}N": ("n", "X", f"G{k}", f"top{k}", "VSS", 1, 0.45, 1),
        f"XMX{k}P": ("p", "X", f"G{k}B", f"top{k}", "VDD", 1, 0.4, 1),
        f"XMO{k}N": ("n", "VOUT", f"G{k}", f"bottom{k}", "VSS", 2, 0.45, 1),
        f"XMO{k}P": ("p", "VOUT", f"G{k}B", f"bottom{k}", "VDD", 4, 0.4, 1),
        f"XMHT{k}": ("n", f"top{k}", f"G{k}B", "VCM", "VSS", 1, 0.45, 1),
        f"XMHB{k}": ("n", f"bottom{k}", f"G{k}B", "VCM", "VSS", 1, 0.45, 1),
    })

# End dummies of the input pair: one finger of a pair piece with every terminal on the tail, so LVS drops them.
DUMMIES = {"XMPD": ("p", "tail", "tail", "tail", "tail", 10, 0.4, 1)}

# capacitors in rows from the bottom up: (top, bottom, side um)
CAPS = [{"XCBN": ("cascode_n", "VSS", 25.8), "XCBP": ("VDD", "cascode_p", 25.8), "XCBS": ("sink_n", "VSS", 25.8),
         "XCBI": ("IB", "VSS", 25.8), "XCBB": ("VDD", "bias_p", 25.8)},
        {"XCQN": ("class_n", "VSS", 25.8), "XCQP": ("VDD", "class_p", 25.8),
         "XCMP": ("top_r", "VOUT", 27.5), "XCMN": ("fold_r", "VOUT", 27.5)}]
MILLER = ("XCMP", "XCMN")
UNIT = 7.45

# FEEDBACK ARRAY
# Digits are the group of each unit, D an inner dummy; rows from the bottom up. A ring of dummies goes around.
ARRAY = ["2D303",
         "0313D",
         "3D302"]
UNITS = {"0": 3, "1": 1, "2": 2, "3": 6}  # XC0A to XC3F in spice/gainstage.spice

# PLACEMENT
# Rows from the bottom up, each with its rail (the bulk net) and the tracks of the channel above it, in order.
# "XM1/2" is the third of the four pieces that a pair device is drawn in. The output devices sit at the
# right ends of their rows, the ends nearest the supply straps.
PAIR_LOW = ["XMPD", "XM1/0", "XM2/0", "XM2/1", "XM1/1", "XMPD"]
PAIR_HIGH = ["XMPD", "XM2/2", "XM1/2", "XM1/3", "XM2/3", "XMPD"]
SWITCHES_N = ["XMAZ", "XMAZD", "XMXFN"] + [f"{d}{k}{s}" for k in range(4) for d, s in
                                          [("XMX", "N"), ("XMHT", ""), ("XMO", "N"), ("XMHB", "")]] + ["XMNO"]
SWITCHES_P = ["XMXFP"] + [f"{d}{k}P" for k in range(4) for d in ("XMX", "XMO")] + ["XMPO"]
ROWS = [
    ("n", "VSS", ["XMB0", "XMB1", "XMB5", "XMQP3", "XMBS", "XM3", "XM4"],
     ["IB", "bias_p", "cascode_p", "class_p", "sink_n", "fold_l", "fold_r"]),
    ("n", "VSS", ["XMB6", "XMB7", "XMQN1", "XMQN2", "XM5", "XM6", "XMABN"],
     ["cascode_n", "nbot", "class_n1", "class_n", "mirror", "fold_l", "gate_n", "fold_r", "gate_p"]),
    ("p", "VDD", ["XMB2", "XMB8", "XMB9", "XMQN3", "XMT", "XMB3", "XMB4", "XMQP1", "XMQP2"],
     ["bias_p", "cascode_n", "sink_n", "class_n", "tail", "cascode_p", "pbot", "class_p1", "class_p"]),
    ("p", "VDD", ["XM7", "XM8", "XM9", "XM10", "XMABP"],
     ["top_l", "mirror", "top_r", "cascode_p", "gate_p", "class_p", "gate_n"]),
    ("p", "tail", PAIR_LOW, ["X", "fold_l", "tail", "fold_r", "VCM"]),
    ("p", "tail", PAIR_HIGH, ["X", "fold_l", "tail", "fold_r", "VCM"]),
    ("n", "VSS", SWITCHES_N,
     ["X", "top0", "top1", "top2", "top3", "AZ", "AZB", "XFERB", "G0", "VCM", "G0B", "G1", "G1B", "G2", "G2B",
      "G3", "G3B", "gate_n", "VOUT", "AZO", "bottom0", "bottom1", "bottom2", "bottom3"]),
    ("p", "VDD", SWITCHES_P,
     ["X", "top0", "top1", "top2", "top3", "XFER", "G0B", "G1B", "G2B", "G3B", "gate_p",
      "VOUT", "bottom0", "bottom1", "bottom2", "bottom3"]),
]
SPLIT = {"XM1": 4, "XM2": 4}
CAP_TRACKS = [["VSS", "cascode_n", "cascode_p", "sink_n", "IB", "bias_p", "VDD"],
              ["VSS", "class_n", "class_p", "top_r", "fold_r", "VDD", "VOUT"]]
ARRAY_TRACKS = ["top0", "top1", "top2", "top3", "VSS", "bottom0", "bottom1", "bottom2", "bottom3"]  # from the array down

# Metal3 trunks at the left edge, from the edge inwards. The summing-node nets and the output nets sit at
# opposite ends, because any coupling between the two adds to C_F (notes/082).
TRUNKS = ["X", "top0", "top1", "top2", "top3",
          "G0B", "G1B", "G2B", "G3B", "IB", "VCM", "bias_p", "cascode_n", "cascode_p", "class_n", "class_p",
          "fold_l", "fold_r", "gate_n", "gate_p", "mirror", "sink_n", "tail", "top_r",
          "VOUT", "AZO", "bottom0", "bottom1", "bottom2", "bottom3"]
PORTS = ["X", "VCM", "VOUT", "AZO", "AZ", "AZB", "XFER", "XFERB", *(f"G{k}" for k in range(4)), *(f"G{k}B" for k in range(4)), "IB"]
SUPPLIES = ("VSS", "VDD")  # straps at the right edge, VSS inside

# N-WELL OF THE PAIR
# Magic extracts no well capacitance, so the tail gets the junction of the pair's well to the substrate,
# from the drawn well and the kit's n-well to substrate diode (ddnwpsub in diodes.lib: area, edge and
# corner terms at zero bias), graded to the tail's reverse bias.
WELL_AREA_AF, WELL_AREA_VJ, WELL_AREA_MJ = 70.13, 0.3357, 0.3874  # aF/um2
WELL_EDGE_AF, WELL_EDGE_VJ, WELL_EDGE_MJ = 471.3, 0.6372, 0.2843  # aF/um
WELL_CORNER_AF, WELL_CORNER_VJ, WELL_CORNER_MJ = 5613.6, 0.51, 0.3029  # aF a well
TAIL_V = 1.45  # tail to VSS in auto-zero, core_settle at tt

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TM1, TM2 = (125, 0), (126, 0), (134, 0)
NOFILL = [(layer, 23) for layer, _ in (ACTIV, GATPOLY, M1, M2, M3, M4, M5, TM1, TM2)]
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

PITCH = 0.5  # routing tracks and trunks
ARRAY_PITCH = 0.48
TRACK, SUPPLY_TRACK = 0.24, 0.6
RAIL = 2.5  # height of a row's rail
ROW_GAP = 4.0  # last track of a channel to the devices of the next row
STRAP = 4.0
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# KIT CELLS
def pcells(spec_path, gds_path):
    # Runs under the kit's KLayout python, one PCell at a time.
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
    sys.path += [str(kit), str(kit / "pycell4klayout-api/source/python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    for name, pcell, params in json.loads(Path(spec_path).read_text()):
        variant = layout.create_cell(pcell, "SG13_dev", params)
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = name
        layout.delete_cell(variant.cell_index())
    layout.write(gds_path)


def picture(gds_path, png_path):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds_path, True)
    view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png_path, 640, int(640 * box.height() / box.width()))


def kit_cell(kind, w, l, ng=1):
    text = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    if kind == "cmim":
        return text, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}
    return text, {"n": "nmosHV", "p": "pmosHV"}[kind], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def pieces(name):
    kind, drain, gate, source, bulk, w, l, ng = {**DEVICES, **DUMMIES}[name]
    split = SPLIT.get(name, 1)
    return kind, drain, gate, source, w / split, l, ng // split


# ARRAY CHECK
def check_array():
    """Stops the build unless every C_F group has its schematic's unit count and its centroid at the centre."""
    places = {}
    for r, line in enumerate(ARRAY):
        for c, group in enumerate(line):
            if group != "D" and group not in UNITS:
                sys.exit(f"layout/core.py: the array map holds '{group}', which is no C_F group")
            places.setdefault(group, []).append((r - (len(ARRAY) - 1) / 2, c - (len(line) - 1) / 2))
    for group, count in UNITS.items():
        found = len(places.get(group, []))
        if found != count:
            sys.exit(f"layout/core.py: C_F group {group} has {found} units in the array map and {count} in the schematic")
    for group in UNITS:
        rows, columns = zip(*places[group])
        dy, dx = sum(rows) / len(rows), sum(columns) / len(columns)
        if abs(dx) > 1e-9 or abs(dy) > 1e-9:
            sys.exit(f"layout/core.py: C_F group {group} is off centre by {dx:+.2f} columns and {dy:+.2f} rows;"
                     " every group must have its centroid at the centre of the array")


# DRAWING
class Drawing:
    def __init__(self, gdstk, cells):
        self.gdstk, self.cells = gdstk, cells
        self.top = gdstk.Cell("gainstage")
        self.tracks = {}  # net: {y: (x_left, x_right)}
        self.rails = []  # (net, y_bottom, y_top, x_left, row rail)
        self.wells = []
        self.exclusions = []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                          layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=0.19):
        x, y, half = snap(x), snap(y), size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def vias(self, layer, x0, y0, x1, y1):
        """Cuts centred in the box and at least 0.1 um inside it, on the 0.48 um pitch that an array of
        more than three rows and columns needs (V1.b1 to V3.b1)."""
        columns, rows = max(1, int((x1 - x0 - 0.39) / ARRAY_PITCH) + 1), max(1, int((y1 - y0 - 0.39) / ARRAY_PITCH) + 1)
        xc, yc = (x0 + x1 - (columns - 1) * ARRAY_PITCH) / 2, (y0 + y1 - (rows - 1) * ARRAY_PITCH) / 2
        for i in range(columns):
            for j in range(rows):
                self.via(layer, xc + ARRAY_PITCH * i, yc + ARRAY_PITCH * j)

    def place(self, name, x, y):
        self.top.add(self.gdstk.Reference(self.cells[name], (snap(x), snap(y))))

    # MOS DEVICE
    def mos(self, name, x, y, rail):
        """One PCell with its source and drain bars on Metal2 and a gate strap. A source on the row's rail
        drops straight to it on Metal2; every other terminal is returned for its channel."""
        kind, drain, gate, source, w, l, ng = pieces(name)
        cell, _, _ = kit_cell(kind, w, l, ng)
        self.place(cell, x, y)
        width, pitch = w / ng, 0.38 + l
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        if width < 2:
            low, high = (y + 0.12, y + 0.38), (y + width - 0.38, y + width - 0.12)
        else:
            low, high = (y + 0.1, y + width / 2 - 0.15), (y + width / 2 + 0.15, y + width - 0.1)

        terminals = []
        for net, (bottom, top), xs in ((source, low, strips[0::2]), (drain, high, strips[1::2])):
            count = max(1, int((top - bottom - 0.2) / 0.41) + 1)
            first = snap((bottom + top) / 2 - (count - 1) * 0.205)
            ys = [first + 0.41 * i for i in range(count)]
            for xc in xs:
                for yv in ys:
                    self.via(VIA1, xc, yv)
                self.rect(M1, xc - 0.105, ys[0] - 0.145, xc + 0.105, ys[-1] + 0.145)
            reach = max(0.145, 0.3 - (xs[-1] - xs[0]) / 2)  # keeps a one-strip bar above the minimum area
            self.rect(M2, xs[0] - reach, bottom, xs[-1] + reach, top)
            if net == rail and bottom == low[0]:
                self.rect(M2, xs[0] - reach, y - 0.7, xs[-1] + reach, bottom)
                continue
            # as many Via2 cuts as the bar holds, under one Metal3 patch that the riser starts from
            for yv in ys:
                self.via(VIA2, xs[0], yv)
            self.rect(M3, xs[0] - 0.1, ys[0] - 0.145, xs[0] + 0.1, ys[-1] + 0.145)
            terminals.append((net, xs[0], snap((bottom + top) / 2), M3))

        # gate strap above the channel, contacted beyond the last strip
        xg = strips[-1] + 0.55
        self.rect(GATPOLY, strips[0] + 0.19, y + width + 0.14, xg + 0.15, y + width + 0.5)
        self.rect(CONT, xg - 0.08, y + width + 0.24, xg + 0.08, y + width + 0.4)
        self.rect(M1, xg - 0.155, y + width + 0.17, xg + 0.155, y + width + 0.47)
        terminals.append((gate, xg, y + width + 0.32, M1))
        return terminals, xg + 0.75, width

    # DEVICE ROW
    def row(self, kind, rail, names, x0, y0):
        """Devices side by side on one rail: a tap strip under Metal1, Metal2 and Metal3 joined by via arrays."""
        x, terminals, height = x0 + 1.2, [], 0
        for entry in names:
            found, x, width = self.mos(entry.split("/")[0], x, y0, rail)
            terminals += found
            height = max(height, width)

        top, bottom = y0 - 0.7, y0 - 0.7 - RAIL
        tap = top - 0.75
        self.rect(ACTIV, x0, tap - 0.18, x, tap + 0.18)
        for i in range(int((x - x0 - 0.38) / 0.4) + 1):
            self.rect(CONT, x0 + 0.15 + 0.4 * i, tap - 0.08, x0 + 0.31 + 0.4 * i, tap + 0.08)
        for layer in (M1, M2, M3):
            self.rect(layer, x0, bottom, x, top)
        if rail in SUPPLIES:
            self.rails.append((rail, bottom, top, x0, True))
        else:
            self.vias(VIA1, x0, bottom, x, top)
            self.vias(VIA2, x0, bottom, x, top)
            self.rect(M1, x0 + 0.29, top - 0.2, x0 + 0.51, top)
            terminals.append((rail, x0 + 0.4, top - 0.1, M1))

        if kind == "n":
            self.rect(PSD, x0 - 0.1, tap - 0.28, x + 0.1, tap + 0.28)
        else:
            well = (x0 - 0.5, tap - 0.68, x + 0.7, y0 + height + 0.75)
            self.rect(NWELL, *well)
            self.wells.append((rail, well))
        self.rect(TGO, x0 + 0.5, y0 - 0.6, x, y0 + height + 0.9)
        return terminals, y0 + height + 1.3, x

    # CAPACITOR UNIT
    def cap(self, x, y, side, top_net, bottom_net, slots, levels):
        """A cap_cmim with its bottom plate taken down at the left rim and its top plate through
        an island to the right. slots are the x of the Metal3 risers, levels the y of the stubs."""
        cell, _, _ = kit_cell("cmim", side, side)
        self.place(cell, x, y)
        (slot_bottom, slot_top), (level_bottom, level_top) = slots, levels
        right = x + side
        self.rect(TM1, right - 1.0, y + level_top - 0.82, right + 1.78, y + level_top + 0.82)
        self.rect(TOPVIA1, right + 0.94, y + level_top - 0.21, right + 1.36, y + level_top + 0.21)
        self.rect(M5, right + 0.84, y + level_top - 0.31, right + 1.46, y + level_top + 0.31)
        self.via(VIA4, right + 1.15, y + level_top)
        if top_net == bottom_net:
            # a dummy: both plates on one Metal4 strap
            self.via(VIA4, x - 0.3, y + level_top)
            self.rect(M4, x - 0.45, y + level_top - 0.15, max(right + 1.3, slot_top + 0.15), y + level_top + 0.15)
            self.via(VIA3, slot_top, y + level_top)
            return [(top_net, slot_top, y + level_top, M4)]
        self.rect(M4, min(right + 0.85, slot_top - 0.15), y + level_top - 0.15, max(right + 1.45, slot_top + 0.15), y + level_top + 0.15)
        self.via(VIA3, slot_top, y + level_top)
        self.via(VIA4, x - 0.3, y + level_bottom)
        self.rect(M4, x - 0.45, y + level_bottom - 0.15, max(x - 0.15, slot_bottom + 0.15), y + level_bottom + 0.15)
        self.via(VIA3, slot_bottom, y + level_bottom)
        return [(top_net, slot_top, y + level_top, M4), (bottom_net, slot_bottom, y + level_bottom, M4)]

    # CHANNEL
    def channel(self, terminals, tracks, first, direction=1):
        """Metal2 tracks in the order given, from first; each terminal rises or falls to its net's track.
        Supply tracks are wide and run on to the straps."""
        used = {net for net, *_ in terminals}
        if used != set(tracks):
            sys.exit(f"layout/core.py: channel tracks {sorted(set(tracks) - used)} have no terminal and nets "
                     f"{sorted(used - set(tracks))} no track")
        level, edge = {}, first
        for net in tracks:
            width = SUPPLY_TRACK if net in SUPPLIES else TRACK
            level[net] = snap(edge + direction * width / 2)
            edge += direction * (width + PITCH - TRACK)
        for net, x, y, layer in terminals:
            yt = level[net]
            up = 1 if yt > y else -1
            if layer == M1:
                self.rect(M1, x - 0.11, y - 0.15 * up, x + 0.11, yt + 0.145 * up)
                self.via(VIA1, x, yt)
            else:
                self.rect(M3, x - 0.1, y - 0.145 * up, x + 0.1, yt + 0.145 * up)
                self.via(VIA2, x, yt)
            low, high = self.tracks.setdefault(net, {}).get(yt, (x, x))
            self.tracks[net][yt] = (min(low, x), max(high, x))
        for net in SUPPLIES:
            if net in level:
                yt = level[net]
                self.rails.append((net, yt - SUPPLY_TRACK / 2, yt + SUPPLY_TRACK / 2, self.tracks[net][yt][0], False))
        return edge

    # TRUNKS
    def trunks(self):
        """Every net with tracks in more than one channel is joined on its Metal3 trunk. A port in one channel
        that has a trunk slot runs its track out to the slot on Metal2 alone, so that its pin is at the edge."""
        for net, tracks in self.tracks.items():
            if net in SUPPLIES:
                continue
            if len(tracks) > 1 and net not in TRUNKS:
                sys.exit(f"layout/core.py: net {net} runs in {len(tracks)} channels and has no trunk")
            if len(tracks) > 1 or net in TRUNKS and net in PORTS:
                x = snap(0.3 + PITCH * TRUNKS.index(net))
                if len(tracks) > 1:
                    for yt in tracks:
                        self.via(VIA2, x, yt)
                    ys = sorted(tracks)
                    self.rect(M3, x - 0.1, ys[0] - 0.145, x + 0.1, ys[-1] + 0.145)
                tracks = {yt: (x, high) for yt, (low, high) in tracks.items()}
            for yt, (low, high) in tracks.items():
                self.rect(M2, low - 0.2, yt - TRACK / 2, max(high + 0.2, low + 0.4), yt + TRACK / 2)
            self.tracks[net] = tracks

    # SUPPLY STRAPS
    def straps(self, x, rows):
        """Two straps on Metal3 and Metal4 at the right edge, VSS inside. Every rail runs to its own strap
        on Metal1 to Metal3 and every supply track on Metal2; a VDD rail leaves Metal3 before the VSS strap."""
        low = min(bottom for _, bottom, *_ in self.rails) - 1.0
        high = max(top for _, _, top, *_ in self.rails) + 1.0
        edges = {net: (snap(x + i * (STRAP + 1.0)), snap(x + i * (STRAP + 1.0) + STRAP)) for i, net in enumerate(SUPPLIES)}
        for net, (left, right) in edges.items():
            for layer in (M3, M4):
                self.rect(layer, left, low, right, high)
            self.vias(VIA3, left, low, right, high)
        for net, bottom, top, start, row in self.rails:
            left, right = edges[net]
            self.rect(M2, start - (0 if row else 0.3), bottom, right, top)
            if row:
                stop = right if net == SUPPLIES[0] else edges[SUPPLIES[0]][0] - 0.6
                self.rect(M1, start, bottom, right, top)
                self.vias(VIA1, start, bottom, right, top)
                self.rect(M3, start, bottom, stop, top)
                self.vias(VIA2, start, bottom, stop, top)
                if net == SUPPLIES[0]:
                    continue
            self.vias(VIA2, left, bottom, right, top)
        # pins at the level of the output rows, where the supply current is drawn
        for net, (left, right) in edges.items():
            self.top.add(self.gdstk.Label(net, ((left + right) / 2, rows), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        return edges[SUPPLIES[-1]][1]

    def nofill(self, x0, y0, x1, y1):
        for layer in NOFILL[2:]:
            self.rect(layer, x0, y0, x1, y1)
        self.exclusions.append(self.gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1))))

    def front_nofill(self):
        """Activ and GatPoly nofill leave out the drawn Activ and GatPoly. Magic reads these nofill layers as
        obstructions in its diffusion and poly planes, and where they covered the pair's gate straps, LVS lost
        the pair's gates (notes/085)."""
        drawn = self.top.get_polygons(layer=ACTIV[0], datatype=ACTIV[1]) + self.top.get_polygons(layer=GATPOLY[0], datatype=GATPOLY[1])
        for shape in self.gdstk.boolean(self.exclusions, drawn, "not"):
            for layer in NOFILL[:2]:
                self.top.add(self.gdstk.Polygon(shape.points, layer=layer[0], datatype=layer[1]))

    def label(self, net):
        yt, (low, high) = min(self.tracks[net].items())
        self.top.add(self.gdstk.Label(net, (snap(low + 0.1), yt), layer=LABEL[M2][0], texttype=LABEL[M2][1]))


# WELL CAPACITANCE
def well_capacitance(gdstk, wells):
    """fF of the pair's n-well to the substrate at the tail's bias, with the well's area and perimeter."""
    shapes = gdstk.boolean([gdstk.rectangle(well[:2], well[2:]) for net, well in wells if net == "tail"], [], "or")
    area = sum(shape.area() for shape in shapes)
    perimeter = sum(shape.perimeter() for shape in shapes)
    capacitance = (area * WELL_AREA_AF * (1 + TAIL_V / WELL_AREA_VJ) ** -WELL_AREA_MJ
                   + perimeter * WELL_EDGE_AF * (1 + TAIL_V / WELL_EDGE_VJ) ** -WELL_EDGE_MJ
                   + len(shapes) * WELL_CORNER_AF * (1 + TAIL_V / WELL_CORNER_VJ) ** -WELL_CORNER_MJ) / 1000
    return capacitance, area, perimeter


def extraction(capacitance, area, perimeter):
    """Magic's netlist of the layout with the well capacitance on the tail, for extracted = in signoff/core.toml
    and signoff/amilog.toml."""
    netlist = BUILD / "gainstage_extracted.spice"
    netlist.unlink(missing_ok=True)
    config = BUILD / "magic.toml"
    config.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["gainstage"]\n'
                      'layout = "build/core/{cell}.gds"\nschematic = ["spice/{cell}.spice", "spice/ota.spice"]\n')

    # A layout that does not match leaves no netlist and the GDS stands, so that signoff's LVS reports
    # the mismatch and every simulation of the extracted core fails for want of the file.
    if subprocess.run(["signoff", "extract", str(config), "gainstage"]).returncode:
        print(f"layout/core.py: Magic's netlist does not match the schematic, so {netlist} is not written",
              file=sys.stderr)
        return
    lines = Path("build/extracted/gainstage.spice").read_text().splitlines()
    end = lines.index(".ends gainstage")
    note = (f"* generated by layout/core.py: Magic's extraction of build/core/gainstage.gds and the pair's n-well "
            f"({area:.0f} um2, {perimeter:.0f} um of edge) to the substrate at {TAIL_V} V")
    lines = [note] + lines[:end] + [f"Cnwell xota_tail VSS {capacitance:.2f}f"] + lines[end:]
    netlist.write_text("\n".join(lines) + "\n")


def main():
    import gdstk

    check_array()
    BUILD.mkdir(parents=True, exist_ok=True)
    devices = [pieces(entry.split("/")[0]) for _, _, names, _ in ROWS for entry in names]
    spec = [kit_cell(kind, w, l, ng) for kind, *_, w, l, ng in devices]
    spec += [kit_cell("cmim", side, side) for side in {UNIT, *(side for caps in CAPS for *_, side in caps.values())}]
    (BUILD / "kit_cells.json").write_text(json.dumps(list({name: [name, pcell, params] for name, pcell, params in spec}.values())))
    # The kit's PCell library writes each module to a fixed name in the temp folder and deletes it
    # after loading, so two builds at once race on it. Each build gets its own temp folder.
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=scratch)
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), __file__, "pcells", str(BUILD / "kit_cells.json"),
                        str(BUILD / "kit_cells.gds")], check=True, env=env)
    draw = Drawing(gdstk, {cell.name: cell for cell in gdstk.read_gds(BUILD / "kit_cells.gds").cells})
    x0 = snap(0.3 + PITCH * len(TRUNKS) + 1.0)
    right = x0

    # AMPLIFIER CAPACITORS
    y = 0
    for caps, tracks in zip(CAPS, CAP_TRACKS):
        x, terminals = x0 + 0.6, []
        for name, (top, bottom, side) in caps.items():
            terminals += draw.cap(x, y, side, top, bottom, (x + 0.2, x + side + 0.9), (side - 3.2, side - 2.0))
            if name in MILLER:
                draw.nofill(x - 1.0, y - 1.0, x + side + 2.8, y + side + 1.0)
            x += side + 3.5
        right = max(right, x)
        y = draw.channel(terminals, tracks, y + max(side for *_, side in caps.values()) + 1.5) + ROW_GAP

    # DEVICE ROWS
    supply_level = 0
    for kind, rail, names, tracks in ROWS:
        terminals, top, end = draw.row(kind, rail, names, x0, y)
        right = max(right, end)
        if "XMPO" in names:
            supply_level = y - 0.7 - RAIL / 2
        y = draw.channel(terminals, tracks, top) + ROW_GAP

    # one n-well over both pair rows, clear of fill
    wells = [well for net, well in draw.wells if net == "tail"]
    box = (min(w[0] for w in wells), min(w[1] for w in wells), max(w[2] for w in wells), max(w[3] for w in wells))
    draw.rect(NWELL, *box)
    draw.wells.append(("tail", box))
    draw.nofill(box[0] - 1.0, box[1] - 1.0, box[2] + 1.0, box[3] + 1.0)

    # FEEDBACK ARRAY
    pitch_x, pitch_y = UNIT + 3.5, UNIT + 2.0
    base = y + len(ARRAY_TRACKS) * PITCH + 1.5
    terminals = []
    for r in range(len(ARRAY) + 2):
        for c in range(len(ARRAY[0]) + 2):
            inner = 0 < r <= len(ARRAY) and 0 < c <= len(ARRAY[0])
            group = ARRAY[r - 1][c - 1] if inner else "D"
            plates = ("VSS", "VSS") if group == "D" else (f"top{group}", f"bottom{group}")
            x, yc = x0 + 0.6 + c * pitch_x, base + r * pitch_y
            terminals += draw.cap(x, yc, UNIT, *plates, (x + 0.2 + 0.42 * r, x + UNIT + 0.9 + 0.42 * r), (2.0, UNIT - 2.0))
    bottom = draw.channel(sorted(terminals, key=lambda terminal: terminal[0]), ARRAY_TRACKS, base - 1.5, -1)
    draw.nofill(x0, bottom - 0.5, x0 + 0.6 + (len(ARRAY[0]) + 2) * pitch_x + 1.0, base + (len(ARRAY) + 2) * pitch_y + 0.5)

    # WIRES, STRAPS AND PORTS
    draw.trunks()
    draw.front_nofill()
    edge = draw.straps(snap(right + 3.0), supply_level)
    for net in PORTS:
        draw.label(net)
    library = gdstk.Library("gainstage")
    library.add(draw.top, *draw.top.dependencies(True))
    library.write_gds(BUILD / "gainstage.gds")
    (left, low), (_, high) = draw.top.bounding_box()
    well = well_capacitance(gdstk, draw.wells)
    extraction(*well)
    print(f"gainstage {edge - left:.1f} x {high - low:.1f} um, n-well of the pair {well[1]:.0f} um2 and "
          f"{well[2]:.0f} um, {well[0]:.1f} fF at {TAIL_V} V")


if __name__ == "__main__":
    if sys.argv[1:2] == ["pcells"]:
        pcells(*sys.argv[2:4])
    elif sys.argv[1:2] == ["picture"]:
        picture(*sys.argv[2:4])
    else:
        main()
