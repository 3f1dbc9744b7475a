import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. BEGIN CHARACTERISTICS: written by doc/characteristics.py from the last make signoff; edit the script, not the table"
END = ".. END CHARACTERISTICS"
AMBIENT_BEGIN = ".. BEGIN AMBIENT: written by doc/characteristics.py from the last make signoff; edit the script, not the table"
AMBIENT_END = ".. END AMBIENT"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
RANGES = {0: "rng low", 1: "rng high"}  # value of .param rng
FULL_SCALE = {0: "20 uA", 1: "80 uA"}  # photodiode current by range
DASH = "–"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MODEL_FIGURES = (("Transimpedance, DC", "kOhm", "model_zt_kohm", "zt_kohm"),
                 ("-3 dB bandwidth", "MHz", "model_bw_mhz", "bw_mhz"),
                 ("Input-referred noise, rms", "nA", "model_noise_na", "noise_na"),
                 ("Trim span, smaller side", "mV", "model_span_mv", "span_mv"),
                 ("Dark offset, nominal", "mV", "model_dark_mv", "dark_mv"))

# figure: (characteristic, conditions), {current} being the full-scale photodiode current
LABELS = {
    "dc.zt_kohm": ("Differential transimpedance, DC", "DC sweep of the photodiode current"),
    "pulse.zt_kohm": ("Differential transimpedance, pulse", "pulse of {current}, settled step over current"),
    "ac.bw_mhz": ("-3 dB bandwidth", "0.5 pF on each output"),
    "stb.pm_dm_deg": ("Phase margin, differential loop", "Tian's method, antiphase probes"),
    "stb.pm_cm_deg": ("Phase margin, common-mode loop", "Tian's method, probe at cmo/cmg"),
    "loopbreak.crossings": ("Crossings of the unity line", "CM loop broken at the pair gates, 0 to VDD"),
    "loopbreak.slope": ("Slope at the crossing", "as above"),
    "loopbreak.rail_crossings": ("Crossings within 100 mV of a rail", "anti-lockup branch in place"),
    "loopbreak.bare_rail_crossings": ("Rail crossings without the branch", "core's vb2 pin at VDD"),
    "loopbreak.vcmref_shift_mv": ("vcmref shift in the bare sweep", "core's vb2 pin at VDD"),
    "wakeup.settle_ns": ("Wake-up to 5 mV", "outputs preset to either rail"),
    "wakeup.ref_cm_error_mv": ("Output common mode against vcmref", "enabled, dark"),
    "wakeup.preset_sag_mv": ("Preset distance from its rail", "at the enable edge"),
    "range.settle_ns": ("Range change to 5 mV", "10 uA DC, rng low to high and back"),
    "noise.in_rms_na": ("Input-referred noise, rms", "1 kHz to 10 MHz, full-scale trim, .noise estimate"),
    "trim.span_mv": ("Trim span, smaller side", "code 0 to +31 and to -31"),
    "dc.trim_zero_split_mv": ("Zero-code split", "magnitude 0, sign bit low and high"),
    "trim.offset_mv": ("Output offset after trim", "trimmed at 27 C, worst of -40 to 125 C"),
    "trim.trim_verified": ("Production trim verified", "1 for a part that passes"),
    "supply.idd_ma": ("Active supply current", "enabled, dark"),
    "supply.sleep_ua": ("Power-down supply current", "en low"),
    "operating.branch_to_nb": ("Anti-lockup branch over nb load", "Vt = VDD"),
    "operating.branch_share_pct": ("Anti-lockup share of the tail", "Vt = vcmref"),
    "operating.headroom_mv": ("Headroom beyond VDSAT", "drivers and first-stage loads, {current}, full-scale trim"),
    "model.bw_error_pct": ("Model bandwidth error", "Python model against the transistors"),
    "model.model_zt_kohm": ("Model transimpedance, DC", "Python model, block runs at the corner"),
    "dc.residual_mv": ("Differential output, no pulse", "operating point"),
    "ac.fhp_hz": ("Lower -3 dB corner", "0.5 pF on each output"),
    "ambient.match_pct": ("Sink against source", "ambient from 10 uA to the servo's maximum, over the sink"),
    "ambient.leak_na": ("Servo current into a summing node", "servo off, dark"),
    "acquire.acquire_ns": ("Acquisition to 10 mV", "amb rises with 40 uA of ambient current"),
}


FRONT_END = "mahlok"  # the configuration of the whole front end, every drawn cell extracted


def configurations():
    """Every configuration that make signoff runs."""
    return sorted(path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def drawn_cells(name):
    """The cells that a configuration of kind analog draws, from its [[cell]] tables."""
    config = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def view(figure, netlists):
    if figure.startswith("model."):
        return "model"
    if figure.startswith("operating.") or "schematic" in netlists:
        return "schematic"
    return "extracted"


def ambient(row):
    """A row of the servo: its bench is one of the servo's own, or it runs with amb high."""
    return row["figure"].startswith(("ambient.", "acquire.")) or row.get("at", {}).get("amb", 0) == 1


def rows_of(name):
    """The configuration's [[spec]] rows, its locked limits file included."""
    config = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    included = config.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def place(where):
    """Corner, conditions and mismatch sample of a place in values.csv, such as 'fast_hot rng=1 sample 3'."""
    words = where.split()
    sample = None
    if len(words) > 2 and words[-2] == "sample" and words[-1].isdigit():
        sample, words = int(words[-1]), words[:-2]
    conditions = {}
    for word in words[1:]:
        name, _, number = word.partition("=")
        if not re.fullmatch(NUMBER, number):
            raise SystemExit(f"characteristics: cannot read the place {where!r}")
        conditions[name] = float(number)
    if not words or words[0] not in CORNERS:
        raise SystemExit(f"characteristics: the place {where!r} is at none of the corners {', '.join(CORNERS)}")
    return words[0], conditions, sample


def range_of(row, where):
    """The range of one value of a row, checked against the rng that the row's at asks for."""
    asked = row.get("at", {}).get("rng", 0)
    asked = {float(value) for value in (asked if isinstance(asked, list) else [asked])}
    rng = place(where)[1].get("rng", 0.0)
    if rng not in asked or rng not in RANGES:
        raise SystemExit(f"characteristics: row {row['name']} has a value at {where}, outside its range")
    return int(rng)


def values_of(folder, name):
    path = Path(folder) / name / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"characteristics: {path} does not exist; run make signoff first")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                raise SystemExit(f"characteristics: row {record['row']} at {record['where']} has no value in {path}")
            found.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    return found


def results(folder, names):
    """(configuration, row, values) for every [[spec]] row of the configurations named."""
    found = []
    for name in names:
        values = values_of(folder, name)
        for row in rows_of(name):
            if row["figure"] not in LABELS:
                raise SystemExit(f"characteristics: no label for {row['figure']} (row {row['name']})")
            if row["name"] not in values:
                raise SystemExit(f"characteristics: row {row['name']} of {name} has no values")
            found.append((name, row, values[row["name"]]))
    return found


def limit_text(rows):
    limits = set()
    for row in rows:
        words = []
        if "min" in row:
            words.append(f"at least {row['min']:g}")
        if "max" in row:
            words.append(f"at most {row['max']:g}")
        limits.add(", ".join(words) + (" (stretch)" if row.get("stretch") else ""))
    return "; ".join(sorted(limits))


def where_text(places):
    places = [place(where) for where in places]
    nominal = {corner for corner, _, sample in places if sample is None}
    words = [corner for corner in CORNERS if corner in nominal]
    temps = sorted({conditions["temp"] for _, conditions, _ in places if "temp" in conditions})
    if temps and words:
        words[-1] += " at " + " and ".join(f"{temp:g}" for temp in temps) + " C"
    for corner in CORNERS:
        count = len({sample for name, _, sample in places if name == corner and sample is not None})
        if count:
            words.append(f"{count} mismatch runs at {corner}")
    return ", ".join(words)


def typical(values):
    """The tt figure at 27 C, or else the median of whatever ran at tt, or else of everything."""
    places = {where: place(where) for where in values}
    chosen = [value for where, value in values.items()
              if places[where][0] == "tt" and places[where][2] is None and places[where][1].get("temp", 27) == 27]
    chosen = chosen or [value for where, value in values.items() if places[where][0] == "tt"]
    return statistics.median(chosen or list(values.values()))


def conditions_text(template, ranges):
    current = FULL_SCALE[ranges[0]] if len(ranges) == 1 else f"{FULL_SCALE[0]} ({FULL_SCALE[1]} with rng high)"
    return template.format(current=current)


def table(found):
    groups = {}
    for name, row, values in found:
        if ambient(row):
            continue
        for where, value, netlist in values:
            group = groups.setdefault(row["figure"], {}).setdefault(
                range_of(row, where), {"rows": [], "values": {}, "configs": set(), "netlists": set()})
            if row not in group["rows"]:
                group["rows"].append(row)
            group["values"][f"{name}:{where}"] = value
            group["configs"].add(name)
            group["netlists"].add(netlist)

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 18 24 7 7 7 7 7 7 5 12 12 9 14", "",
             "   * - Characteristic", "     - Conditions",
             *[f"     - {word}, {RANGES[rng]}" for rng in RANGES for word in ("Min", "Typ", "Max")],
             "     - Unit", *[f"     - Specification, {RANGES[rng]}" for rng in RANGES], "     - View", "     - Run"]
    for figure, (label, conditions) in LABELS.items():
        if figure not in groups:
            continue
        ranges = sorted(groups[figure])
        everything = list(groups[figure].values())
        places = {rng: where_text({key.split(":", 1)[1] for key in group["values"]}) for rng, group in groups[figure].items()}
        if len(ranges) == 1 or places[0] == places[1]:
            where = places[ranges[0]]
        else:
            where = f"{places[0]}; {places[1]} (rng high)"

        figures, limits = [], []
        for rng in RANGES:
            group = groups[figure].get(rng)
            if group is None:
                figures += [DASH] * 3
                limits.append(DASH)
                continue
            numbers = list(group["values"].values())
            by_place = {key.split(":", 1)[1]: value for key, value in group["values"].items()}
            # adding zero turns a -0 into 0
            figures += [f"{min(numbers) + 0.0:.4g}", f"{typical(by_place) + 0.0:.4g}", f"{max(numbers) + 0.0:.4g}"]
            limits.append(limit_text(group["rows"]))

        unit = next((row["unit"] for group in everything for row in group["rows"] if row.get("unit")), DASH)
        configs = " and ".join(f"signoff/{name}.toml" for name in sorted(set().union(*(group["configs"] for group in everything))))
        netlists = set().union(*(group["netlists"] for group in everything))
        lines += [f"   * - {label}", f"     - {conditions_text(conditions, ranges)}; {where}",
                  *[f"     - {text}" for text in figures], f"     - {unit}", *[f"     - {text}" for text in limits],
                  f"     - {view(figure, netlists)}", f"     - {figure.split('.')[0]} bench, signoff run {configs}"]
    return "\n".join(lines)


def corner_text(values):
    """The values of one row at one corner: one figure, one a temperature, or the spread of the mismatch runs."""
    if len(values) == 1:
        return f"{values[0][1] + 0.0:.4g}"
    samples = [value for (_, _, sample), value in values if sample is not None]
    if samples:
        return f"{min(samples) + 0.0:.4g} to {max(samples) + 0.0:.4g} ({len(samples)} runs)"
    return ", ".join(f"{value + 0.0:.4g} at {conditions.get('temp', 27):g} C" for (_, conditions, _), value in
                     sorted(values, key=lambda item: item[0][1].get("temp", 27)))


def ambient_table(found):
    """The servo's rows at the corners, each with its range and the view it ran on."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Range",
             *[f"     - {corner}" for corner in CORNERS], "     - Unit", "     - Specification", "     - View", "     - Run"]
    for name, row, values in found:
        if not ambient(row):
            continue
        by_corner = {}
        for where, value, _ in values:
            by_corner.setdefault(place(where)[0], []).append((place(where), value))
        rng = {range_of(row, where) for where, _, _ in values}
        lines += [f"   * - {row['name']}", f"     - {', '.join(RANGES[value] for value in sorted(rng))}",
                  *[f"     - {corner_text(by_corner[corner]) if corner in by_corner else DASH}" for corner in CORNERS],
                  f"     - {row.get('unit', DASH)}", f"     - {limit_text([row])}", "     - servo schematic, three cells extracted",
                  f"     - {row['figure'].split('.')[0]} bench, signoff run signoff/{name}.toml"]
    return "\n".join(lines)


def cells_table(folder):
    """Each configuration of a drawn cell: its area and its own rows at the corners, the other cells schematic."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Cell", "     - Area", "     - Row",
             *[f"     - {corner}" for corner in CORNERS], "     - Unit", "     - Specification", "     - Run"]
    for name in configurations():
        if name == FRONT_END:
            continue
        report = Path(folder) / name / "report.json"
        if not report.is_file():
            raise SystemExit(f"characteristics: {report} does not exist; run make signoff first")
        figures = json.loads(report.read_text())["figures"]
        cells = drawn_cells(name)
        if len(cells) != 1 or f"{cells[0]}.area_um2" not in figures:
            raise SystemExit(f"characteristics: signoff/{name}.toml should draw one cell with an area in {report}")
        values = values_of(folder, name)
        for row in rows_of(name):
            by_corner = {place(where)[0]: value for where, value, _ in values.get(row["name"], [])}
            if set(by_corner) != set(CORNERS):
                raise SystemExit(f"characteristics: row {row['name']} of {name} has no value at every corner")
            lines += [f"   * - {cells[0]}", f"     - {figures[cells[0] + '.area_um2']:,.0f} um2", f"     - {row['name']}",
                      *[f"     - {by_corner[corner] + 0.0:.4g}" for corner in CORNERS], f"     - {row.get('unit', DASH)}",
                      f"     - {limit_text([row])}", f"     - {row['figure'].split('.')[0]} bench, signoff run signoff/{name}.toml"]
    return "\n".join(lines)


def printed(path):
    """Figures a command bench printed as 'name = number'."""
    if not path.is_file():
        raise SystemExit(f"characteristics: {path} does not exist")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals and not name.startswith("#"):
            found[name.strip()] = float(number)
    return found


def model_run_folder(folder, where):
    """signoff names a run's folder after its place, every character but letters, digits and . + - turned to _,
    so the model bench's second-range run at tt, place 'tt rng=1', is in spec/model/tt_rng_1."""
    return Path(folder) / "mahlok/spec/model" / re.sub(r"[^\w.+-]", "_", where)


def model_places(found):
    """The place of the model bench's run at each range and corner, from the model rows of signoff/mahlok.toml."""
    places = {}
    for name, row, values in found:
        if name != "mahlok" or not row["figure"].startswith("model."):
            continue
        for where, _, _ in values:
            corner, _, sample = place(where)
            if sample is None:
                places.setdefault((range_of(row, where), corner), set()).add(where)
    for (rng, corner), wheres in places.items():
        if len(wheres) > 1:
            raise SystemExit(f"characteristics: the model bench ran at {corner} with {RANGES[rng]} in more than one place: {sorted(wheres)}")
    return {key: wheres.pop() for key, wheres in places.items()}


def model_table(folder, found):
    places = model_places(found)
    ranges = sorted({rng for rng, _ in places} | {0})
    runs = {}
    for rng in ranges:
        for corner in CORNERS:
            if (rng, corner) not in places:
                raise SystemExit(f"characteristics: no model row ran at {corner} with {RANGES[rng]}")
            runs[rng, corner] = printed(model_run_folder(folder, places[rng, corner]) / "command.log")

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Range", "     - Unit",
             *[f"     - {corner}" for corner in CORNERS]]
    for label, unit, ours, theirs in MODEL_FIGURES:
        for rng in ranges:
            lines += [f"   * - {label}", f"     - {RANGES[rng]}", f"     - {unit}"]
            for corner in CORNERS:
                run = runs[rng, corner]
                if ours not in run or theirs not in run:
                    raise SystemExit(f"characteristics: the model bench at {places[rng, corner]} printed no {ours} or {theirs}")
                lines.append(f"     - {run[ours] + 0.0:.4g} ({run[theirs] + 0.0:.4g})")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 doc/characteristics.py SIGNOFF_FOLDER DATASHEET")
    datasheet = Path(argv[2])
    text = datasheet.read_text()
    for begin, end in ((BEGIN, END), (AMBIENT_BEGIN, AMBIENT_END)):
        if text.count(begin) != 1 or text.count(end) != 1:
            raise SystemExit(f"characteristics: {datasheet} needs exactly one pair of markers {begin[:20]}... and {end}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    found = results(argv[1], [FRONT_END])
    ranges = ("The rng low columns give the 10 kOhm range and the rng high columns the 2.5 kOhm range. "
              "A dash marks a figure that the specification does not ask for in that range.")
    model = ("The model bench prints the Python model's figures beside the whole front end's at each corner and in "
             "both ranges, the three cells extracted. The table gives the model first and the transistors in parentheses.")
    cells = ("Each drawn cell also has a configuration of its own, which runs DRC, LVS and extraction on it and "
             "holds one row with that cell extracted and the other cells as schematic.")
    text = (f"{head}{BEGIN}\n\n{ranges}\n\n{table(found)}\n\n{model}\n\n{model_table(argv[1], found)}\n\n"
            f"{cells}\n\n{cells_table(argv[1])}\n\n{END}{tail}")
    head, rest = text.split(AMBIENT_BEGIN)
    _, tail = rest.split(AMBIENT_END)
    datasheet.write_text(f"{head}{AMBIENT_BEGIN}\n\n{ambient_table(found)}\n\n{AMBIENT_END}{tail}")


if __name__ == "__main__":
    main(sys.argv)
