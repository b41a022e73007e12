#!/usr/bin/env python3
"""Initra datasheet table"""
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = Path("doc") / "datasheet_figures.rst"
CONFIGURATIONS = {"initra": "Whole amplifier", "initra_core": "Drawn core alone"}
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
LAYOUT_KEYS = ("layout", "extracted", "parasitics")
COLUMNS = ["Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Source", "Run"]
WIDTHS = [36, 12, 8, 8, 8, 5, 9, 14]


class TableError(Exception):
    pass


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not readable TOML ({error})") from error


# Print four significant digits
def number_text(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


# Word a row's limit
def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"from {number_text(low)} to {number_text(high)}"
    if low is not None:
        return f"at least {number_text(low)}"
    if high is not None:
        return f"at most {number_text(high)}"
    return "none"


# Read the corners and rows of a limits file
def read_limits(path):
    data = read_toml(path)
    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise TableError(f"{path}: no named [[corner]] entries")
    rows = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if not isinstance(name, str) or name in rows:
            raise TableError(f"{path}: a [[spec]] row with no name or a repeated name ({name})")
        for key in ("min", "max"):
            if key in row and (isinstance(row[key], bool) or not isinstance(row[key], (int, float))):
                raise TableError(f"{path}: row {name} has a {key} that is not a number")
        rows[name] = row
    return corners, rows


# Say which cells a configuration takes from their layout
def extraction(config_path):
    data = read_toml(config_path)
    library = data.get("library", {})
    cells = list(library.get("cells", []))
    drawn = set(cells) if any(key in library for key in LAYOUT_KEYS) else set()
    for cell in data.get("cell", []):
        if any(key in cell for key in LAYOUT_KEYS):
            drawn.add(cell.get("name"))
    extracted = [name for name in cells if name in drawn]
    schematic = [name for name in cells if name not in drawn]
    if not cells:
        raise TableError(f"{config_path}: [library] lists no cells")
    if not extracted:
        wording = "schematic"
    elif not schematic:
        wording = "extracted"
    else:
        wording = "extracted " + ", ".join(name.split("_", 1)[-1] for name in extracted)
    return wording, extracted, schematic


# Split "CORNER" or "CORNER sample N"
def parse_where(where, corners):
    match = re.fullmatch(r"(\S+)(?: sample ([1-9][0-9]*))?", where)
    if not match or match.group(1) not in corners:
        return None
    return match.group(1), int(match.group(2)) if match.group(2) else None


# Read values.csv into each row's list of (where, value, netlist)
def read_values(path, corners, rows):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {name: [] for name in rows}
    seen = set()
    with open(path, newline="") as stream:
        reader = csv.reader(stream, strict=True)
        try:
            header = next(reader, None)
            if header != HEADER:
                raise TableError(f"{path}:1: header is {header}, not {HEADER}")
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(HEADER):
                    raise TableError(f"{path}:{line}: {len(fields)} fields, not {len(HEADER)}")
                name, where, text, unit, netlist = fields
                if name not in rows:
                    raise TableError(f"{path}:{line}: row {name!r} is not in the limits file")
                if parse_where(where, corners) is None:
                    raise TableError(f"{path}:{line}: {where!r} is neither a corner of the limits file nor 'CORNER sample N'")
                try:
                    value = float(text)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise TableError(f"{path}:{line}: value {text!r} of row {name} is not a number")
                if unit != rows[name].get("unit", ""):
                    raise TableError(f"{path}:{line}: unit {unit!r} of row {name} is not the limits file's {rows[name].get('unit', '')!r}")
                if netlist not in NETLISTS:
                    raise TableError(f"{path}:{line}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
                if (name, where) in seen:
                    raise TableError(f"{path}:{line}: row {name} at {where} is given twice")
                seen.add((name, where))
                values[name].append((where, value, netlist))
        except csv.Error as error:
            raise TableError(f"{path}:{reader.line_num}: not a csv line ({error})") from error
    return values


# Least, typical and greatest of one row
def summarize(entries):
    if not entries:
        return None
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where == TYPICAL]
    return min(numbers), typical[0] if typical else None, max(numbers)


def source(row, entries, wording):
    if str(row.get("figure", "")).startswith("model."):
        return "model"

    # A drawn block judged on its schematic says so in its netlist column
    if wording == "extracted" and any(netlist == "schematic" for _, _, netlist in entries):
        return "schematic"
    return wording


# Gather one configuration's table
def table_rows(name, limits_path, values_path, config_path):
    corners, rows = read_limits(limits_path)
    values = read_values(values_path, corners, rows)
    wording, _, _ = extraction(config_path)
    run = f"signoff run signoff/{name}.toml"
    result = []
    for row_name, row in rows.items():
        entries = values[row_name]
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        summary = summarize(entries)
        if summary is None:
            least, typical, greatest = "not measured", "", ""
        else:
            least, typical, greatest = (number_text(value) if value is not None else "" for value in summary)
        result.append({
            "name": row_name,
            "about": row.get("about", row_name),
            "limit": limit,
            "least": least,
            "typical": typical,
            "greatest": greatest,
            "unit": row.get("unit", ""),
            "source": source(row, entries, wording),
            "run": run,
            "count": len(entries),
        })
    return corners, result


# Escape RST markup in a cell
def escape(text):
    text = re.sub(r"([\\*`|_])", r"\\\1", text)

    # Escape a cell of punctuation alone (a unit of %), which RST reads as a section rule
    if text and not re.search(r"[\w\s\\]", text):
        text = "\\" + text
    return text


def listing(names):
    names = [f"``{name}``" for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# Write one configuration's section
def section(name, title, corners, rows, extracted, schematic):
    lines = [title, "-" * len(title), ""]
    cells = []
    if extracted:
        cells.append(f"{listing(extracted)} extracted from {'its' if len(extracted) == 1 else 'their'} layout")
    if schematic:
        cells.append(f"{listing(schematic)} as {'a schematic' if len(schematic) == 1 else 'schematics'}")
    lines += [
        f"The figures come from ``signoff run signoff/{name}.toml``, with {' and '.join(cells)}.",
        f"A row holds at every corner ({', '.join(corners)}) unless the specification names fewer.",
        "",
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: " + " ".join(str(width) for width in WIDTHS),
        "",
    ]
    for number, column in enumerate(COLUMNS):
        lines.append(("   * - " if number == 0 else "     - ") + column)
    for row in rows:
        cells = [escape(row["about"]), row["limit"], row["least"], row["typical"], row["greatest"],
                 escape(row["unit"]), row["source"], f"``{row['run']}``"]
        for number, cell in enumerate(cells):
            lines.append((("   * -" if number == 0 else "     -") + (" " + cell if cell else "")))
    lines.append("")
    return lines


# Join the sections under the title
def document(sections):
    lines = [
        ".. Generated by scripts/datasheet_table.py from the sign-off runs in build/signoff/;"
        " do not edit by hand, run make datasheet-table.",
        "",
        "Datasheet figures",
        "=================",
        "",
        "Each table holds the figures of the last sign-off run of one configuration against the",
        "specification's limits. Least and greatest cover every corner and every mismatch sample",
        "of a row. Typical is the tt corner without mismatch, so it is blank for a row that is",
        "simulated only with mismatch. The source column says whether a figure comes from the",
        "Verilog-A model, from a layout extraction or from the schematic. A stretch limit is",
        "printed and gates nothing, and a row that the run did not measure says so.",
        "",
    ]
    for part in sections:
        lines += part
    return "\n".join(lines)


# Read every configuration before writing anything
def build(root, names):
    sections = []
    for name in names:
        signoff = root / "signoff"
        config = signoff / f"{name}.toml"
        limits = signoff / f"{name}.limits.toml"
        values = root / "build" / "signoff" / name / "spec" / "values.csv"
        corners, rows = table_rows(name, limits, values, config)
        _, extracted, schematic = extraction(config)
        missing = [row["name"] for row in rows if row["count"] == 0]
        print(f"{name}: {len(rows)} rows from {values.relative_to(root)}, "
              f"{sum(row['count'] for row in rows)} values, not measured: {', '.join(missing) or 'none'}")
        sections.append(section(name, CONFIGURATIONS.get(name, name), corners, rows, extracted, schematic))
    return document(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet table from the sign-off runs.")
    parser.add_argument("names", nargs="*", default=list(CONFIGURATIONS), help="configurations, by name")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root")
    parser.add_argument("--output", type=Path, help="the RST file, doc/datasheet_figures.rst under the root by default")
    args = parser.parse_args(argv)
    output = args.output or args.root / OUTPUT
    try:
        text = build(args.root, args.names)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
