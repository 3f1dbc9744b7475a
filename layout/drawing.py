import atexit
import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

sys.modules["pya"] = db
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]

# The kit's PCell library writes and then deletes a fixed file name in the temporary folder, so two
# builds that start together (the fault builds of signoff) delete each other's file. Each run gets its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="mahlok_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
L = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
    "m3_text": (30, 25),
}

# RULES USED IN PLACEMENT (um)
UNIT_GAP = 0.6          # Activ to Activ between units
TRACK_FIRST = 0.8       # Activ edge to the first Metal2 track
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB = 0.21             # Metal1 stub, wide enough for Via1
VIA = 0.19
VIA_END = 0.145         # half a via plus its end cap
BAR_GAP = 0.30          # Activ to gate bar
BAR = 0.36
GATE_TRACK_FIRST = 1.2
TIE_GAP = 0.5           # last track to tie Metal1
COLUMN_WIDTH = 0.3
COLUMN_PITCH = 0.8
WELL_MARGIN = 0.6
ROW_GAP = 1.5
WELL_GAP = 4.0          # covers NW.b1 and the nBuLay spacing of the ties


def snap(value):
    """Down to the 5 nm drawing grid."""
    return math.floor(round(value / 0.005, 6)) * 0.005


def um(value):
    return f"{value:g}u"


class Cell:
    """One flat cell: kit PCells, Metal2 tracks along the rows and Metal3 columns in gutters."""

    def __init__(self, name, devices):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*spec) for key, spec in L.items()}
        self.devices = devices
        self.lines = []             # (net, y, x0, x1, width, sides, layer)
        self.fingers_drawn = {}
        self.columns = {}
        self.reach = {}

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*L[layer])
        if index is None:
            return []
        found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                 for b in (s.dbbox() for s in cell.shapes(index).each())}
        return sorted(found)

    def track(self, net, y, x0, x1, width=TRACK_WIDTH, sides=("left", "right"), layer="m2"):
        self.lines.append((net, y, x0, x1, width, sides, layer))

    # DEVICE UNITS
    def finger(self, device):
        w, ng = self.devices[device][4], self.devices[device][6]
        return w / ng

    def dummy(self, device, net):
        kind, l = self.devices[device][0], self.devices[device][5]
        return ("D", 1, kind, l, self.finger(device), net)

    def tallest(self, units):
        return max(unit[4] if unit[0] == "D" else self.finger(unit[0]) for unit in units)

    # TRANSISTOR ROWS
    def row(self, name, base, direction, units, sd_tracks, gate_tracks, sd_tie=None, gate_tie=None,
            stub_side="left", centre=0.0):
        # units stand on y = base with their source and drain side, and grow up (+1) or down (-1)
        def Y(local):
            return base + direction * local

        cells = []
        for unit in units:
            device, fingers = unit[0], unit[1]
            if device == "D":
                kind, l, wf = unit[2:5]
            else:
                kind, l = self.devices[device][0], self.devices[device][5]
                wf = self.finger(device)
                self.fingers_drawn[device] = self.fingers_drawn.get(device, 0) + fingers
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": um(wf * fingers), "l": um(l), "ng": str(fingers)})
            cells.append((unit, cell, wf))
        widths = [c.dbbox_per_layer(self.layers["activ"]).width() for _, c, _ in cells]
        total = sum(widths) + UNIT_GAP * (len(widths) - 1)
        x = centre - total / 2
        x_min, x_max = x, x + total
        height = self.tallest(units)
        sd_y = {net: Y(-(TRACK_FIRST + TRACK_PITCH * k)) for k, net in enumerate(sd_tracks)}
        gate_y = {net: Y(height + GATE_TRACK_FIRST + TRACK_PITCH * k) for k, net in enumerate(gate_tracks)}

        # ties on the long sides
        ties = {}
        for side, tie in (("sd", sd_tie), ("gate", gate_tie)):
            if tie is None:
                continue
            kind, net, depth = tie
            tie_cell = self.layout.create_cell(kind, "SG13_dev", {"w": um(total), "l": um(depth)})
            metal = self.shapes_of(tie_cell, "m1")[0]
            if side == "sd":
                edge = TRACK_FIRST + TRACK_PITCH * (len(sd_tracks) - 1) + TIE_GAP if sd_tracks else TRACK_FIRST
                near, far = -edge, -edge - (metal[3] - metal[1])
            else:
                edge = height + GATE_TRACK_FIRST + TRACK_PITCH * (len(gate_tracks) - 1) + TIE_GAP
                near, far = edge, edge + (metal[3] - metal[1])
            low, high = min(Y(near), Y(far)), max(Y(near), Y(far))
            self.top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(x_min, low - metal[1])))
            ties[side] = (net, low, high)
            for k in range(int(total // 1.0)):
                self.square("v1", x_min + 0.5 + k, (low + high) / 2, VIA)
            self.track(net, (low + high) / 2, x_min, x_max, high - low)

        for (unit, cell, wf), width in zip(cells, widths):
            device, fingers = unit[0], unit[1]
            mirror = direction < 0
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, mirror, x, base)))
            strip_x = sorted({round((s[0] + s[2]) / 2, 3) for s in self.shapes_of(cell, "m1")})
            gates = sorted({(s[0], s[2]) for s in self.shapes_of(cell, "poly")})

            # gate bar and pad
            g0, g1 = gates[0][0], gates[-1][1]
            for gx0, gx1 in gates:
                self.box("poly", x + gx0, Y(wf), x + gx1, Y(wf + BAR_GAP + BAR))
            # a single short gate gets a bar wider than itself, so that its contact keeps the poly enclosure
            middle = (g0 + g1) / 2
            g0, g1 = min(g0, middle - BAR / 2), max(g1, middle + BAR / 2)
            self.box("poly", x + g0, Y(wf + BAR_GAP), x + g1, Y(wf + BAR_GAP + BAR))
            count = max(1, int((g1 - g0 - 0.14 + 0.18) // 0.34))
            span = count * 0.16 + (count - 1) * 0.18
            for k in range(count):
                cx = x + (g0 + g1) / 2 - span / 2 + 0.08 + 0.34 * k
                self.square("cont", cx, Y(wf + BAR_GAP + BAR / 2), 0.16)
            self.box("m1", x + g0, Y(wf + BAR_GAP + 0.05), x + g1, Y(wf + BAR_GAP + BAR - 0.05))

            if device == "D":
                net = unit[5]
                self.box("m1", x + strip_x[0] - 0.08, Y(wf - 0.3), x + strip_x[-1] + 0.08,
                         Y(wf + BAR_GAP + BAR - 0.05))
                stubs = [(strip_x[0], net)]
                # For widths between 0.6 and 0.96 um the source stub, which stops at half the width, and the
                # shorting plate leave a Metal1 notch under 0.18 um (M1.b) between them, so the stub runs on.
                if 0.6 < wf < 0.96:
                    sx = strip_x[0]
                    self.box("m1", x + sx - STUB / 2, Y(snap(wf / 2)), x + sx + STUB / 2, Y(wf - 0.25))
            else:
                drain, gate, source = self.devices[device][1:4]
                nets = [source if k % 2 == 0 else drain for k in range(len(strip_x))]
                stubs = list(zip(strip_x, nets))
                gx = x + g0 + STUB / 2 if stub_side == "left" else x + g1 - STUB / 2
                end = gate_y[gate]
                self.box("m1", gx - STUB / 2, Y(wf + BAR_GAP + 0.05), gx + STUB / 2, end + direction * VIA_END)
                self.square("v1", gx, end, VIA)

            # source and drain stubs
            for sx, net in stubs:
                if net in sd_y:
                    end = sd_y[net]
                    self.box("m1", x + sx - STUB / 2, Y(snap(wf / 2)), x + sx + STUB / 2, end - direction * VIA_END)
                    self.square("v1", x + sx, end, VIA)
                elif "sd" in ties and ties["sd"][0] == net:
                    _, low, high = ties["sd"]
                    self.box("m1", x + sx - STUB / 2, Y(snap(wf / 2)), x + sx + STUB / 2, (low + high) / 2)
                else:
                    raise ValueError(f"{name}: no track for {net}")
            x += width + UNIT_GAP

        for net, y in list(sd_y.items()) + list(gate_y.items()):
            self.track(net, y, x_min, x_max)

        # one pSD over the whole PMOS row, so that the units' implants merge (pSD.b)
        if cells[0][1].name.startswith("pmos"):
            self.box("psd", x_min - 0.18, Y(-0.3), x_max + 0.18, Y(height + 0.3))

        ys = [Y(0), Y(height + BAR_GAP + BAR)] + list(sd_y.values()) + list(gate_y.values())
        for _, low, high in ties.values():
            ys += [low, high]
        return {"x": (x_min, x_max), "y": (min(ys) - 0.5, max(ys) + 0.5)}

    def nwell(self, *rows):
        x0 = min(r["x"][0] for r in rows) - WELL_MARGIN
        x1 = max(r["x"][1] for r in rows) + WELL_MARGIN
        y0 = min(r["y"][0] for r in rows)
        y1 = max(r["y"][1] for r in rows)
        self.box("nwell", x0, y0, x1, y1)

    def check_fingers(self):
        for device, spec in self.devices.items():
            if self.fingers_drawn.get(device) != spec[6]:
                raise ValueError(f"{device}: {self.fingers_drawn.get(device, 0)} fingers drawn, {spec[6]} in the netlist")

    # RESISTORS, BODY ALONG X
    def resistor(self, model, w, l, x, y, ends_to=None, dummy_net=None):
        """One resistor centred on (x, y); ends_to gives the net and gutter side of its left and right ends."""
        cell = self.layout.create_cell(model, "SG13_dev", {"w": um(w), "l": um(l)})
        pads = [p for p in self.shapes_of(cell, "m1") if p[3] - p[1] < 1.0]
        trans = db.DCplxTrans(1, 90, False, x + l / 2, y - w / 2)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        ends = []
        for p in pads:
            b = trans * db.DBox(*p)
            ends.append(((b.left + b.right) / 2, (b.bottom + b.top) / 2))
        ends.sort()
        for ex, ey in ends:
            self.square("v1", ex, ey, VIA)
        if dummy_net is not None:
            self.track(dummy_net, y, ends[0][0] - 0.15, ends[1][0] + 0.15, sides=("left",))
            return ends
        for (ex, ey), (net, side) in zip(ends, ends_to):
            self.track(net, ey, ex - 0.15, ex + 0.15, sides=(side,))
        return ends

    # GUTTER COLUMNS AND THE LINES THAT REACH THEM
    def gutters(self, left, right, gutter):
        for k, net in enumerate(left):
            self.columns.setdefault(net, []).append(("left", -(gutter + COLUMN_PITCH * k)))
        for k, net in enumerate(right):
            self.columns.setdefault(net, []).append(("right", gutter + COLUMN_PITCH * k))

        for net, ly, x0, x1, width, sides, layer in self.lines:
            targets = [cx for side, cx in self.columns.get(net, []) if side in sides]
            if not targets:
                raise ValueError(f"{net} has no column on {sides}")
            lo = min([x0] + [cx - 0.2 for cx in targets])
            hi = max([x1] + [cx + 0.2 for cx in targets])
            self.box(layer, lo, ly - width / 2, hi, ly + width / 2)
            via = "v2" if layer == "m2" else "v3"
            for cx in targets:
                self.square(via, cx, ly, VIA)
                self.reach.setdefault((net, cx), []).append(ly)

        for (net, cx), ys in self.reach.items():
            self.box("m3", cx - COLUMN_WIDTH / 2, min(ys) - 0.3, cx + COLUMN_WIDTH / 2, max(ys) + 0.3)

    # PINS, FLATTEN AND WRITE
    def write(self, pins, path):
        for net in pins:
            side, cx = self.columns[net][0]
            ys = self.reach[(net, cx)]
            self.top.shapes(self.layers["m3_text"]).insert(db.DText(net, db.DTrans(cx, max(ys))))
        self.top.flatten(True)
        for index in self.layout.layer_indexes():
            if index != self.layers["m3_text"]:
                texts = [shape for shape in self.top.shapes(index).each(db.Shapes.STexts)]
                for shape in texts:
                    self.top.shapes(index).erase(shape)
        self.layout.write(path)
