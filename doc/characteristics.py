import csv
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. BEGIN CHARACTERISTICS: written by doc/characteristics.py from the last make signoff; edit the script, not the table"
END = ".. END CHARACTERISTICS"
CONFIGS = ("mahlok", "core")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
MODEL_FIGURES = (("Transimpedance, DC", "kOhm", "model_zt_kohm", "zt_kohm"),
                 ("-3 dB bandwidth", "MHz", "model_bw_mhz", "bw_mhz"),
                 ("Input-referred noise, rms", "nA", "model_noise_na", "noise_na"),
                 ("Trim span, smaller side", "mV", "model_span_mv", "span_mv"),
                 ("Dark offset, nominal", "mV", "model_dark_mv", "dark_mv"))

# figure: (characteristic, conditions)
LABELS = {
    "dc.zt_kohm": ("Differential transimpedance, DC", "DC sweep of the photodiode current"),
    "pulse.zt_kohm": ("Differential transimpedance, pulse", "20 uA pulse, settled step over current"),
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
    "noise.in_rms_na": ("Input-referred noise, rms", "1 kHz to 10 MHz, full-scale trim, .noise estimate"),
    "trim.span_mv": ("Trim span, smaller side", "code 0 to +31 and to -31"),
    "trim.offset_mv": ("Output offset after trim", "trimmed at 27 C, worst of -40 to 125 C"),
    "trim.trim_verified": ("Production trim verified", "1 for a part that passes"),
    "supply.idd_ma": ("Active supply current", "enabled, dark"),
    "supply.sleep_ua": ("Power-down supply current", "en low"),
    "operating.branch_to_nb": ("Anti-lockup branch over nb load", "Vt = VDD"),
    "operating.branch_share_pct": ("Anti-lockup share of the tail", "Vt = vcmref"),
    "operating.headroom_mv": ("Headroom beyond VDSAT", "drivers and first-stage loads, 20 uA, full-scale trim"),
    "model.bw_error_pct": ("Model bandwidth error", "Python model against the transistors"),
    "model.model_zt_kohm": ("Model transimpedance, DC", "Python model, block runs at the corner"),
}


def view(config, figure):
    if figure.startswith("model."):
        return "model"
    if figure.startswith("operating."):
        return "schematic"
    return "extracted"


def rows_of(name):
    """The configuration's [[spec]] rows, its locked limits file included."""
    config = tomllib.loads((ROOT / f"signoff/{name}.toml").read_text())
    rows = []
    if "include" in config:
        rows += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    return rows + config.get("spec", [])


def values_of(folder, name):
    path = Path(folder) / name / "spec/values.csv"
    if not path.is_file():
        raise SystemExit(f"characteristics: {path} does not exist; run make signoff first")
    found = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if not record["value"]:
                raise SystemExit(f"characteristics: row {record['row']} at {record['where']} has no value in {path}")
            found.setdefault(record["row"], []).append((record["where"], float(record["value"])))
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
    corners = {where.split(" ")[0] for where in places}
    text = ", ".join(corner for corner in CORNERS if corner in corners)
    temps = sorted({float(where.split("temp=")[1]) for where in places if "temp=" in where})
    if temps:
        text += " at " + " and ".join(f"{temp:g}" for temp in temps) + " C"
    sampled = [corner for corner in CORNERS if any(where.startswith(f"{corner} sample") for where in places)]
    for corner in sampled:
        count = sum(where.startswith(f"{corner} sample") for where in places)
        text += f", {count} mismatch runs at {corner}"
    return text


def table(folder):
    groups = {}
    for name in CONFIGS:
        values = values_of(folder, name)
        for row in rows_of(name):
            if row["figure"] not in LABELS:
                raise SystemExit(f"characteristics: no label for {row['figure']} (row {row['name']})")
            if row["name"] not in values:
                raise SystemExit(f"characteristics: row {row['name']} of {name} has no values")
            group = groups.setdefault(row["figure"], {"rows": [], "values": {}, "configs": set()})
            group["rows"].append(row)
            group["configs"].add(name)
            for where, value in values[row["name"]]:
                group["values"][f"{name}:{where}"] = value

    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 26 8 8 8 6 14 9 14", "",
             "   * - Characteristic", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Specification", "     - View", "     - Run"]
    for figure, (label, conditions) in LABELS.items():
        if figure not in groups:
            continue
        group = groups[figure]
        places = {key.split(":", 1)[1]: value for key, value in group["values"].items()}
        numbers = list(group["values"].values())
        typical = [value for key, value in group["values"].items() if key.split(":", 1)[1] in ("tt", "tt temp=27")]
        if not typical:
            typical = [value for key, value in group["values"].items() if key.split(":", 1)[1].startswith("tt")]
        typical_value = statistics.median(typical or numbers)
        bench = figure.split(".")[0]
        configs = " and ".join(f"signoff/{name}.toml" for name in sorted(group["configs"]))
        lines += [f"   * - {label}", f"     - {conditions}; {where_text(places)}", f"     - {min(numbers):.4g}",
                  f"     - {typical_value:.4g}", f"     - {max(numbers):.4g}",
                  f"     - {group['rows'][0].get('unit', '–')}", f"     - {limit_text(group['rows'])}",
                  f"     - {view('', figure)}", f"     - {bench} bench, signoff run {configs}"]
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


def model_table(folder):
    runs = {corner: printed(Path(folder) / "mahlok/spec/model" / corner / "command.log") for corner in CORNERS}
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit",
             *[f"     - {corner}" for corner in CORNERS]]
    for label, unit, ours, theirs in MODEL_FIGURES:
        lines += [f"   * - {label}", f"     - {unit}"]
        for corner in CORNERS:
            if ours not in runs[corner] or theirs not in runs[corner]:
                raise SystemExit(f"characteristics: the model bench at {corner} printed no {ours} or {theirs}")
            # adding zero turns a printed -0 into 0
            lines.append(f"     - {runs[corner][ours] + 0.0:.4g} ({runs[corner][theirs] + 0.0:.4g})")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 doc/characteristics.py SIGNOFF_FOLDER DATASHEET")
    datasheet = Path(argv[2])
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"characteristics: {datasheet} needs exactly one pair of table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    model = ("The model bench prints the Python model's figures beside the whole front end's at each corner, "
             "the core extracted. The table gives the model first and the transistors in parentheses.")
    datasheet.write_text(f"{head}{BEGIN}\n\n{table(argv[1])}\n\n{model}\n\n{model_table(argv[1])}\n\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv)
