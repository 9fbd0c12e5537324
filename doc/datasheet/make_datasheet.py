"""Writes doc/datasheet.rst from doc/datasheet/source.rst and the sign-off record of one CI run."""

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "slow", "fast")
CONFIGS = ("isarclk", "ring_stage")

# SOURCE OF EACH BENCH'S FIGURES
SOURCES = {
    "loop": "schematic, ring stage extracted (whole loop)",
    "split": "schematic, ring stage extracted (ten cycles)",
    "model": "model, parameters from schematic benches with the ring stage extracted",
    "ring": "schematic, ring stage extracted",
    "ring_drift": "schematic, ring stage extracted",
    "iq": "schematic, ring stage extracted",
    "jitter": "estimate from schematic sensitivities and .noise, ring stage extracted",
    "logic": "RTL around the model",
    "reset": "RTL",
    "flow": "logic layout (stock OpenROAD flow)",
    "stage": "extracted layout of the ring stage",
}
SETTLING_ROWS = {"lock_corners", "lock_corners_start", "agree_peak_corners", "agree_settle_corners"}
SETTLING_SOURCE = "behavioural settling run fitted to schematic benches"
DEFAULT_SOURCE = "schematic"


class DatasheetError(Exception):
    pass


# INPUTS

def read_rows(config):
    """Rows of a configuration and of the limits it includes, in sign-off order."""
    text = pathlib.Path(config).read_text()
    data = tomllib.loads(text)
    rows = []
    if "include" in data:
        rows += read_rows(ROOT / data["include"])
    for spec in data.get("spec", []):
        if "name" not in spec or "figure" not in spec:
            raise DatasheetError(f"{config}: a row without name or figure")
        rows.append(spec)
    return rows


def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value, unit)]}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table (columns {reader.fieldnames})")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} has no number") from error
            if not math.isfinite(number):
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is {line['value']}")
            values.setdefault(line["row"], []).append((line["where"], number, line["unit"]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_table(path, rows):
    """Sign-off's status of every row from its table.md, which lists the rows in order."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.startswith("|")][2:]
    if len(lines) != len(rows):
        raise DatasheetError(f"{path}: {len(lines)} rows against {len(rows)} in the configuration")
    status = {}
    for spec, line in zip(rows, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] != spec.get("about", "").strip():
            raise DatasheetError(f"{path}: the line for {spec['name']} does not match its row")
        status[spec["name"]] = cells[7]
    return status


def read_pending(path):
    """Keys of the pending list that name a row (NAME:spec:ROW) and keys of parts not built."""
    rows, parts = {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if key.count(":") == 2:
            config, _, row = key.split(":")
            rows[(config, row)] = reason.strip()
        else:
            parts[key] = reason.strip()
    return rows, parts


def read_record(path):
    record = tomllib.loads(pathlib.Path(path).read_text())
    for key in ("commit", "date", "command", "wall_min", "cpu_min", "verdicts"):
        if key not in record:
            raise DatasheetError(f"{path}: the run record lacks {key}")
    return record


# MARGIN AND WORST

def worst(limit_min, limit_max, numbers):
    """The value nearest to failing its limit, and its margin (positive when met)."""
    if not numbers:
        raise DatasheetError("no values to judge")
    margins = []
    for number in numbers:
        sides = []
        if limit_max is not None:
            sides.append(limit_max - number)
        if limit_min is not None:
            sides.append(number - limit_min)
        if not sides:
            raise DatasheetError("a row without a limit")
        margins.append((min(sides), number))
    margin, number = min(margins)
    return number, margin


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return ", ".join(parts)


def number_text(number):
    if number == 0:
        return "0"
    if abs(number) >= 100:
        return f"{number:.1f}"
    return f"{number:.4g}"


def source(spec):
    bench = spec["figure"].split(".")[0]
    if spec["name"] in SETTLING_ROWS:
        return SETTLING_SOURCE
    return SOURCES.get(bench, DEFAULT_SOURCE)


def corner_cells(entries, spec):
    """One cell for each of tt, slow and fast, and one for other corners and mismatch samples."""
    cells, other = [], []
    for corner in CORNERS:
        found = [number for where, number, _ in entries if where == corner]
        cells.append(", ".join(number_text(number) for number in found) if found else "")
    samples = {}
    for where, number, _ in entries:
        if where in CORNERS:
            continue
        match = re.fullmatch(r"(\S+) sample (\d+)", where)
        if match:
            samples.setdefault(match[1], []).append(number)
        else:
            other.append(f"{number_text(number)} at {where}")
    for corner, numbers in samples.items():
        number, _ = worst(spec.get("min"), spec.get("max"), numbers)
        other.append(f"worst {number_text(number)} of {len(numbers)} samples at {corner}")
    return cells + ["; ".join(other)]


def results(config, rows, values, status, pending):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 14 26 8 7 7 7 7 12 8 18", "",
             "   * - Row", "     - Quantity", "     - Limit", "     - Unit", "     - tt", "     - slow", "     - fast",
             "     - Other corners and samples", "     - Margin", "     - Source and status"]
    for spec in rows:
        entries = values.get(spec["name"], [])
        cells = corner_cells(entries, spec) if entries else ["", "", "", ""]
        margin_cell = ""
        if entries:
            _, margin = worst(spec.get("min"), spec.get("max"), [number for _, number, _ in entries])
            margin_cell = number_text(margin)
        verdict = status[spec["name"]].replace(" on the schematic", "")
        if (config, spec["name"]) in pending:
            verdict += ", open in the pending list"
        quantity = spec.get("about", "").replace("\n", " ")
        lines += [f"   * - {spec['name']}", f"     - {quantity}", f"     - {limit_text(spec)}",
                  f"     - {spec.get('unit', '')}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {margin_cell}", f"     - {source(spec)}; {verdict}"]
    return "\n".join(lines)


def pending_list(pending_rows, parts):
    lines = []
    for (config, row), reason in pending_rows.items():
        lines.append(f"* ``{config}:spec:{row}``: {reason}")
    for key, reason in parts.items():
        lines.append(f"* ``{key}``: {reason}")
    return "\n".join(lines) if lines else "Nothing is open."


def run_text(record):
    verdicts = "; ".join(f"{name} {verdict}" for name, verdict in record["verdicts"].items())
    return (f"The figures below come from the clean-clone CI run of commit ``{record['commit']}`` on "
            f"{record['date']} (``{record['command']}``, {record['wall_min']:g} minutes of wall time and "
            f"{record['cpu_min']:g} CPU minutes on 8 cores). Its verdicts: {verdicts}.")


def summary(values, key, where="tt"):
    for found_where, number, unit in values.get(key, []):
        if found_where == where:
            return f"{number_text(number)} {unit}".strip()
    return "not measured"


def build(source_text, configs, pending_rows, parts, record):
    """configs: {name: (rows, values, status)} with isarclk first."""
    values = configs["isarclk"][1]
    fields = {
        "@RUN@": run_text(record),
        "@RESULTS@": results("isarclk", *configs["isarclk"], pending_rows),
        "@RESULTS_RING_STAGE@": results("ring_stage", *configs["ring_stage"], pending_rows),
        "@PENDING@": pending_list(pending_rows, parts),
        "@POWER@": summary(values, "power"),
        "@JITTER@": summary(values, "jitter"),
        "@LOCK_TIME@": summary(values, "lock_time"),
        "@RANGE_HIGH_SLOW@": summary(values, "range_high", "slow"),
        "@RANGE_LOW_FAST@": summary(values, "range_low", "fast"),
    }
    text = source_text
    for key, value in fields.items():
        text = text.replace(key, value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise DatasheetError(f"unknown fields in the source: {', '.join(sorted(set(left)))}")
    header = (".. Generated by doc/datasheet/make_datasheet.py from doc/datasheet/source.rst and the\n"
              ".. sign-off record in doc/datasheet/run/; edit those, not this file.\n\n")
    return header + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(HERE / "run"),
                        help="folder with run.toml and each configuration's values.csv and table.md")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(argv)
    run = pathlib.Path(args.run)
    try:
        configs = {}
        for name in CONFIGS:
            rows = read_rows(ROOT / "signoff" / f"{name}.toml")
            configs[name] = (rows, read_values(run / name / "values.csv"), read_table(run / name / "table.md", rows))
        pending_rows, parts = read_pending(ROOT / "signoff" / "pending")
        record = read_record(run / "run.toml")
        text = build((HERE / "source.rst").read_text(), configs, pending_rows, parts, record)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
