import argparse
import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
# GDS numbers of the drawing layers, as in the kit's KLayout layer definitions
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"


# RULES
@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float  # um, a line wider than this is wide
    run: float  # um, parallel run must exceed this
    space: float  # um


TIE_DISTANCE = 20.0  # um, LU.b

SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60),
    *(
        rule
        for number in range(2, 6)
        for rule in (
            SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
            SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
        )
    ),
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    layer: str
    rule: str
    x: float  # um
    y: float  # um
    value: float | None  # um, None where no substrate tie exists


@dataclass
class Result:
    rule: str
    layer: str
    limit: float  # um
    bound: str  # "min" or "max"
    worst: float | None = None
    note: str = ""
    unmeasurable: bool = False
    violations: list[Violation] = field(default_factory=list)

    @property
    def passed(self):
        return not self.unmeasurable and not self.violations


# INPUT
def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from error

    if layout.cells() == 0:
        raise LayoutError(f"{path}: the layout holds no cell")
    tops = [cell.name for cell in layout.top_cells()]
    if cell_name is None:
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), name one with --cell")
        cell = layout.cell(tops[0])
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name} (top cells: {', '.join(tops)})")
    return layout, cell


def read_layers(layout, cell):
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            shapes[name] = db.Region()
        else:
            shapes[name] = db.Region(cell.begin_shapes_rec(index)).merged()
    return shapes


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# WIDE-LINE SPACING
def check_spacing(layout, shapes, rule):
    result = Result(rule.name, rule.layer, rule.space, "min")
    metal = shapes[rule.layer]
    if metal.is_empty():
        result.note = f"no {rule.layer} shapes"
        return result

    # Wide part as the kit derives it, by sizing down and up by half the width, with
    # inductors left out on TopMetal2
    source = metal - shapes["IND"] if rule.layer == "TopMetal2" else metal
    half = to_dbu(layout, rule.width) // 2
    wide = source.sized(-half).sized(half) & metal
    if wide.is_empty():
        result.note = f"no line wider than {rule.width:g} um"
        return result

    # The wide part is checked against itself and against the rest of the layer, not
    # against the whole layer, because a shape overlapping its own copy shields every
    # edge pair in KLayout's separation check. Where a wide part abuts a narrow part of
    # the same shape the edges meet at zero distance, which is no space.
    rest = metal - wide
    window = to_dbu(layout, 2 * rule.space)
    run = to_dbu(layout, rule.run) + 1
    pairs = wide.space_check(window, metrics=db.Region.Projection, min_projection=run)
    pairs += wide.separation_check(
        rest,
        window,
        metrics=db.Region.Projection,
        min_projection=run,
        zero_distance_mode=db.Region.NeverIncludeZeroDistance,
    )

    limit = to_dbu(layout, rule.space)
    for pair in pairs.each():
        distance = pair.distance()
        if result.worst is None or distance * layout.dbu < result.worst:
            result.worst = distance * layout.dbu
        if distance < limit:
            centre = pair.bbox().center()
            result.violations.append(
                Violation(rule.layer, rule.name, centre.x * layout.dbu, centre.y * layout.dbu, distance * layout.dbu)
            )
    if result.worst is None:
        result.note = f"no space under {2 * rule.space:g} um beside a wide line"
    return result


# LATCH-UP, SUBSTRATE TIES
def capsule(edge, radius):
    steps = 2
    while radius * (1 - math.cos(math.pi / (2 * steps))) > 1:
        steps *= 2
    angle = math.atan2(edge.p2.y - edge.p1.y, edge.p2.x - edge.p1.x)

    # Offsets are truncated towards the centre so that the polygon lies inside the true
    # capsule. A point may then be flagged up to 3 dbu inside the limit, never outside it.
    points = []
    for end, start in ((edge.p2, angle - math.pi / 2), (edge.p1, angle + math.pi / 2)):
        for step in range(steps + 1):
            theta = start + math.pi * step / steps
            points.append(db.Point(end.x + math.trunc(radius * math.cos(theta)), end.y + math.trunc(radius * math.sin(theta))))
    return db.Polygon(points)


def cover(ties, radius):
    area = db.Region()
    area += ties
    if radius > 0:
        for edge in ties.edges().each():
            area.insert(capsule(edge, radius))
    return area.merged()


# Bisection on the cover radius, from a radius that leaves part of the area out to one
# that covers it all. Returns the distance in dbu and a point near the farthest one.
def farthest(area, ties, lower, upper):
    local = ties & db.Region(area.bbox().enlarged(upper, upper))
    stray = area - cover(local, lower)
    while upper - lower > 1:
        middle = (lower + upper) // 2
        remainder = area - cover(local, middle)
        if remainder.is_empty():
            upper = middle
        else:
            lower, stray = middle, remainder
    piece = next(stray.each())
    return upper, piece.bbox().center()


def check_latchup(layout, cell, shapes):
    result = Result("LU.b", "Activ", TIE_DISTANCE, "max")
    activ = shapes["Activ"]
    if activ.is_empty():
        result.note = "no Activ"
        return result

    # Derivations follow the kit's DRC deck: p-well is the layout extent outside NWell,
    # PWell block and the DigiSub outline, N+ is Activ outside pSD and nSD block, and a
    # substrate tie is P+ Activ in p-well.
    digisub = shapes["DigiSub"]
    digisub_gap = digisub - digisub.sized(-max(1, to_dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - shapes["PWell.block"] - shapes["NWell"] - digisub_gap
    nactiv = activ - (shapes["pSD"] + shapes["nSD.block"])
    ties = (activ & shapes["pSD"] & pwell).merged()
    nplus = (nactiv & pwell).merged()

    if nactiv.is_empty():
        result.note = "Activ holds no N+ area, so the implant layers cannot be right"
        result.unmeasurable = True
        return result
    if nplus.is_empty():
        result.note = "no N+ outside a well"
        return result
    if ties.is_empty():
        result.note = "no substrate tie"
        for polygon in nplus.each():
            centre = polygon.bbox().center()
            result.violations.append(Violation("Activ", "LU.b", centre.x * layout.dbu, centre.y * layout.dbu, None))
        return result

    # Every point of N+ is held to the limit. The kit's deck is looser: it flags only an
    # N+ shape that no sized tie touches at all.
    limit = to_dbu(layout, TIE_DISTANCE)
    uncovered = nplus - cover(ties, limit)
    if uncovered.is_empty():
        distance, _ = farthest(nplus, ties, 0, limit)
        result.worst = distance * layout.dbu
        return result

    extent = (nplus + ties).bbox()
    reach = max(extent.width() + extent.height(), limit + 1)
    for polygon in nplus.interacting(uncovered).each():
        distance, point = farthest(db.Region(polygon), ties, limit, reach)
        result.violations.append(Violation("Activ", "LU.b", point.x * layout.dbu, point.y * layout.dbu, distance * layout.dbu))
        result.worst = max(result.worst or 0.0, distance * layout.dbu)
    return result


# CHECK AND REPORT
def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    shapes = read_layers(layout, cell)
    measured = ["Activ"] + sorted({rule.layer for rule in SPACING_RULES})
    if all(shapes[name].is_empty() for name in measured):
        raise LayoutError(f"{path}: cell {cell.name} has no shapes on {', '.join(measured)}")
    return [check_latchup(layout, cell, shapes)] + [check_spacing(layout, shapes, rule) for rule in SPACING_RULES]


def format_length(value):
    return "no tie" if value is None else f"{value:.3f} um"


def report(results, stream=None):
    stream = stream or sys.stdout
    for result in results:
        worst = "-" if result.worst is None else format_length(result.worst)
        verdict = "pass" if result.passed else "FAIL"
        note = f"  ({result.note})" if result.note else ""
        print(
            f"{result.rule:<7} {result.layer:<10} worst {worst:<11} limit {result.bound} {result.limit:.3f} um  {verdict}{note}",
            file=stream,
        )

    for result in results:
        for violation in sorted(result.violations, key=lambda item: (item.y, item.x)):
            print(
                f"{violation.layer:<10} {violation.rule:<7} at ({violation.x:.3f}, {violation.y:.3f}) um  {format_length(violation.value)}",
                file=stream,
            )

    failed = sum(not result.passed for result in results)
    print(f"{len(results) - failed} rules pass, {failed} fail", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules", description="Latch-up tie distance and wide-line spacing on SG13G2 GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check, by default the only top cell; with one GDS file only")
    arguments = parser.parse_args(argv)
    if arguments.cell and len(arguments.gds) > 1:
        parser.error("--cell names a cell of one GDS file")

    status = 0
    for path in arguments.gds:
        if len(arguments.gds) > 1:
            print(f"{path}:")
        try:
            results = check(path, arguments.cell)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        report(results)
        status = max(status, 0 if all(result.passed for result in results) else 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
