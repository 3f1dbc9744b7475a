import argparse
import csv
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIGURATION = "signoff/mahlok.toml"
NAME = "crossings"

# CROSSINGS OF THE RANGES
CROSSINGS = [
    {"name": "slow_fastpassive_hot", "process": "ss", "passives": "bcs", "temp": 125, "vdd": 1.08},
    {"name": "fast_slowpassive_cold", "process": "ff", "passives": "wcs", "temp": -40, "vdd": 1.32},
    {"name": "fast_hot_low", "process": "ff", "passives": "bcs", "temp": 125, "vdd": 1.08},
    {"name": "sf_cold", "process": "sf", "passives": None, "temp": -40, "vdd": 1.08},
    {"name": "fs_cold", "process": "fs", "passives": None, "temp": -40, "vdd": 1.08},
    {"name": "fs_hot_high", "process": "fs", "passives": None, "temp": 125, "vdd": 1.32},
]

# BENCHES LEFT OUT
LONG_BENCHES = {
    "trim": "the trim bench trims at 27 C and then sweeps the temperature, too long for these runs",
    "model": "the model bench runs block simulations for its parameters, too long for these runs",
}


class RunError(Exception):
    pass


def corner_entries():
    corners = []
    for crossing in CROSSINGS:
        corner = {key: crossing[key] for key in ("name", "process", "vdd", "temp")}
        if crossing["passives"]:
            for kind in ("res", "cap", "hbt"):
                corner[kind] = crossing["passives"]
        corners.append(corner)
    return corners


# CONFIGURATION
def merge(into, data, source):
    for key, value in data.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            merge(into[key], value, source)
        elif into[key] != value:
            raise RunError(f"{source}: {key} is given twice with different values")


def load_configuration(path, root):
    with open(root / path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.pop("include", [])
    if isinstance(included, str):
        included = [included]
    merged = {}
    for name in included:
        merge(merged, load_configuration(name, root), name)
    merge(merged, data, str(path))
    return merged


def leave_out(row, benches):
    bench = row["figure"].split(".")[0]
    if bench not in benches:
        return f"no bench {bench} in the configuration"
    if bench in LONG_BENCHES:
        return LONG_BENCHES[bench]
    if "samples" in row:
        return f"judged over {row['samples']} mismatch samples"
    if "corners" in row:
        return "judged only at " + ", ".join(row["corners"])
    return None


def crossing_configuration(configuration):
    benches = {bench["name"]: bench for bench in configuration.get("bench", [])}
    rows, skipped = [], []
    for row in configuration.get("spec", []):
        reason = leave_out(row, benches)
        if reason:
            skipped.append((row["name"], reason))
        else:
            rows.append(row)
    used = {row["figure"].split(".")[0] for row in rows}
    generated = {"name": NAME}
    for key in ("kind", "kit", "vars", "models", "library", "spice"):
        if key in configuration:
            generated[key] = configuration[key]
    generated["cell"] = configuration.get("cell", [])
    generated["corner"] = corner_entries()
    generated["bench"] = [bench for name, bench in benches.items() if name in used]
    generated["spec"] = rows
    return generated, skipped


# TOML OUTPUT
def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise RunError(f"no TOML form for {value!r}")


def is_table_list(value):
    return isinstance(value, list) and value and all(isinstance(item, dict) for item in value)


def write_toml(data):
    lines = []
    for key, value in data.items():
        if not isinstance(value, dict) and not is_table_list(value):
            lines.append(f"{toml_key(key)} = {toml_value(value)}")
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{toml_key(key)}]"]
            lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in value.items()]
    for key, value in data.items():
        if is_table_list(value):
            for table in value:
                lines += ["", f"[[{toml_key(key)}]]"]
                lines += [f"{toml_key(name)} = {toml_value(item)}" for name, item in table.items()]
    return "\n".join(lines) + "\n"


# REPORT
def read_values(text):
    """Figures by row and corner from signoff's values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise RunError(f"values.csv has the columns {reader.fieldnames}, not row, where and value")
    values = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise RunError(f"values.csv: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
        if not math.isfinite(value):
            raise RunError(f"values.csv: {line['row']} at {line['where']} is {value}")
        values.setdefault((line["row"], line["where"]), []).append((value, line.get("netlist") or "unknown"))
    return values


def row_statuses(report, configuration):
    """Each kept row's verdict from report.json: (met, signoff's words)."""
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (KeyError, TypeError) as error:
        raise RunError(f"report.json has no spec check with items ({error!r})") from None
    if not isinstance(items, list) or not isinstance(notes, list):
        raise RunError("report.json: the spec check's items or notes are no list")
    found = {}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise RunError(f"report.json: unreadable spec item {item!r}")
        if item.get("status") not in ("pass", "fail"):
            raise RunError(f"report.json: item {item['name']} has the status {item.get('status')!r}")
        found[item["name"]] = (item["status"] == "pass", str(item.get("text", "")))
    statuses = {}
    for row in configuration["spec"]:
        name = row["name"]
        if row.get("stretch"):
            prefix = f"stretch row {name}, "
            note = next((note for note in notes if isinstance(note, str) and note.startswith(prefix)), None)
            if note is None:
                raise RunError(f"report.json has no note for the stretch row {name}")
            statuses[name] = (note[len(prefix):].startswith("met"), note[len(prefix):])
        elif name in found:
            statuses[name] = found[name]
        else:
            raise RunError(f"report.json has no item for the row {name}")
    return statuses


def read_results(report, values, configuration):
    """Each kept row's figures at each crossing, and signoff's verdict on the row."""
    statuses = row_statuses(report, configuration)
    results = {}
    for row in configuration["spec"]:
        for corner in configuration["corner"]:
            # a row with at = {...} records its figures at places such as 'sf_cold rng=1'
            found = [figure for (name, where), figures in values.items()
                     if name == row["name"] and where.split()[:1] == [corner["name"]] for figure in figures]
            results[(row["name"], corner["name"])] = {
                "text": ", ".join(format_number(value) for value, _ in found) or "no figure",
                "netlists": {netlist for _, netlist in found},
            }
        passed, words = statuses[row["name"]]
        results[row["name"]] = {"met": passed, "words": words}
    return results


def format_number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"exactly {format_number(row['min'])}{unit}"
        return f"{format_number(row['min'])} to {format_number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {format_number(row['min'])}{unit}"
    return f"at most {format_number(row['max'])}{unit}"


def rst_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header] + rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in rows:
        lines.append(" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def drawn_text(configuration):
    """Which listed cells run from their layout, as the configuration says."""
    cells = configuration.get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    if not drawn:
        return "Every block runs from its schematic."
    if len(drawn) == 1:
        return (f"{drawn[0]} runs from its layout, extracted; every other block, and any bench that "
                "wires a block's schematic itself, runs from the schematic.")
    return (f"{', '.join(drawn[:-1])} and {drawn[-1]} run from their layouts, extracted; every other block, and "
            "any bench that wires a block's schematic itself, runs from the schematic.")


def write_report(configuration, results, skipped, verdict):
    corners = [corner["name"] for corner in configuration["corner"]]
    netlists = sorted({netlist for key, cell in results.items() if isinstance(key, tuple)
                       for netlist in cell["netlists"]})
    lines = [
        ".. Generated by crossings/run.py from build/signoff/crossings/report.json and the",
        ".. spec/values.csv beside it. Do not edit; run make crossings again.",
        "",
        "Runs at the crossings of the ranges",
        "===================================",
        "",
        "We run the front end's short benches once at the crossings of process, passives, supply and",
        "temperature that the specification's ranges allow. The configuration",
        "(build/crossings/crossings.toml) is generated from the sign-off configuration and its locked",
        "limits, with the corners below in place of the locked ones, and CI does not run it. Every row",
        "keeps its limits.",
        "",
    ]
    corner_rows = []
    for crossing in CROSSINGS:
        corner_rows.append([crossing["name"], crossing["process"], crossing["passives"] or "typical",
                            f"{crossing['temp']} C", f"{crossing['vdd']} V"])
    lines += rst_table(["corner", "process", "passives", "temperature", "supply"], corner_rows)
    lines += [
        "",
        "Results",
        "-------",
        "",
        f"Signoff tags the figures {', '.join(netlists) or 'with no netlist'} and ended with SIGNOFF {verdict}. "
        f"{drawn_text(configuration)}",
        "Each figure is given as signoff recorded it, and a run that recorded none reads no figure.",
        "The verdict is signoff's, on the row over every crossing, and for a missed row the list below",
        "gives signoff's own words, which name the crossing.",
        "",
    ]
    table = []
    for row in configuration["spec"]:
        line = [row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row)]
        for corner in corners:
            line.append(results[(row["name"], corner)]["text"])
        line.append("met" if results[row["name"]]["met"] else "missed")
        table.append(line)
    lines += rst_table(["row", "limit"] + corners + ["verdict"], table)

    lines += ["", "Missed rows", "-----------", ""]
    missed = [row["name"] for row in configuration["spec"] if not results[row["name"]]["met"]]
    if missed:
        lines += [f"- {name}: {results[name]['words']}" for name in missed]
    else:
        lines.append("Every row that ran was met at every crossing.")
    lines += ["", "Not run", "-------", ""]
    lines += [f"- {name}: {reason}." for name, reason in skipped]
    return "\n".join(lines) + "\n"


def read_run(folder, configuration):
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise RunError(f"no {path}")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{report_path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise RunError(f"{report_path} has no verdict")
    results = read_results(report, read_values(values_path.read_text()), configuration)
    return results, report["verdict"]


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m crossings.run")
    parser.add_argument("--out", default="build/crossings", help="folder for the generated configuration")
    parser.add_argument("--report", default="doc/crossings.rst", help="reStructuredText file to write")
    parser.add_argument("--cores", type=int, default=2, help="cores for signoff")
    arguments = parser.parse_args(argv)
    root = Path.cwd()
    try:
        configuration, skipped = crossing_configuration(load_configuration(CONFIGURATION, root))
        out = root / arguments.out
        out.mkdir(parents=True, exist_ok=True)
        config_path = out / f"{NAME}.toml"
        config_path.write_text(write_toml(configuration))

        command = ["signoff", "run", str(config_path.relative_to(root)), "--only", "spec",
                   "-j", str(arguments.cores)]
        print(" ".join(command), flush=True)
        completed = subprocess.run(command, cwd=root)
        print(f"signoff exited {completed.returncode}", flush=True)
        results, verdict = read_run(root / "build" / "signoff" / NAME, configuration)
        (root / arguments.report).write_text(write_report(configuration, results, skipped, verdict))
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    missed = [row["name"] for row in configuration["spec"] if not results[row["name"]]["met"]]
    print(f"crossings: {len(configuration['spec'])} rows at {len(CROSSINGS)} corners, "
          f"{len(missed)} missed; report in {arguments.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
