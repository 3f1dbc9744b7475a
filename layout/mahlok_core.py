import sys

from drawing import (COLUMN_PITCH, GATE_TRACK_FIRST, ROW_GAP, TIE_GAP, TRACK_FIRST, TRACK_PITCH, VIA, WELL_GAP,
                     Cell, um)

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

# GUTTER COLUMNS, inner to outer
LEFT_COLUMNS = ["outp", "o1p", "zp", "sn", "gp", "tail", "cms", "outn", "o1n", "pb", "nb", "enb", "vdd", "vss",
                "ln", "rng"]
RIGHT_COLUMNS = ["outn", "o1n", "zn", "sp", "gn", "vb2", "cms", "outp", "o1p", "ecs", "cmo", "cmx", "cmg",
                 "vcmref", "lp", "rng"]
GUTTER = 21.5

cell = Cell("mahlok_core", DEVICES)

# SECOND-STAGE DRIVERS, ABAB MIRRORED AT THE CENTRE, ON A WIDE VSS STRAP
drivers = [cell.dummy("Mdp", "vss")] + [(name, 2) for _ in range(4) for name in ("Mdp", "Mdn")] \
    + [(name, 2) for _ in range(4) for name in ("Mdn", "Mdp")] + [cell.dummy("Mdp", "vss")]
driver_row = cell.row("drivers", 4.0, +1, drivers, ["outp", "outn"], ["o1p", "o1n"], sd_tie=("ptap1", "vss", 2.0))

# FIRST-STAGE LOADS, CMFB DIODES AND POWER-DOWN SWITCHES
loads = [cell.dummy("Mcp", "vss"), ("Msp", 1), ("Mbp", 1), ("Mcp", 2), ("Mcn", 2), ("Mra", 1), ("Mda", 2),
         ("Msc", 1), ("Mdb", 2), ("Mrb", 1), ("Mcn", 2), ("Mcp", 2), ("Mbn", 1), ("Msn", 1),
         cell.dummy("Mcn", "vss")]
load_gates = ["enb", "nb", "cmg", "cmo", "cmx"]
base = driver_row["y"][1] + ROW_GAP + 0.5 + GATE_TRACK_FIRST + TRACK_PITCH * (len(load_gates) - 1) + cell.tallest(loads)
load_row = cell.row("loads", base, -1, loads, ["o1p", "o1n", "cmo", "cmx", "cmg"], load_gates,
               sd_tie=("ptap1", "vss", 0.78))

# VDD WELL: TAIL, SECOND-STAGE LOADS, CMFB TAIL
supply = [cell.dummy("Mlp", "vdd"), ("Mlp", 2), ("Mln", 2), ("Mlp", 2), ("Mln", 2), ("Mt", 2), ("Mtc", 2), ("Mt", 2),
          ("Mln", 2), ("Mlp", 2), ("Mln", 2), ("Mlp", 2), cell.dummy("Mlp", "vdd")]
supply_tracks = ["ecs", "outn", "outp", "tail"]
base = load_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(supply_tracks)
supply_row = cell.row("supply", base, +1, supply, supply_tracks, ["pb"], sd_tie=("ntap1", "vdd", 1.0),
                 gate_tie=("ntap1", "vdd", 1.0))
cell.nwell(supply_row)

# INPUT WELL ON TAIL: M1/M2 ABBA OVER BAAB, ANTI-LOCKUP HALVES AT THE ENDS
tail_dummy = cell.dummy("M1", "tail")
lower = [tail_dummy, ("Man", 2), ("Map", 2), ("M2", 2), ("M1", 2), ("M1", 2), ("M2", 2), ("Map", 2), ("Man", 2),
         tail_dummy]
upper = [tail_dummy, ("Map", 2), ("Man", 2), ("M1", 2), ("M2", 2), ("M2", 2), ("M1", 2), ("Man", 2), ("Map", 2),
         tail_dummy]
pair_gates = ["gp", "gn", "vb2"]
base = supply_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * 2
lower_row = cell.row("pair_lower", base, +1, lower, ["o1n", "o1p"], pair_gates, sd_tie=("ntap1", "tail", 1.0),
                stub_side="left")
base_upper = base + cell.tallest(lower) + 2 * GATE_TRACK_FIRST + TRACK_PITCH * (len(pair_gates) - 1) + cell.tallest(upper)
upper_row = cell.row("pair_upper", base_upper, -1, upper, ["o1p", "o1n"], pair_gates[::-1], sd_tie=("ntap1", "tail", 1.0),
                stub_side="right")
cell.nwell(lower_row, upper_row)

# CMFB ERROR-AMPLIFIER PAIR IN ITS OWN WELL, ABBA
ecs_dummy = cell.dummy("Ma", "ecs")
error = [ecs_dummy, ("Ma", 2), ("Mb", 2), ("Mb", 2), ("Ma", 2), ecs_dummy]
base = upper_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * 2
error_row = cell.row("error", base, +1, error, ["cmo", "cmx"], ["cms", "vcmref"], sd_tie=("ntap1", "ecs", 1.0),
                gate_tie=("ntap1", "ecs", 1.0))
cell.nwell(error_row)

# RANGE SWITCHES, ABBA BESIDE BAAB, ON A VSS TIE
# each end dummy sits on its neighbour's source, lp at one end and ln at the other, so that both sides carry one
switches = [cell.dummy("Mgp", "lp"), ("Mgp", 4), ("Mgn", 4), ("Mgn", 4), ("Mgp", 4), ("Mgn", 4), ("Mgp", 4), ("Mgp", 4),
            ("Mgn", 4), cell.dummy("Mgn", "ln")]
switch_tracks = ["lp", "ln", "outp", "outn"]
base = error_row["y"][1] + ROW_GAP + 0.78 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(switch_tracks)
switch_row = cell.row("switches", base, +1, switches, switch_tracks, ["rng"], sd_tie=("ptap1", "vss", 0.78))

cell.check_fingers()


# RESISTOR PAIRS, HORIZONTAL, DUMMY AT EACH END
def resistor(name, y, left, dummy=False):
    model, first, second, w, l = RESISTORS[name]
    right = second if left == first else first
    if dummy:
        cell.resistor(model, w, l, 0.0, y, dummy_net="vss")
    else:
        cell.resistor(model, w, l, 0.0, y, ends_to=[(left, "left"), (right, "right")])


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
    cell.pcell("cmim", {"w": um(w), "l": um(w)}, x0, y0)

    # bottom plate tab
    tab_y = y0 + 2.0
    cell.box("m5", inner - s * 1.0, y0 + 1.0, inner + s * 2.6, y0 + 3.0)
    for dy in (-0.5, 0.0, 0.5):
        cell.square("v4", inner + s * 1.8, tab_y + dy, VIA)
    cell.box("m4", inner + s * 1.4, y0 + 1.0, inner + s * 2.2, y0 + 3.0)
    cell.track(bottom_net, tab_y, inner + s * 1.8, inner + s * 1.8, sides=(side,), layer="m4")

    # top plate landing
    land_y = y0 + w - 2.0
    cell.box("tm1", inner - s * 1.0, land_y - 1.0, inner + s * 6.0, land_y + 1.0)
    cell.box("m5", inner + s * 3.6, land_y - 1.0, inner + s * 5.6, land_y + 1.0)
    # TopVia1 and Via4 side by side, not stacked, which the extractor does not accept
    cell.square("tv1", inner + s * 4.9, land_y, 0.42)
    for dy in (-0.5, 0.0, 0.5):
        cell.square("v4", inner + s * 4.0, land_y + dy, VIA)
    cell.box("m4", inner + s * 3.7, land_y - 1.0, inner + s * 4.3, land_y + 1.0)
    cell.track(top_net, land_y, inner + s * 4.0, inner + s * 4.0, sides=(side,), layer="m4")


# Cf at the top beside Rf keeps the summing nodes short; Cc lowest, beside Rz
y = stack_top
for left_name, right_name in (("Cfp", "Cfn"), ("Csp", "Csn"), ("Ccp", "Ccn")):
    y -= CAPACITORS[left_name][2] + 0.6
    capacitor(left_name, y, "left")
    capacitor(right_name, y, "right")
    y -= 0.6 + 4.0

cell.gutters(LEFT_COLUMNS, RIGHT_COLUMNS, GUTTER)
cell.write(PINS, sys.argv[1] if len(sys.argv) > 1 else "mahlok_core.gds")
