import atexit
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

# DEVICES (kind, drain, gate, source, w, l, ng), from the core's netlists
DEVICES = {
    "M1": ("pmos", "o1p", "gp", "tail", 80, 0.5, 8),
    "M2": ("pmos", "o1n", "gn", "tail", 80, 0.5, 8),
    "Map": ("pmos", "o1p", "vb2", "tail", 80, 0.5, 8),
    "Man": ("pmos", "o1n", "vb2", "tail", 80, 0.5, 8),
    "Mt": ("pmos", "tail", "pb", "vdd", 32, 0.5, 4),
    "Mlp": ("pmos", "outp", "pb", "vdd", 100, 0.5, 8),
    "Mln": ("pmos", "outn", "pb", "vdd", 100, 0.5, 8),
    "Mtc": ("pmos", "ecs", "pb", "vdd", 16, 0.5, 2),
    "Ma": ("pmos", "cmo", "cms", "ecs", 20, 0.5, 4),
    "Mb": ("pmos", "cmx", "vcmref", "ecs", 20, 0.5, 4),
    "Mcp": ("nmos", "o1p", "cmg", "vss", 24, 1.0, 4),
    "Mcn": ("nmos", "o1n", "cmg", "vss", 24, 1.0, 4),
    "Mbp": ("nmos", "o1p", "nb", "vss", 1.5, 1.0, 1),
    "Mbn": ("nmos", "o1n", "nb", "vss", 1.5, 1.0, 1),
    "Mda": ("nmos", "cmo", "cmo", "vss", 12, 1.0, 2),
    "Mdb": ("nmos", "cmx", "cmx", "vss", 12, 1.0, 2),
    "Mra": ("nmos", "cmo", "nb", "vss", 0.75, 1.0, 1),
    "Mrb": ("nmos", "cmx", "nb", "vss", 0.75, 1.0, 1),
    "Msp": ("nmos", "o1p", "enb", "vss", 0.5, 0.5, 1),
    "Msn": ("nmos", "o1n", "enb", "vss", 0.5, 0.5, 1),
    "Msc": ("nmos", "cmg", "enb", "vss", 0.5, 0.5, 1),
    "Mdp": ("nmos", "outp", "o1p", "vss", 80, 0.25, 16),
    "Mdn": ("nmos", "outn", "o1n", "vss", 80, 0.25, 16),
    "Mgp": ("nmos", "outp", "rng", "lp", 160, 0.13, 16),
    "Mgn": ("nmos", "outn", "rng", "ln", 160, 0.13, 16),
}

# RESISTORS (model, first node, second node, w, l)
RESISTORS = {
    "Rfp": ("rppd", "outp", "sn", 2.0, 38.3),
    "Rfn": ("rppd", "outn", "sp", 2.0, 38.3),
    "Rlp": ("rppd", "lp", "sn", 2.0, 12.7),
    "Rln": ("rppd", "ln", "sp", 2.0, 12.7),
    "Rsp": ("rhigh", "outp", "cms", 0.5, 36.0),
    "Rsn": ("rhigh", "outn", "cms", 0.5, 36.0),
    "Rzp": ("rppd", "o1p", "zp", 1.0, 2.6),
    "Rzn": ("rppd", "o1n", "zn", 1.0, 2.6),
}

# CAPACITORS (top plate, bottom plate, side length), TopMetal1 on the first node
CAPACITORS = {
    "Ccp": ("zp", "outp", 34.0),
    "Ccn": ("zn", "outn", 34.0),
    "Cfp": ("sn", "outp", 31.6),
    "Cfn": ("sp", "outn", 31.6),
    "Csp": ("cms", "outp", 8.0),
    "Csn": ("cms", "outn", 8.0),
}

PINS = ["gp", "gn", "sp", "sn", "outp", "outn", "cmo", "cmg", "vb2", "pb", "nb", "vcmref", "enb", "rng", "vdd", "vss"]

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

# GUTTER COLUMNS, inner to outer
LEFT_COLUMNS = ["outp", "o1p", "zp", "sn", "gp", "tail", "cms", "outn", "o1n", "pb", "nb", "enb", "vdd", "vss",
                "ln", "rng"]
RIGHT_COLUMNS = ["outn", "o1n", "zn", "sp", "gn", "vb2", "cms", "outp", "o1p", "ecs", "cmo", "cmx", "cmg",
                 "vcmref", "lp", "rng"]
GUTTER = 21.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("mahlok_core")
layers = {name: layout.layer(*spec) for name, spec in L.items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    index = layout.find_layer(*L[layer])
    if index is None:
        return []
    found = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
             for b in (s.dbbox() for s in cell.shapes(index).each())}
    return sorted(found)


def um(value):
    return f"{value:g}u"


def finger(device):
    _, _, _, _, w, _, ng = DEVICES[device]
    return w / ng


def dummy(device, net):
    kind, _, _, _, _, l, _ = DEVICES[device]
    return ("D", 1, kind, l, finger(device), net)


def tallest(units):
    return max(unit[4] if unit[0] == "D" else finger(unit[0]) for unit in units)


# NET SEGMENTS FOR THE GUTTERS
lines = []          # (net, y, x0, x1, width, sides, layer)


def track(net, y, x0, x1, width=TRACK_WIDTH, sides=("left", "right"), layer="m2"):
    lines.append((net, y, x0, x1, width, sides, layer))


# TRANSISTOR ROWS
fingers_drawn = {}


def row(name, base, direction, units, sd_tracks, gate_tracks, sd_tie=None, gate_tie=None, stub_side="left"):
    # units stand on y = base with their source and drain side, and grow up (+1) or down (-1)
    def Y(local):
        return base + direction * local

    cells = []
    for unit in units:
        device, fingers = unit[0], unit[1]
        if device == "D":
            kind, l, wf = unit[2:5]
        else:
            kind, _, _, _, _, l, _ = DEVICES[device]
            wf = finger(device)
            fingers_drawn[device] = fingers_drawn.get(device, 0) + fingers
        cell = layout.create_cell(kind, "SG13_dev", {"w": um(wf * fingers), "l": um(l), "ng": str(fingers)})
        cells.append((unit, cell, wf))
    widths = [c.dbbox_per_layer(layers["activ"]).width() for _, c, _ in cells]
    total = sum(widths) + UNIT_GAP * (len(widths) - 1)
    x = -total / 2
    x_min, x_max = x, x + total
    height = tallest(units)
    sd_y = {net: Y(-(TRACK_FIRST + TRACK_PITCH * k)) for k, net in enumerate(sd_tracks)}
    gate_y = {net: Y(height + GATE_TRACK_FIRST + TRACK_PITCH * k) for k, net in enumerate(gate_tracks)}

    # ties on the long sides
    ties = {}
    for side, tie in (("sd", sd_tie), ("gate", gate_tie)):
        if tie is None:
            continue
        kind, net, depth = tie
        tie_cell = layout.create_cell(kind, "SG13_dev", {"w": um(total), "l": um(depth)})
        metal = shapes_of(tie_cell, "m1")[0]
        if side == "sd":
            edge = TRACK_FIRST + TRACK_PITCH * (len(sd_tracks) - 1) + TIE_GAP if sd_tracks else TRACK_FIRST
            near, far = -edge, -edge - (metal[3] - metal[1])
        else:
            edge = height + GATE_TRACK_FIRST + TRACK_PITCH * (len(gate_tracks) - 1) + TIE_GAP
            near, far = edge, edge + (metal[3] - metal[1])
        low, high = min(Y(near), Y(far)), max(Y(near), Y(far))
        top.insert(db.DCellInstArray(tie_cell.cell_index(), db.DTrans(x_min, low - metal[1])))
        ties[side] = (net, low, high)
        for k in range(int(total // 1.0)):
            square("v1", x_min + 0.5 + k, (low + high) / 2, VIA)
        track(net, (low + high) / 2, x_min, x_max, high - low)

    for (unit, cell, wf), width in zip(cells, widths):
        device, fingers = unit[0], unit[1]
        mirror = direction < 0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, mirror, x, base)))
        strip_x = sorted({round((s[0] + s[2]) / 2, 3) for s in shapes_of(cell, "m1")})
        gates = sorted({(s[0], s[2]) for s in shapes_of(cell, "poly")})

        # gate bar and pad
        g0, g1 = gates[0][0], gates[-1][1]
        for gx0, gx1 in gates:
            box("poly", x + gx0, Y(wf), x + gx1, Y(wf + BAR_GAP + BAR))
        # a single short gate gets a bar wider than itself, so that its contact keeps the poly enclosure
        middle = (g0 + g1) / 2
        g0, g1 = min(g0, middle - BAR / 2), max(g1, middle + BAR / 2)
        box("poly", x + g0, Y(wf + BAR_GAP), x + g1, Y(wf + BAR_GAP + BAR))
        count = max(1, int((g1 - g0 - 0.14 + 0.18) // 0.34))
        span = count * 0.16 + (count - 1) * 0.18
        for k in range(count):
            cx = x + (g0 + g1) / 2 - span / 2 + 0.08 + 0.34 * k
            square("cont", cx, Y(wf + BAR_GAP + BAR / 2), 0.16)
        box("m1", x + g0, Y(wf + BAR_GAP + 0.05), x + g1, Y(wf + BAR_GAP + BAR - 0.05))

        if device == "D":
            net = unit[5]
            box("m1", x + strip_x[0] - 0.08, Y(wf - 0.3), x + strip_x[-1] + 0.08, Y(wf + BAR_GAP + BAR - 0.05))
            stubs = [(strip_x[0], net)]
        else:
            _, drain, gate, source, _, _, _ = DEVICES[device]
            nets = [source if k % 2 == 0 else drain for k in range(len(strip_x))]
            stubs = list(zip(strip_x, nets))
            gx = x + g0 + STUB / 2 if stub_side == "left" else x + g1 - STUB / 2
            end = gate_y[gate]
            box("m1", gx - STUB / 2, Y(wf + BAR_GAP + 0.05), gx + STUB / 2, end + direction * VIA_END)
            square("v1", gx, end, VIA)

        # source and drain stubs
        for sx, net in stubs:
            if net in sd_y:
                end = sd_y[net]
                box("m1", x + sx - STUB / 2, Y(wf / 2), x + sx + STUB / 2, end - direction * VIA_END)
                square("v1", x + sx, end, VIA)
            elif "sd" in ties and ties["sd"][0] == net:
                _, low, high = ties["sd"]
                box("m1", x + sx - STUB / 2, Y(wf / 2), x + sx + STUB / 2, (low + high) / 2)
            else:
                raise ValueError(f"{name}: no track for {net}")
        x += width + UNIT_GAP

    for net, y in list(sd_y.items()) + list(gate_y.items()):
        track(net, y, x_min, x_max)

    # one pSD over the whole PMOS row, so that the units' implants merge (pSD.b)
    if cells[0][1].name.startswith("pmos"):
        box("psd", x_min - 0.18, Y(-0.3), x_max + 0.18, Y(height + 0.3))

    ys = [Y(0), Y(height + BAR_GAP + BAR)] + list(sd_y.values()) + list(gate_y.values())
    for _, low, high in ties.values():
        ys += [low, high]
    return {"x": (x_min, x_max), "y": (min(ys) - 0.5, max(ys) + 0.5)}


def nwell(*rows):
    x0 = min(r["x"][0] for r in rows) - WELL_MARGIN
    x1 = max(r["x"][1] for r in rows) + WELL_MARGIN
    y0 = min(r["y"][0] for r in rows)
    y1 = max(r["y"][1] for r in rows)
    box("nwell", x0, y0, x1, y1)


# SECOND-STAGE DRIVERS, ABAB MIRRORED AT THE CENTRE, ON A WIDE VSS STRAP
drivers = [dummy("Mdp", "vss")] + [(name, 2) for _ in range(4) for name in ("Mdp", "Mdn")] \
    + [(name, 2) for _ in range(4) for name in ("Mdn", "Mdp")] + [dummy("Mdp", "vss")]
driver_row = row("drivers", 4.0, +1, drivers, ["outp", "outn"], ["o1p", "o1n"], sd_tie=("ptap1", "vss", 2.0))

# FIRST-STAGE LOADS, CMFB DIODES AND POWER-DOWN SWITCHES
loads = [dummy("Mcp", "vss"), ("Msp", 1), ("Mbp", 1), ("Mcp", 2), ("Mcn", 2), ("Mra", 1), ("Mda", 2),
         ("Msc", 1), ("Mdb", 2), ("Mrb", 1), ("Mcn", 2), ("Mcp", 2), ("Mbn", 1), ("Msn", 1),
         dummy("Mcn", "vss")]
load_gates = ["enb", "nb", "cmg", "cmo", "cmx"]
base = driver_row["y"][1] + ROW_GAP + 0.5 + GATE_TRACK_FIRST + TRACK_PITCH * (len(load_gates) - 1) + tallest(loads)
load_row = row("loads", base, -1, loads, ["o1p", "o1n", "cmo", "cmx", "cmg"], load_gates,
               sd_tie=("ptap1", "vss", 0.78))

# VDD WELL: TAIL, SECOND-STAGE LOADS, CMFB TAIL
supply = [dummy("Mlp", "vdd"), ("Mlp", 2), ("Mln", 2), ("Mlp", 2), ("Mln", 2), ("Mt", 2), ("Mtc", 2), ("Mt", 2),
          ("Mln", 2), ("Mlp", 2), ("Mln", 2), ("Mlp", 2), dummy("Mlp", "vdd")]
supply_tracks = ["ecs", "outn", "outp", "tail"]
base = load_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(supply_tracks)
supply_row = row("supply", base, +1, supply, supply_tracks, ["pb"], sd_tie=("ntap1", "vdd", 1.0),
                 gate_tie=("ntap1", "vdd", 1.0))
nwell(supply_row)

# INPUT WELL ON TAIL: M1/M2 ABBA OVER BAAB, ANTI-LOCKUP HALVES AT THE ENDS
tail_dummy = dummy("M1", "tail")
lower = [tail_dummy, ("Man", 2), ("Map", 2), ("M2", 2), ("M1", 2), ("M1", 2), ("M2", 2), ("Map", 2), ("Man", 2),
         tail_dummy]
upper = [tail_dummy, ("Map", 2), ("Man", 2), ("M1", 2), ("M2", 2), ("M2", 2), ("M1", 2), ("Man", 2), ("Map", 2),
         tail_dummy]
pair_gates = ["gp", "gn", "vb2"]
base = supply_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * 2
lower_row = row("pair_lower", base, +1, lower, ["o1n", "o1p"], pair_gates, sd_tie=("ntap1", "tail", 1.0),
                stub_side="left")
base_upper = base + tallest(lower) + 2 * GATE_TRACK_FIRST + TRACK_PITCH * (len(pair_gates) - 1) + tallest(upper)
upper_row = row("pair_upper", base_upper, -1, upper, ["o1p", "o1n"], pair_gates[::-1], sd_tie=("ntap1", "tail", 1.0),
                stub_side="right")
nwell(lower_row, upper_row)

# CMFB ERROR-AMPLIFIER PAIR IN ITS OWN WELL, ABBA
ecs_dummy = dummy("Ma", "ecs")
error = [ecs_dummy, ("Ma", 2), ("Mb", 2), ("Mb", 2), ("Ma", 2), ecs_dummy]
base = upper_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * 2
error_row = row("error", base, +1, error, ["cmo", "cmx"], ["cms", "vcmref"], sd_tie=("ntap1", "ecs", 1.0),
                gate_tie=("ntap1", "ecs", 1.0))
nwell(error_row)

# RANGE SWITCHES, ABBA BESIDE BAAB, ON A VSS TIE
# each end dummy sits on its neighbour's source, lp at one end and ln at the other, so that both sides carry one
switches = [dummy("Mgp", "lp"), ("Mgp", 4), ("Mgn", 4), ("Mgn", 4), ("Mgp", 4), ("Mgn", 4), ("Mgp", 4), ("Mgp", 4),
            ("Mgn", 4), dummy("Mgn", "ln")]
switch_tracks = ["lp", "ln", "outp", "outn"]
base = error_row["y"][1] + ROW_GAP + 0.78 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(switch_tracks)
switch_row = row("switches", base, +1, switches, switch_tracks, ["rng"], sd_tie=("ptap1", "vss", 0.78))

for device, (_, _, _, _, _, _, ng) in DEVICES.items():
    if fingers_drawn.get(device) != ng:
        raise ValueError(f"{device}: {fingers_drawn.get(device, 0)} fingers drawn, {ng} in the netlist")


# RESISTOR PAIRS, HORIZONTAL, DUMMY AT EACH END
def resistor(name, y, left, dummy=False):
    model, first, second, w, l = RESISTORS[name]
    right = second if left == first else first
    cell = layout.create_cell(model, "SG13_dev", {"w": um(w), "l": um(l)})
    pads = shapes_of(cell, "m1")
    pads = [p for p in pads if p[3] - p[1] < 1.0]
    # rotate by 90 degrees so that the body runs along x, centred on x = 0
    trans = db.DCplxTrans(1, 90, False, l / 2, y - w / 2)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    ends = []
    for p in pads:
        b = trans * db.DBox(*p)
        ends.append(((b.left + b.right) / 2, (b.bottom + b.top) / 2))
    ends.sort()
    for ex, ey in ends:
        square("v1", ex, ey, VIA)
    if dummy:
        track("vss", y, ends[0][0] - 0.15, ends[1][0] + 0.15, sides=("left",))
        return
    track(left, ends[0][1], ends[0][0] - 0.15, ends[0][0] + 0.15, sides=("left",))
    track(right, ends[1][1], ends[1][0] - 0.15, ends[1][0] + 0.15, sides=("right",))


# Rl just under Rf keeps the summing-node columns short
y = switch_row["y"][1] + 3.0
for (first, first_left), (second, second_left), pitch in ((("Rzp", "zp"), ("Rzn", "o1n"), 3.0),
                                                         (("Rsp", "outp"), ("Rsn", "cms"), 2.0),
                                                         (("Rlp", "sn"), ("Rln", "ln"), 3.0),
                                                         (("Rfp", "sn"), ("Rfn", "outn"), 3.0)):
    resistor(first, y, first_left, dummy=True)
    resistor(first, y + pitch, first_left)
    resistor(second, y + 2 * pitch, second_left)
    resistor(second, y + 3 * pitch, second_left, dummy=True)
    y += 4 * pitch + 1.0
stack_top = y


# MIM PAIRS, MIRRORED ABOUT THE VERTICAL AXIS
def capacitor(name, y0, side):
    top_net, bottom_net, w = CAPACITORS[name]
    inner = -(GUTTER + COLUMN_PITCH * len(LEFT_COLUMNS) + 8.0) if side == "left" \
        else GUTTER + COLUMN_PITCH * len(RIGHT_COLUMNS) + 8.0
    s = 1 if side == "left" else -1
    x0 = inner - w if side == "left" else inner
    pcell("cmim", {"w": um(w), "l": um(w)}, x0, y0)

    # bottom plate tab
    tab_y = y0 + 2.0
    box("m5", inner - s * 1.0, y0 + 1.0, inner + s * 2.6, y0 + 3.0)
    for dy in (-0.5, 0.0, 0.5):
        square("v4", inner + s * 1.8, tab_y + dy, VIA)
    box("m4", inner + s * 1.4, y0 + 1.0, inner + s * 2.2, y0 + 3.0)
    track(bottom_net, tab_y, inner + s * 1.8, inner + s * 1.8, sides=(side,), layer="m4")

    # top plate landing
    land_y = y0 + w - 2.0
    box("tm1", inner - s * 1.0, land_y - 1.0, inner + s * 6.0, land_y + 1.0)
    box("m5", inner + s * 3.6, land_y - 1.0, inner + s * 5.6, land_y + 1.0)
    # TopVia1 and Via4 side by side, not stacked, which the extractor does not accept
    square("tv1", inner + s * 4.9, land_y, 0.42)
    for dy in (-0.5, 0.0, 0.5):
        square("v4", inner + s * 4.0, land_y + dy, VIA)
    box("m4", inner + s * 3.7, land_y - 1.0, inner + s * 4.3, land_y + 1.0)
    track(top_net, land_y, inner + s * 4.0, inner + s * 4.0, sides=(side,), layer="m4")


# Cf at the top beside Rf keeps the summing nodes short; Cc lowest, beside Rz
y = stack_top
for left_name, right_name in (("Cfp", "Cfn"), ("Csp", "Csn"), ("Ccp", "Ccn")):
    y -= CAPACITORS[left_name][2] + 0.6
    capacitor(left_name, y, "left")
    capacitor(right_name, y, "right")
    y -= 0.6 + 4.0

# GUTTER COLUMNS AND THE LINES THAT REACH THEM
columns = {}
for k, net in enumerate(LEFT_COLUMNS):
    columns.setdefault(net, []).append(("left", -(GUTTER + COLUMN_PITCH * k)))
for k, net in enumerate(RIGHT_COLUMNS):
    columns.setdefault(net, []).append(("right", GUTTER + COLUMN_PITCH * k))

reach = {}
for net, ly, x0, x1, width, sides, layer in lines:
    targets = [cx for side, cx in columns.get(net, []) if side in sides]
    if not targets:
        raise ValueError(f"{net} has no column on {sides}")
    lo = min([x0] + [cx - 0.2 for cx in targets])
    hi = max([x1] + [cx + 0.2 for cx in targets])
    box(layer, lo, ly - width / 2, hi, ly + width / 2)
    via = "v2" if layer == "m2" else "v3"
    for cx in targets:
        square(via, cx, ly, VIA)
        reach.setdefault((net, cx), []).append(ly)

for (net, cx), ys in reach.items():
    box("m3", cx - COLUMN_WIDTH / 2, min(ys) - 0.3, cx + COLUMN_WIDTH / 2, max(ys) + 0.3)

# PINS
for net in PINS:
    side, cx = columns[net][0]
    ys = reach[(net, cx)]
    top.shapes(layers["m3_text"]).insert(db.DText(net, db.DTrans(cx, max(ys))))

# FLATTEN AND WRITE
top.flatten(True)
for index in layout.layer_indexes():
    if index != layers["m3_text"]:
        texts = [shape for shape in top.shapes(index).each(db.Shapes.STexts)]
        for shape in texts:
            top.shapes(index).erase(shape)
layout.write(sys.argv[1] if len(sys.argv) > 1 else "mahlok_core.gds")
