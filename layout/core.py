import json
import os
import subprocess
import sys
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
    "XMAZ": ("n", "X", "AZ", "VOUT", "VSS", 2, 0.45, 1),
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

# capacitors in rows from the bottom up: (top, bottom, side um)
CAPS = [{"XCBN": ("cascode_n", "VSS", 25.8), "XCBP": ("VDD", "cascode_p", 25.8), "XCBS": ("sink_n", "VSS", 25.8),
         "XCBI": ("IB", "VSS", 25.8), "XCBB": ("VDD", "bias_p", 25.8)},
        {"XCQN": ("class_n", "VSS", 25.8), "XCQP": ("VDD", "class_p", 25.8),
         "XCMP": ("top_r", "VOUT", 27.5), "XCMN": ("fold_r", "VOUT", 27.5)}]
UNIT = 7.45

# PLACEMENT
# Rows from the bottom up. "XM1/2" is the third of the pieces that a split device is drawn in.
PAIR = ["XM1/0", "XM2/0", "XM2/1", "XM1/1", "XM1/2", "XM2/2", "XM2/3", "XM1/3"]
SWITCHES_N = ["XMNO", "XMAZ", "XMAZD", "XMXFN"] + [f"{d}{k}{s}" for k in range(4) for d, s in
                                                  [("XMX", "N"), ("XMHT", ""), ("XMO", "N"), ("XMHB", "")]]
SWITCHES_P = ["XMPO", "XMXFP"] + [f"{d}{k}P" for k in range(4) for d in ("XMX", "XMO")]
ROWS = [
    ("n", "VSS", ["XMB0", "XMB1", "XMB5", "XMQP3", "XMBS", "XM3", "XM4"]),
    ("n", "VSS", ["XMB6", "XMB7", "XMQN1", "XMQN2", "XM5", "XM6", "XMABN"]),
    ("p", "VDD", ["XMB2", "XMB8", "XMB9", "XMQN3", "XMT", "XMB3", "XMB4", "XMQP1", "XMQP2"]),
    ("p", "VDD", ["XM7", "XM8", "XM9", "XM10", "XMABP"]),
    ("p", "tail", PAIR),
    ("n", "VSS", SWITCHES_N),
    ("p", "VDD", SWITCHES_P),
]
SPLIT = {"XM1": 4, "XM2": 4}

# Feedback units in a 3 x 5 core, common centroid for every group, inside a ring of dummies.
# Digits are the group of each unit, D an inner dummy; rows from the bottom up.
ARRAY = ["2D303",
         "0313D",
         "3D302"]

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
M1, VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TM1 = (125, 0), (126, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}
VIA_BELOW = {M2: (VIA1, M1), M3: (VIA2, M2), M4: (VIA3, M3), M5: (VIA4, M4)}

PITCH = 0.5  # routing tracks and trunks
GRID = 0.005


def feedback_side(net):
    """Tracks and trunks are ordered by the side of the feedback capacitors that a net is on, which keeps the
    nets of the summing node apart from those of the output. A coupling between the two adds to C_F."""
    if net == "X" or net.startswith("top"):
        return 0
    return 2 if net == "VOUT" or net.startswith("bottom") else 1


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
    view.save_image(png_path, 800, int(800 * box.height() / box.width()))


def kit_cell(kind, w, l, ng=1):
    text = f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")
    if kind == "cmim":
        return text, "cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}
    return text, {"n": "nmosHV", "p": "pmosHV"}[kind], {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}


def pieces(name):
    kind, drain, gate, source, bulk, w, l, ng = DEVICES[name]
    split = SPLIT.get(name, 1)
    return kind, drain, gate, source, w / split, l, ng // split


# DRAWING
class Drawing:
    def __init__(self, gdstk, cells):
        self.gdstk, self.cells = gdstk, cells
        self.top = gdstk.Cell("gainstage")
        self.tracks = {}  # net: [(y, x_left, x_right)]

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(self.gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                          layer=layer[0], datatype=layer[1]))

    def via(self, layer, x, y, size=0.19):
        x, y, half = snap(x), snap(y), size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def place(self, name, x, y):
        self.top.add(self.gdstk.Reference(self.cells[name], (snap(x), snap(y))))

    # MOS DEVICE
    def mos(self, name, x, y):
        """One PCell with its source and drain bars on Metal2 and a gate strap; returns its terminals."""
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
            self.via(VIA2, xs[0], snap((bottom + top) / 2))
            terminals.append((net, xs[0], snap((bottom + top) / 2), M3))

        # gate strap above the channel, contacted beyond the last strip
        xg = strips[-1] + 0.55
        self.rect(GATPOLY, strips[0] + 0.19, y + width + 0.14, xg + 0.15, y + width + 0.5)
        self.rect(CONT, xg - 0.08, y + width + 0.24, xg + 0.08, y + width + 0.4)
        self.rect(M1, xg - 0.155, y + width + 0.17, xg + 0.155, y + width + 0.47)
        terminals.append((gate, xg, y + width + 0.32, M1))
        return terminals, xg + 0.75, width

    # DEVICE ROW
    def row(self, kind, bulk, names, x0, y0):
        x, terminals, height = x0 + 1.2, [], 0
        for entry in names:
            found, x, width = self.mos(entry.split("/")[0], x, y0)
            terminals += found
            height = max(height, width)

        # tap strip under the row, tied up at its left end
        self.rect(ACTIV, x0, y0 - 1.4, x, y0 - 1.04)
        for i in range(int((x - x0 - 0.38) / 0.4) + 1):
            self.rect(CONT, x0 + 0.15 + 0.4 * i, y0 - 1.3, x0 + 0.31 + 0.4 * i, y0 - 1.14)
        self.rect(M1, x0, y0 - 1.32, x, y0 - 1.12)
        terminals.append((bulk, x0 + 0.4, y0 - 1.22, M1))
        if kind == "n":
            self.rect(PSD, x0 - 0.1, y0 - 1.5, x + 0.1, y0 - 0.94)
        else:
            self.rect(NWELL, x0 - 0.5, y0 - 1.9, x + 0.7, y0 + height + 0.75)
        self.rect(TGO, x0 + 0.5, y0 - 0.6, x, y0 + height + 0.9)
        return terminals, y0 + height + 1.3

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

    # ROUTING CHANNEL
    def channel(self, terminals, first, step):
        """Tracks on Metal2 from first, one a net, spaced by step; each terminal rises or falls to its own."""
        nets = sorted(dict.fromkeys(net for net, *_ in terminals), key=feedback_side)
        level = {net: snap(first + step * i) for i, net in enumerate(nets)}
        for net, x, y, layer in terminals:
            yt = level[net]
            if layer == M1:
                self.rect(M1, x - 0.11, y - 0.15 if yt > y else y + 0.15, x + 0.11, yt + 0.145 * (1 if yt > y else -1))
                self.via(VIA1, x, yt)
            else:
                self.rect(M3, x - 0.1, y - 0.145 if yt > y else y + 0.145, x + 0.1, yt + 0.145 * (1 if yt > y else -1))
                self.via(VIA2, x, yt)
            low, high = self.tracks.setdefault(net, {}).get(yt, (x, x))
            self.tracks[net][yt] = (min(low, x), max(high, x))
        return level[nets[-1]]

    # TRUNKS
    def trunks(self, order):
        """Each net's tracks, joined by a Metal3 trunk at the left where a net has more than one."""
        for net, tracks in self.tracks.items():
            if len(tracks) > 1:
                x = snap(0.3 + PITCH * order.index(net))
                for yt in tracks:
                    self.via(VIA2, x, yt)
                ys = sorted(tracks)
                self.rect(M3, x - 0.1, ys[0] - 0.145, x + 0.1, ys[-1] + 0.145)
                tracks = {yt: (x, high) for yt, (low, high) in tracks.items()}
            for yt, (low, high) in tracks.items():
                self.rect(M2, low - 0.2, yt - 0.12, max(high + 0.2, low + 0.4), yt + 0.12)
            self.tracks[net] = tracks

    def label(self, net):
        yt, (low, high) = min(self.tracks[net].items())
        self.top.add(self.gdstk.Label(net, (snap(low + 0.1), yt), layer=LABEL[M2][0], texttype=LABEL[M2][1]))


# FLOORPLAN
def blocks():
    """The nets of each block, from the bottom up."""
    found = [{net for top, bottom, _ in caps.values() for net in (top, bottom)} for caps in CAPS]
    for _, bulk, names in ROWS:
        found.append({bulk, *(net for entry in names for net in pieces(entry.split("/")[0])[1:4])})
    found.append({"VSS", *(f"{plate}{k}" for k in range(4) for plate in ("top", "bottom"))})
    return found


def main():
    import gdstk

    BUILD.mkdir(parents=True, exist_ok=True)
    devices = [pieces(entry.split("/")[0]) for _, _, names in ROWS for entry in names]
    spec = [kit_cell(kind, w, l, ng) for kind, *_, w, l, ng in devices]
    spec += [kit_cell("cmim", side, side) for side in {UNIT, *(side for caps in CAPS for *_, side in caps.values())}]
    (BUILD / "kit_cells.json").write_text(json.dumps(list({name: [name, pcell, params] for name, pcell, params in spec}.values())))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run([os.environ.get("PYTHON_EXE", "python3"), __file__, "pcells", str(BUILD / "kit_cells.json"),
                    str(BUILD / "kit_cells.gds")], check=True, env=env)
    draw = Drawing(gdstk, {cell.name: cell for cell in gdstk.read_gds(BUILD / "kit_cells.gds").cells})

    nets = blocks()
    order = sorted({net for block in nets for net in block if sum(net in other for other in nets) > 1}, key=lambda net: (feedback_side(net), net))
    x0 = snap(0.3 + PITCH * len(order) + 1.0)

    # AMPLIFIER CAPACITORS
    y = 0
    for caps in CAPS:
        x, terminals = x0 + 0.6, []
        for top, bottom, side in caps.values():
            terminals += draw.cap(x, y, side, top, bottom, (x + 0.2, x + side + 0.9), (side - 3.2, side - 2.0))
            x += side + 3.5
        y = draw.channel(terminals, y + max(side for *_, side in caps.values()) + 1.5, PITCH) + 2.2

    # DEVICE ROWS
    for kind, bulk, names in ROWS:
        terminals, top = draw.row(kind, bulk, names, x0, y)
        y = draw.channel(terminals, top, PITCH) + 2.2

    # FEEDBACK ARRAY
    pitch_x, pitch_y = UNIT + 3.5, UNIT + 2.0
    base = y + PITCH * 8 + 1.5
    terminals = []
    for r in range(len(ARRAY) + 2):
        for c in range(len(ARRAY[0]) + 2):
            inner = 0 < r <= len(ARRAY) and 0 < c <= len(ARRAY[0])
            group = ARRAY[r - 1][c - 1] if inner else "D"
            plates = ("VSS", "VSS") if group == "D" else (f"top{group}", f"bottom{group}")
            x, yc = x0 + 0.6 + c * pitch_x, base + r * pitch_y
            terminals += draw.cap(x, yc, UNIT, *plates, (x + 0.2 + 0.42 * r, x + UNIT + 0.9 + 0.42 * r), (2.0, UNIT - 2.0))
    draw.channel(sorted(terminals, key=lambda terminal: terminal[0]), base - 1.5, -PITCH)

    # WIRES AND PORTS
    draw.trunks(order)
    for net in ["X", "VCM", "VOUT", "AZ", "AZB", "XFER", "XFERB", *(f"G{k}" for k in range(4)), *(f"G{k}B" for k in range(4)),
                "IB", "VDD", "VSS"]:
        draw.label(net)
    library = gdstk.Library("gainstage")
    library.add(draw.top, *draw.top.dependencies(True))
    library.write_gds(BUILD / "gainstage.gds")
    (left, bottom), (right, top) = draw.top.bounding_box()
    width, height = right - left, top - bottom
    print(f"gainstage {width:.1f} x {height:.1f} um, {len(order)} trunks")


if __name__ == "__main__":
    if sys.argv[1:2] == ["pcells"]:
        pcells(*sys.argv[2:4])
    elif sys.argv[1:2] == ["picture"]:
        picture(*sys.argv[2:4])
    else:
        main()
