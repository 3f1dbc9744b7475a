import sys

from drawing import STUB, TIE_GAP, TRACK_FIRST, TRACK_PITCH, TRACK_WIDTH, VIA, VIA_END, WELL_GAP, Cell, um

# DEVICES (kind, drain, gate, source, w, l, ng), from spice/bias.spice
DEVICES = {
    "Mie": ("pmos", "enb", "en", "vdd", 0.3, 1.0, 1),
    "Mne": ("nmos", "enb", "en", "vss", 0.3, 1.0, 1),
    "Mbd": ("nmos", "ibias", "ibias", "vss", 2.5, 1.0, 4),
    "Mnp": ("nmos", "ibias", "en", "nb", 1.0, 0.13, 1),
    "Mnd": ("nmos", "nb", "enb", "vss", 0.3, 0.5, 1),
    "Mpd": ("pmos", "pb", "pb", "vdd", 8.0, 0.5, 1),
    "Mpn": ("nmos", "pb", "nb", "vss", 5.625, 1.0, 9),
    "Mpu": ("pmos", "pb", "en", "vdd", 1.0, 0.13, 1),
    "Mvs": ("pmos", "vbs", "enb", "vdd", 4.0, 0.13, 1),
    "Mvd": ("pmos", "vb2", "vb2", "vbs", 2.0, 0.5, 1),
    "Mvn": ("nmos", "vb2", "nb", "vss", 1.25, 1.0, 2),
    "Mvp": ("nmos", "vb2", "enb", "vss", 0.3, 0.5, 1),
    "Mrs": ("pmos", "vrt", "enb", "vdd", 4.0, 0.13, 1),
}

# RESISTORS (model, first node, second node, w, l)
RESISTORS = {
    "Rt1": ("rhigh", "vrt", "vr1", 0.5, 2.8),
    "Rt2": ("rhigh", "vr1", "vr2", 0.5, 2.8),
    "Rt3": ("rhigh", "vr2", "vr3", 0.5, 2.8),
    "Rt4": ("rhigh", "vr3", "vr4", 0.5, 2.8),
    "Rt5": ("rhigh", "vr4", "vr5", 0.5, 2.8),
    "Rt6": ("rhigh", "vr5", "vr6", 0.5, 2.8),
    "Rt7": ("rhigh", "vr6", "vr7", 0.5, 2.8),
    "Rt8": ("rhigh", "vr7", "vcmref", 0.5, 2.8),
    "Rb1": ("rhigh", "vcmref", "vr10", 0.5, 2.8),
    "Rb2": ("rhigh", "vr10", "vr11", 0.5, 2.8),
    "Rb3": ("rhigh", "vr11", "vr12", 0.5, 2.8),
    "Rb4": ("rhigh", "vr12", "vss", 0.5, 2.8),
}

PINS = ["ibias", "en", "enb", "nb", "pb", "vcmref", "vb2", "vdd", "vss"]

# GUTTER COLUMNS, inner to outer
LEFT_COLUMNS = ["vrt", "vss", "ibias", "nb", "en", "vdd"]
RIGHT_COLUMNS = ["vcmref", "pb", "vb2", "enb", "vbs"]
GUTTER = 14.0

cell = Cell("mahlok_bias", DEVICES)

# DIVIDER, 12 UNITS AND A DUMMY AT EACH END
# (unit or dummy, net of the bottom end, net of the top end), left to right; the lower half sits at 2, 4, 7 and 9
DIVIDER = [("dummy", "vrt", "vrt"),
           ("Rt1", "vrt", "vr1"), ("Rt2", "vr2", "vr1"), ("Rb4", "vss", "vr12"), ("Rt3", "vr2", "vr3"),
           ("Rb3", "vr11", "vr12"), ("Rt4", "vr4", "vr3"), ("Rt5", "vr4", "vr5"), ("Rb2", "vr11", "vr10"),
           ("Rt6", "vr6", "vr5"), ("Rb1", "vcmref", "vr10"), ("Rt7", "vr6", "vr7"), ("Rt8", "vcmref", "vr7"),
           ("dummy", "vcmref", "vcmref")]
DIVIDER_PITCH = 1.4
BOTTOM_LEVEL = {"vrt": 1, "vr2": 1, "vr4": 1, "vr6": 1, "vss": 2, "vr11": 2, "vcmref": 2}
TOP_LEVEL = {"vr1": 1, "vr12": 1, "vr5": 1, "vr7": 1, "vr3": 2, "vr10": 2}
DIVIDER_SIDES = {"vrt": "left", "vss": "left", "vcmref": "right"}

for name, bottom, top in DIVIDER:
    if name != "dummy" and {bottom, top} != set(RESISTORS[name][1:3]):
        raise ValueError(f"{name}: ends {bottom} and {top} are not its nodes")

model, _, _, w, l = RESISTORS["Rt1"]
y0 = -8.0
first = -DIVIDER_PITCH * (len(DIVIDER) - 1) / 2 - w / 2
pad_low, pad_high = -0.41, l + 0.41           # the PCell's Metal1 pads, outer edges
straps = {}
for k, (name, bottom, top) in enumerate(DIVIDER):
    x0 = first + DIVIDER_PITCH * k
    cell.pcell(model, {"w": um(w), "l": um(l)}, x0, y0)
    centre = x0 + w / 2
    if name == "dummy":
        cell.box("m1", x0 + 0.02, y0 + pad_low, x0 + w - 0.02, y0 + pad_high)
    for net, levels, pad, direction in ((bottom, BOTTOM_LEVEL, pad_low, -1), (top, TOP_LEVEL, pad_high, +1)):
        if name == "dummy" and direction > 0:
            continue
        y = y0 + pad + direction * (0.5 + TRACK_PITCH * (levels[net] - 1))
        cell.box("m1", centre - STUB / 2, y0 + pad - direction * 0.2, centre + STUB / 2, y + direction * VIA_END)
        cell.square("v1", centre, y, VIA)
        straps.setdefault((net, y), []).append(centre)

# unit-to-unit straps on Metal2; the three ports run on to their columns
for (net, y), xs in straps.items():
    if net in DIVIDER_SIDES:
        cell.track(net, y, min(xs) - 0.15, max(xs) + 0.15, sides=(DIVIDER_SIDES[net],))
    else:
        cell.box("m2", min(xs) - 0.15, y - TRACK_WIDTH / 2, max(xs) + 0.15, y + TRACK_WIDTH / 2)
divider_top = y0 + pad_high + 0.5 + TRACK_PITCH

# NMOS ROW: NB MIRROR SYMMETRIC ABOUT ITS CENTRE FINGER, SWITCHES AND INVERTER AT THE RIGHT END
mirror = ["Mpn", "Mbd", "Mpn", "Mvn", "Mpn", "Mbd", "Mpn"]
nmos = [cell.dummy("Mpn", "vss")] + [(name, 1) for name in mirror + ["Mpn"] + mirror[::-1]] \
    + [cell.dummy("Mpn", "vss"), ("Mnp", 1), ("Mnd", 1), ("Mvp", 1), ("Mne", 1)]
nmos_tracks = ["pb", "ibias", "vb2", "nb", "enb"]
base = divider_top + 1.5 + 0.6 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * (len(nmos_tracks) - 1)
nmos_row = cell.row("nmos", base, +1, nmos, nmos_tracks, ["nb", "ibias", "en", "enb"], sd_tie=("ptap1", "vss", 0.78))

# PMOS ROW IN THE VDD WELL: PB DIODE, SWITCHES AND INVERTER AT THE RIGHT END
pmos = [cell.dummy("Mpd", "vdd"), ("Mpd", 1), cell.dummy("Mpd", "vdd"), ("Mpu", 1), ("Mvs", 1), ("Mrs", 1), ("Mie", 1)]
pmos_tracks = ["pb", "vbs", "vrt", "enb"]
base = nmos_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(pmos_tracks)
pmos_row = cell.row("pmos", base, +1, pmos, pmos_tracks, ["pb", "en", "enb"], sd_tie=("ntap1", "vdd", 1.0),
                    gate_tie=("ntap1", "vdd", 1.0))
cell.nwell(pmos_row)

# VB2 DIODE IN A WELL OF ITS OWN ON VBS
diode = [cell.dummy("Mvd", "vbs"), ("Mvd", 1), cell.dummy("Mvd", "vbs")]
base = pmos_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH
diode_row = cell.row("diode", base, +1, diode, ["vb2"], ["vb2"], sd_tie=("ntap1", "vbs", 1.0),
                     gate_tie=("ntap1", "vbs", 1.0))
cell.nwell(diode_row)

cell.check_fingers()
cell.gutters(LEFT_COLUMNS, RIGHT_COLUMNS, GUTTER)
cell.write(PINS, sys.argv[1] if len(sys.argv) > 1 else "mahlok_bias.gds")
