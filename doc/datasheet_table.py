#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

START = "<!-- spec table: written by doc/datasheet_table.py, do not edit -->"
END = "<!-- end of spec table -->"
COLUMNS = ("row", "where", "value", "unit", "netlist")
CONFIGURATIONS = ("signoff/driqo.toml", "signoff/div2.toml")

# These benches judge the loop model, whatever netlists its fit was measured on.
MODEL_BENCHES = {"model", "relock", "logic"}


class TableError(ValueError):
    pass


@dataclass
class Row:
    name: str
    configuration: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    samples: int
    stretch: bool
    specification: bool
    cells: list
    drawn: list
    values: dict = field(default_factory=dict)
    file: Path | None = None


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def as_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def load_configuration(path, root=ROOT):
    path = Path(path)
    top = read_toml(path)
    parts = [(top, False)] + [(read_toml(root / name), True) for name in as_list(top.get("include"))]
    name = top.get("name", path.stem)

    corners, typical, layouts, benches = [], [], {}, {}
    for part, _ in parts:
        for corner in part.get("corner", []):
            corners.append(corner["name"])
            if corner.get("process") == "tt":
                typical.append(corner["name"])
        for cell in part.get("cell", []):
            layouts[cell["name"]] = bool(cell.get("layout"))
        for bench in part.get("bench", []):
            benches[bench["name"]] = as_list(bench.get("cell"))

    rows = []
    for part, locked in parts:
        for spec in part.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{path}: row {spec['name']} has no limit")
            bench = spec["figure"].split(".", 1)[0]
            samples = int(spec.get("samples", 0))

            # mismatch samples run at the typical corner unless the row names its corners
            default = typical[:1] if samples else corners
            cells = benches.get(bench) or as_list(spec.get("cell"))
            rows.append(Row(
                name=spec["name"],
                configuration=name,
                bench=bench,
                minimum=spec.get("min"),
                maximum=spec.get("max"),
                unit=spec.get("unit", ""),
                corners=list(spec.get("corners", default)),
                samples=samples,
                stretch=bool(spec.get("stretch", False)),
                specification=locked,
                cells=cells,
                drawn=[cell for cell in cells if layouts.get(cell)],
            ))
    return corners, rows


def load_configurations(paths, root=ROOT):
    corners, rows = [], {}
    for path in paths:
        names, found = load_configuration(path, root)
        corners += [corner for corner in names if corner not in corners]
        for row in found:
            if row.name in rows:
                raise TableError(f"row {row.name} is in both {rows[row.name].configuration} and {row.configuration}")
            rows[row.name] = row
    return corners, rows


def netlist_kind(text):
    text = text.strip().lower()
    if text in ("schematic", "configured"):
        return text
    if "layout" in text or "extract" in text:
        return "extracted"
    raise TableError(f"netlist {text!r} is neither schematic nor extracted")


def read_values(path, rows, corners):
    path = Path(path)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)}")

        for line, record in enumerate(reader, start=2):
            where = f"{path} line {line}"
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{where}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{where}: value {record['value']!r} is not a number")

            row = rows.get(record["row"])
            if row is None:
                raise TableError(f"{where}: row {record['row']!r} is in no configuration")
            if row.file not in (None, path):
                raise TableError(f"{where}: row {row.name} is also in {row.file}")
            row.file = path
            if (record["unit"] or "") != row.unit:
                raise TableError(f"{where}: {row.name} in {record['unit']!r}, configured in {row.unit!r}")

            match = re.match(r"\s*(\w+)(.*)", record["where"] or "")
            if not match or match.group(1) not in corners:
                raise TableError(f"{where}: {record['where']!r} names no corner of the configurations")
            corner, rest = match.group(1), match.group(2).strip()
            if rest and not row.samples:
                raise TableError(f"{where}: {row.name} at {record['where']!r}, a condition with no column")
            if corner not in row.corners:
                continue
            row.values.setdefault(corner, []).append((value, netlist_kind(record["netlist"] or "")))


def read_pending(path):
    reasons = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        reasons[key] = reason.strip()
    return reasons


def pending_reason(reasons, row):
    item = f"{row.configuration}:spec:{row.name}"
    for key, reason in reasons.items():
        if fnmatch.fnmatchcase(item, key) or fnmatch.fnmatchcase(item.rsplit(":", 1)[0], key):
            return reason
    return None


def number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum, 10)} to {number(row.maximum, 10)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum, 10)}{unit}"
    return f"at most {number(row.maximum, 10)}{unit}"


def margin(row, value):
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    return min(margins)


def source_text(row):
    if row.bench in MODEL_BENCHES:
        return "model"
    if row.bench == "flow":
        return "stock OpenROAD flow"
    labels = []
    for kind in sorted({kind for values in row.values.values() for _, kind in values}):
        if kind == "configured":
            labels.append("no transistor netlist")
        elif kind == "schematic" and row.drawn:
            # signoff names a bench's netlist schematic when any of its cells is
            labels.append(f"schematic, {', '.join(row.drawn)} extracted")
        elif kind == "schematic":
            labels.append("schematic")
        elif row.drawn and len(row.drawn) < len(row.cells):
            labels.append(f"schematic, {', '.join(row.drawn)} extracted")
        else:
            labels.append("extracted")
    return "; ".join(labels)


def entry(row, corners, reasons):
    unit = f" {row.unit}" if row.unit else ""
    cells = {"row": row.name + (" (stretch)" if row.stretch else ""), "limit": limit_text(row)}
    for corner in corners:
        cells[corner] = ""
    cells.update(margin="", source="", status="")

    missing = []
    worst_margin = None
    for corner in row.corners:
        values = row.values.get(corner, [])
        if not values:
            cells[corner] = "not run"
            missing.append(corner)
            continue
        if row.samples and len(values) > 1 and len(values) != row.samples:
            raise TableError(f"{row.name} at {corner}: {len(values)} values for {row.samples} samples")

        worst = min((value for value, _ in values), key=lambda value: margin(row, value))
        cells[corner] = number(worst) + (f" (worst of {row.samples} samples)" if row.samples else "")
        if worst_margin is None or margin(row, worst) < worst_margin:
            worst_margin = margin(row, worst)

    reason = pending_reason(reasons, row)
    if len(missing) == len(row.corners):
        cells.update({corner: "" for corner in row.corners})
        cells["status"] = "not run" + (f": {reason}" if reason else "")
        return cells

    cells["margin"] = number(worst_margin, 4) + unit
    cells["source"] = source_text(row)
    if missing:
        cells["status"] = f"not run at {', '.join(missing)}" + (f": {reason}" if reason else "")
    else:
        cells["status"] = "met" if worst_margin >= 0 else "not met"
    return cells


def build(configurations, value_files, pending, root=ROOT):
    corners, rows = load_configurations(configurations, root)
    for path in value_files:
        read_values(path, rows, corners)
    reasons = read_pending(pending) if pending else {}
    return corners, [(row.specification, entry(row, corners, reasons)) for row in rows.values()]


def markdown(entries, corners):
    headers = ["row", "limit", *corners, "least margin", "source", "status"]
    keys = ["row", "limit", *corners, "margin", "source", "status"]
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    for cells in entries:
        lines.append("| " + " | ".join(cells[key].replace("|", "\\|") for key in keys) + " |")
    return lines


def render(corners, entries, run):
    specification = [cells for locked, cells in entries if locked]
    project = [cells for locked, cells in entries if not locked]
    lines = [f"Run: {run}.", "", "### Rows of the specification", ""]
    lines += markdown(specification, corners)
    lines += ["", "### Project rows", ""]
    lines += markdown(project, corners)
    return "\n".join(lines)


def write_region(path, text):
    path = Path(path)
    lines = path.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == START]
    ends = [number for number, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise TableError(f"{path}: needs one start marker followed by one end marker")
    lines = lines[:starts[0] + 1] + [""] + text.splitlines() + [""] + lines[ends[0]:]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", nargs="+", type=Path, help="values.csv of each sign-off configuration")
    parser.add_argument("--run", required=True, help="the run that wrote the values: commit and CI run")
    parser.add_argument("--config", action="append", type=Path)
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff/pending")
    parser.add_argument("--datasheet", type=Path, default=ROOT / "doc/datasheet.md")
    arguments = parser.parse_args()
    if not arguments.run.strip():
        parser.error("--run must name the run")

    configurations = arguments.config or [ROOT / name for name in CONFIGURATIONS]
    corners, entries = build(configurations, arguments.values, arguments.pending)
    write_region(arguments.datasheet, render(corners, entries, arguments.run.strip()))
    print(f"wrote the table of {arguments.datasheet}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        sys.exit(1)
