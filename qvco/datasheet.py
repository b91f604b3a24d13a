# ==============================================================================
# datasheet.py   electrical characteristics table from a sign-off run
# ==============================================================================
"""Write the electrical characteristics of the datasheet as an RST list-table
from the values.csv of a sign-off run and the limits that it was judged by.

Usage: python3 -m qvco.datasheet VALUES_CSV OUTPUT_RST --limits TOML... [--pending FILE] [--readme MD]
"""

import argparse
import csv
import fnmatch
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CSV_COLUMNS = ("row", "where", "value", "unit", "netlist")
SAMPLE_WHERE = re.compile(r"^(\S+) sample (\d+)$")


class DatasheetError(Exception):
    """An input is missing, cannot be read, or lacks a value that the table needs."""


@dataclass
class Spec:
    name: str
    minimum: float | None
    maximum: float | None
    unit: str = ""
    about: str = ""
    corners: list | None = None
    samples: int = 0
    stretch: bool = False
    figure: str = ""


@dataclass
class Limits:
    name: str
    corners: list
    typical: str
    specs: list
    files: list


@dataclass
class Value:
    where: str
    value: float
    unit: str


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def include_path(include, including):
    """An included file, from the project's root or else beside an including file."""
    candidate = Path(include)
    if candidate.is_absolute():
        return candidate
    folders = [Path.cwd(), including.parent, *including.parent.parents]
    for folder in folders:
        if (folder / candidate).is_file():
            return folder / candidate
    raise DatasheetError(f"{including}: included file {include} not found")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{what} is not a number: {value!r}")
    return float(value)


def parse_spec(entry, path):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise DatasheetError(f"{path}: a [[spec]] has no name")
    what = f"{path}: spec {name}"
    minimum = number(entry["min"], f"{what}: min") if "min" in entry else None
    maximum = number(entry["max"], f"{what}: max") if "max" in entry else None
    if minimum is None and maximum is None:
        raise DatasheetError(f"{what} has neither min nor max")
    corners = entry.get("corners")
    if corners is not None and (not isinstance(corners, list) or not corners):
        raise DatasheetError(f"{what}: corners must be a list of names")
    return Spec(name=name, minimum=minimum, maximum=maximum,
                unit=str(entry.get("unit", "")), about=str(entry.get("about", "")),
                corners=corners, samples=int(entry.get("samples", 0)),
                stretch=bool(entry.get("stretch", False)), figure=str(entry.get("figure", "")))


def read_limits(paths):
    """Corners and rows of one configuration, each included file ahead of the file that includes it."""
    if not paths:
        raise DatasheetError("no limits file given")
    first = Path(paths[0])
    corners, specs, files, processes = [], [], [], {}
    seen = set()
    name = None

    def load(path):
        nonlocal name
        if not path.is_file():
            raise DatasheetError(f"limits file {path} not found")
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        files.append(path)
        data = load_toml(path)

        if path == first and isinstance(data.get("name"), str) and "$" not in data["name"]:
            name = data["name"]
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include_path(include, path))

        for entry in data.get("corner", []):
            corner = entry.get("name")
            if not isinstance(corner, str) or corner in corners:
                raise DatasheetError(f"{path}: corner {corner!r} unnamed or given twice")
            corners.append(corner)
            processes[corner] = entry.get("process")
        for entry in data.get("spec", []):
            spec = parse_spec(entry, path)
            if any(other.name == spec.name for other in specs):
                raise DatasheetError(f"{path}: spec {spec.name} given twice")
            specs.append(spec)

    for path in paths:
        load(Path(path))

    listed = ", ".join(str(path) for path in files)
    if not corners:
        raise DatasheetError(f"no [[corner]] in {listed}")
    if not specs:
        raise DatasheetError(f"no [[spec]] in {listed}")
    for spec in specs:
        unknown = [corner for corner in spec.corners or [] if corner not in corners]
        if unknown:
            raise DatasheetError(f"spec {spec.name}: unknown corner {unknown[0]}")
    typical = next((corner for corner in corners if processes[corner] == "tt"), corners[0])
    return Limits(name=name or first.stem, corners=corners, typical=typical, specs=specs, files=files)


# ------------------------------------------------------------------------------
# Values and pending rows
# ------------------------------------------------------------------------------

def read_values(path, corners):
    """Figures of values.csv as {row: [Value]}, every line checked."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not lines or tuple(field.strip() for field in lines[0]) != CSV_COLUMNS:
        raise DatasheetError(f"{path}: header is not {','.join(CSV_COLUMNS)}")

    values = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(CSV_COLUMNS):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, expected {len(CSV_COLUMNS)}")
        row, where, text, unit, _ = (field.strip() for field in fields)
        if not row:
            raise DatasheetError(f"{path}:{line_number}: no row name")
        sample = SAMPLE_WHERE.match(where)
        corner = sample.group(1) if sample else where
        if corner not in corners:
            raise DatasheetError(f"{path}:{line_number}: '{where}' is neither a corner nor a sample of one")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: value '{text}' of {row} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{line_number}: value '{text}' of {row} is not a number")
        figures = values.setdefault(row, [])
        if any(figure.where == where for figure in figures):
            raise DatasheetError(f"{path}:{line_number}: {row} at {where} given twice")
        figures.append(Value(where, value, unit))
    return values


def read_pending(path):
    """Keys in the first column of a pending list."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    keys = []
    for line in text.splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            keys.append(fields[0])
    return keys


def is_pending(keys, configuration, row):
    wanted = f"{configuration}:spec:{row}"
    return any(fnmatch.fnmatchcase(wanted, key) or fnmatch.fnmatchcase(f"{configuration}:spec", key)
               for key in keys)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def margin(spec, value):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if spec.minimum is not None:
        margins.append(value - spec.minimum)
    if spec.maximum is not None:
        margins.append(spec.maximum - value)
    return min(margins)


def worst(spec, values):
    """The lowest value for a min limit, the highest for a max limit, the nearer edge for both."""
    values = list(values)
    if not values:
        raise DatasheetError(f"spec {spec.name}: no values to choose the worst from")
    return min(values, key=lambda value: margin(spec, value))


def meets(spec, values):
    return all(margin(spec, value) >= 0 for value in values)


def figure(value):
    return f"{value:.5g}"


def limit_text(spec):
    if spec.minimum is not None and spec.maximum is not None:
        return f"{figure(spec.minimum)} to {figure(spec.maximum)}"
    if spec.minimum is not None:
        return f"at least {figure(spec.minimum)}"
    return f"at most {figure(spec.maximum)}"


def sample_text(spec, values):
    mean = sum(values) / len(values)
    return f"worst {figure(worst(spec, values))}, mean {figure(mean)}, {len(values)} samples"


def judge(spec, figures, limits, pending):
    """Cells of one row at each corner and its status."""
    cells = {corner: "" for corner in limits.corners}
    wanted = spec.corners or ([limits.typical] if spec.samples else limits.corners)
    for value in figures:
        if value.unit != spec.unit:
            raise DatasheetError(f"spec {spec.name}: unit '{value.unit}' in the values, '{spec.unit}' in the limits")

    judged, missing = [], []
    for corner in wanted:
        if spec.samples:
            found = [value.value for value in figures if value.where.startswith(f"{corner} sample ")]
            if found and len(found) < spec.samples:
                raise DatasheetError(f"spec {spec.name}: {len(found)} of {spec.samples} samples at {corner}")
            if found:
                cells[corner] = sample_text(spec, found)
        else:
            found = [value.value for value in figures if value.where == corner]
            if found:
                cells[corner] = figure(found[0])
        if found:
            judged.extend(found)
        else:
            missing.append(corner)

    if missing and pending:
        for corner in missing:
            cells[corner] = "pending"
        if not judged:
            return cells, "pending"
    # A stretch row gates nothing, so one without a value is printed, not failed.
    elif missing and spec.stretch:
        for corner in missing:
            cells[corner] = "not measured"
        if not judged:
            return cells, "stretch, not measured"
    elif missing and not judged:
        raise DatasheetError(f"spec {spec.name} has no value in the values file and is not pending")
    elif missing:
        raise DatasheetError(f"spec {spec.name} has no value at {', '.join(missing)}")

    status = "met" if meets(spec, judged) else "not met"
    if spec.stretch:
        status = f"stretch, {status}"
    if pending:
        status = f"{status}, pending"
    return cells, status


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def shown_path(path):
    return Path(os.path.relpath(path)).as_posix()


def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def row_label(spec):
    return f"``{spec.name}`` ({escape(spec.unit)})" if spec.unit else f"``{spec.name}``"


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            marker = "   * -" if index == 0 else "     -"
            lines.append(f"{marker} {cell}".rstrip())
    return lines


def table(values, limits, pending_keys):
    rows = []
    for spec in limits.specs:
        pending = is_pending(pending_keys, limits.name, spec.name)
        cells, status = judge(spec, values.get(spec.name, []), limits, pending)
        rows.append([row_label(spec), escape(spec.about), limit_text(spec),
                     *(cells[corner] for corner in limits.corners), status])
    header = ["Row", "Conditions", "Limit", *limits.corners, "Status"]
    widths = [14, 30, 10, *([9] * len(limits.corners)), 10]
    return list_table(header, rows, widths)


# ------------------------------------------------------------------------------
# Summary for the README
# ------------------------------------------------------------------------------

# benches whose figures come from the model; every other bench simulates the
# whole circuit on the extracted cells
MODEL_BENCHES = {"model": "model", "agree": "model against extracted cells"}


def source(spec):
    return MODEL_BENCHES.get(spec.figure.split(".", 1)[0], "extracted")


def summary(values, limits, pending_keys):
    """Markdown rows: limit, worst value over the corners and samples, its corner, status and source."""
    lines = ["| Row | Limit | Worst | At | Status | From |", "|---|---|---|---|---|---|"]
    for spec in limits.specs:
        pending = is_pending(pending_keys, limits.name, spec.name)
        figures = values.get(spec.name, [])
        _, status = judge(spec, figures, limits, pending)
        wanted = spec.corners or limits.corners
        judged = [value for value in figures if value.where.split()[0] in wanted]
        if judged:
            chosen = worst(spec, [value.value for value in judged])
            where = next(value.where for value in judged if value.value == chosen)
            shown, at = f"{figure(chosen)} {spec.unit}".strip(), where
        else:
            shown, at = "", ""
        lines.append(f"| `{spec.name}` | {limit_text(spec)} {spec.unit} | {shown} | {at} | {status} | "
                     f"{source(spec)} |".replace("  |", " |"))
    return lines


def replace_section(path, name, lines):
    """Put lines between the markers '<!-- name begin -->' and '<!-- name end -->' of a file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from error
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{path}: no single '{begin}' ... '{end}' section")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)


def banner(output, command, values_path, limits):
    rule = ".. " + "=" * 76
    return [
        rule,
        f".. {Path(output).name}   electrical characteristics, generated",
        rule,
        ".. Generated by qvco/datasheet.py. Do not edit, run the command again.",
        f".. Command: {command}",
        f".. Values:  {shown_path(values_path)}",
        f".. Limits:  {', '.join(shown_path(path) for path in limits.files)}",
        "",
    ]


def generate(values_path, output, limits_paths, pending_path=None, readme=None):
    limits = read_limits(limits_paths)
    if not Path(values_path).is_file():
        raise DatasheetError(f"values file {values_path} not found")
    values = read_values(values_path, limits.corners)
    pending_keys = read_pending(pending_path) if pending_path else []

    unknown = sorted(set(values) - {spec.name for spec in limits.specs})
    for row in unknown:
        print(f"datasheet: row {row} of {values_path} is in no limits file, left out", file=sys.stderr)

    command = ["python3 -m qvco.datasheet", shown_path(values_path), shown_path(output),
               "--limits", *(shown_path(path) for path in limits_paths)]
    if pending_path:
        command += ["--pending", shown_path(pending_path)]
    lines = banner(output, " ".join(command), values_path, limits) + table(values, limits, pending_keys)

    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    if readme:
        replace_section(readme, f"{limits.name} results", summary(values, limits, pending_keys))
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qvco.datasheet",
                                     description="electrical characteristics table from a sign-off run")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("--limits", nargs="+", required=True, help="configuration and limits files")
    parser.add_argument("--pending", help="pending list, its first column the keys")
    parser.add_argument("--readme", help="markdown file whose '<!-- NAME results begin -->' section gets the summary")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.values, arguments.output, arguments.limits, arguments.pending, arguments.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
