import sys

from drawing import GATE_TRACK_FIRST, TIE_GAP, TRACK_FIRST, TRACK_PITCH, WELL_GAP, Cell

UNIT_W, UNIT_L = 0.7, 8.0   # unit current source, as in spice/trimdac.spice

# DEVICES (kind, drain, gate, source, w, l, ng), from spice/trimdac.spice
DEVICES = {
    "XMi0p": ("pmos", "b0", "trim0", "vdd", 0.3, 1.0, 1),
    "XMi0n": ("nmos", "b0", "trim0", "vss", 0.3, 1.0, 1),
    "XMi1p": ("pmos", "b1", "trim1", "vdd", 0.3, 1.0, 1),
    "XMi1n": ("nmos", "b1", "trim1", "vss", 0.3, 1.0, 1),
    "XMi2p": ("pmos", "b2", "trim2", "vdd", 0.3, 1.0, 1),
    "XMi2n": ("nmos", "b2", "trim2", "vss", 0.3, 1.0, 1),
    "XMi3p": ("pmos", "b3", "trim3", "vdd", 0.3, 1.0, 1),
    "XMi3n": ("nmos", "b3", "trim3", "vss", 0.3, 1.0, 1),
    "XMi4p": ("pmos", "b4", "trim4", "vdd", 0.3, 1.0, 1),
    "XMi4n": ("nmos", "b4", "trim4", "vss", 0.3, 1.0, 1),
    "XMi5p": ("pmos", "b5", "trim5", "vdd", 0.3, 1.0, 1),
    "XMi5n": ("nmos", "b5", "trim5", "vss", 0.3, 1.0, 1),
    "XMs0": ("pmos", "sum", "b0", "u0", 2.0, 1.0, 1),
    "XMs1": ("pmos", "sum", "b1", "u1", 2.0, 1.0, 1),
    "XMs2": ("pmos", "sum", "b2", "u2", 2.0, 1.0, 1),
    "XMs3": ("pmos", "sum", "b3", "u3", 2.0, 1.0, 1),
    "XMs4": ("pmos", "sum", "b4", "u4", 2.0, 1.0, 1),
    "XMsp": ("pmos", "inp", "trim5", "sum", 2.0, 0.13, 1),
    "XMsn": ("pmos", "inn", "b5", "sum", 2.0, 0.13, 1),
}

# UNIT ARRAY, TOP ROW FIRST
# bit of each unit; D is a dummy on vdd. The inner 5 x 7 is point-symmetric about bit 0, so every bit's
# centroid falls on the centre; the rows keep one pitch so that this holds in y as well.
ARRAY = [
    "DDDDDDD",
    "D34D43D",
    "D44D44D",
    "D43234D",
    "D21012D",
    "D43234D",
    "D44D44D",
    "D34D43D",
    "DDDDDDD",
]

PINS = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "inp", "inn", "pb", "vdd", "vss"]

# GUTTER COLUMNS, inner to outer
LEFT_COLUMNS = ["u0", "u1", "u2", "u3", "u4", "sum", "inp", "inn", "pb", "vdd", "vss"]
RIGHT_COLUMNS = ["b0", "b1", "b2", "b3", "b4", "b5", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5"]
GUTTER = 34.0

# units from the map, one instance each
dummy = ("D", 1, "pmos", UNIT_L, UNIT_W, "vdd")
taken = {}
array = []
for line in ARRAY:
    units, bits = [], []
    for mark in line:
        if mark == "D":
            units.append(dummy)
            continue
        bit = int(mark)
        taken[bit] = taken.get(bit, 0) + 1
        name = "XMu0" if bit == 0 else f"XMu{bit}_{taken[bit]}"
        DEVICES[name] = ("pmos", f"u{bit}", "pb", "vdd", UNIT_W, UNIT_L, 1)
        units.append((name, 1))
        bits.append(bit)
    array.append((units, [f"u{bit}" for bit in sorted(set(bits))]))

cell = Cell("mahlok_trimdac", DEVICES)

# BIT INVERTERS, NMOS ON A VSS TIE
bits = [f"b{k}" for k in range(6)]
trims = [f"trim{k}" for k in range(6)]
nmos_row = cell.row("nmos", 0.0, +1, [(f"XMi{k}n", 1) for k in range(6)], bits, trims, sd_tie=("ptap1", "vss", 0.78))

# VDD WELL: BIT INVERTERS, BIT SWITCHES, SIGN SWITCHES
pmos = [(f"XMi{k}p", 1) for k in range(6)] + [(f"XMs{k}", 1) for k in range(5)] + [("XMsp", 1), ("XMsn", 1)]
pmos_tracks = bits + [f"u{k}" for k in range(5)] + ["sum", "inp", "inn"]
base = nmos_row["y"][1] + WELL_GAP + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * len(pmos_tracks)
pmos_row = cell.row("pmos", base, +1, pmos, pmos_tracks, trims + bits, sd_tie=("ntap1", "vdd", 1.0))
cell.nwell(pmos_row)

# UNIT ARRAY IN ITS OWN VDD WELL, ONE ROW PITCH
most = max(len(tracks) for _, tracks in array)
below = 0.5 + 1.0 + TIE_GAP + TRACK_FIRST + TRACK_PITCH * (most - 1)
pitch = below + UNIT_W + GATE_TRACK_FIRST + 0.5
floor = pmos_row["y"][1] + WELL_GAP
rows = []
for k, (units, tracks) in enumerate(reversed(array)):
    base = floor + below + k * pitch
    row = cell.row(f"array{k}", base, +1, units, tracks, ["pb"] if tracks else [], sd_tie=("ntap1", "vdd", 1.0))
    rows.append(row)

cell.nwell(*rows)

cell.check_fingers()
cell.gutters(LEFT_COLUMNS, RIGHT_COLUMNS, GUTTER)
cell.write(PINS, sys.argv[1] if len(sys.argv) > 1 else "mahlok_trimdac.gds")
