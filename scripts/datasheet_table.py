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
RUNS = Path("build") / "signoff"
TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
LAYOUT_KEYS = ("layout", "extracted", "parasitics")
COLUMNS = ["Row", "Limit", "Least", "Typical", "Greatest", "Unit", "Source", "Run"]
WIDTHS = [36, 12, 8, 8, 8, 5, 9, 14]
OTHER_COLUMNS = ["Figure", "Name", "Least", "Typical", "Greatest", "Unit", "Source", "Run"]
OTHER_WIDTHS = [36, 16, 8, 8, 8, 5, 9, 14]
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")

# Figures that no row reads, as (bench, name, description, unit, source)
# A source of "transistors" is printed as the configuration's netlist, as for the rows.
OTHER_FIGURES = [
    ("sparam", "s21_4g_db", "S21 at 4.0 GHz", "dB", "transistors"),
    ("sparam", "boost_4g", "Realised boost |vgs1/vin| at 4 GHz", "", "transistors"),
    ("sparam", "f_l_ghz", "Peak of the first stage, f_L", "GHz", "transistors"),
    ("sparam", "f_h_ghz", "Peak of the second stage, f_H", "GHz", "transistors"),
    ("sparam", "code", "Trim code picked", "", "transistors"),
    ("sparam", "headroom_m1_v", "M1 Vds above Vdsat", "V", "transistors"),
    ("sparam", "headroom_m2_v", "M2 Vds above Vdsat", "V", "transistors"),
    ("sparam", "s21_2g4_db", "S21 at 2.4 GHz", "dB", "transistors"),
    ("sparam", "s21_wlan_min_db", "S21, least from 5.15 to 5.85 GHz", "dB", "transistors"),
    ("sparam", "s21_wlan_max_db", "S21, greatest from 5.15 to 5.85 GHz", "dB", "transistors"),
    ("sparam", "band_lower_ghz", "Lower edge, 3 dB below the peak of S21", "GHz", "transistors"),
    ("sparam", "band_upper_ghz", "Upper edge, 3 dB below the peak of S21", "GHz", "transistors"),
    ("sparam", "delay_min_ps", "Group delay, least from 3.1 to 4.8 GHz", "ps", "transistors"),
    ("sparam", "delay_max_ps", "Group delay, greatest from 3.1 to 4.8 GHz", "ps", "transistors"),
    ("noise", "nf_min_db", "Noise figure, least across the band", "dB", "transistors"),
    ("function", "idd_ma", "Supply current, settled", "mA", "transistors"),
    ("function", "m1_ma", "M1 current, one side of the pair", "mA", "transistors"),
    ("function", "m1_replica_ratio", "M1 current against its replica, over the finger ratio of 50", "", "transistors"),
    ("standby", "on_ma", "Supply current with en high, before standby", "mA", "transistors"),
    ("standby", "iref_on_v", "iref pin with en high", "V", "transistors"),
    ("standby", "iref_off_v", "iref pin in standby, reference on", "V", "transistors"),
    ("standby", "out_on_v", "Output DC level with en high", "V", "transistors"),
    ("standby", "out_off_v", "Output DC level in standby", "V", "transistors"),
    ("wake", "gain_before_db", "Transient gain at 4.0 GHz before standby, 8 points a cycle", "dB", "transistors"),
    ("wake", "gain_after_db", "Transient gain at 4.0 GHz 1 us after the wake, 8 points a cycle", "dB", "transistors"),
    ("wake", "idd_peak_ma", "Supply current, peak at the wake over 1 ns windows", "mA", "transistors"),
    ("wake", "idd_overshoot_pct", "Supply current, overshoot at the wake", "%", "transistors"),
    ("wake", "m1_overshoot_pct", "M1 current, overshoot at the wake", "%", "transistors"),
    ("wake", "vg1_overshoot_pct", "M1 gate reference vg1, overshoot at the wake", "%", "transistors"),
    ("wake", "iref_peak_v", "iref pin, peak at the wake", "V", "transistors"),
    ("stability", "cm_step_decay", "Common-mode input step, largest deviation from the final level at the "
     "second-stage drains, last 5 ns against first 5 ns, worst code", "", "transistors"),
    ("model", "transistor_iip3_dbm", "IIP3 at 4.0 GHz, two tones at 4.00 and 4.08 GHz, mean of -42 and -32 dBm a tone", "dBm", "transistors"),
    ("model", "transistor_im3_slope", "IM3 rise from -42 to -32 dBm a tone, dB a dB", "", "transistors"),
    ("model", "model_s21_db", "Model S21 at 4.0 GHz", "dB", "model"),
    ("model", "s21_phase_error_deg", "Phase of the transistors' S21 against the model's at 4.0 GHz", "degree", "model"),
    ("model", "transistor_s21_db", "S21 at 4.0 GHz at the model bench's pick", "dB", "transistors"),
    ("model", "s21_band_error_db", "Model S21 against the transistors, worst from 3.1 to 4.8 GHz", "dB", "model"),
]
for label, frequency in (("3g1", "3.1"), ("4g", "4.0"), ("4g8", "4.8")):
    OTHER_FIGURES += [
        ("model", f"transistor_s11_{label}_db", f"Transistor S11 at {frequency} GHz", "dB", "transistors"),
        ("model", f"model_s11_{label}_db", f"Model S11 at {frequency} GHz", "dB", "model"),
        ("model", f"transistor_nf_{label}_db", f"Transistor noise figure at {frequency} GHz", "dB", "transistors"),
        ("model", f"model_nf_{label}_db", f"Model noise figure at {frequency} GHz", "dB", "model"),
    ]

# Parameters that the model bench fits, as (printed name, parameter, meaning, unit)
PARAMETERS = [
    ("g_in_ms", "g_in", "Input conductance", "mS"),
    ("c_in_ff", "c_in", "Input capacitance", "fF"),
    ("l_in_nh", "l_in", "Input shunt inductance", "nH"),
    ("a_0", "a_0", "Open-circuit voltage gain scale", ""),
    ("f_l_ghz", "f_l", "Low tank centre frequency", "GHz"),
    ("q_l", "q_l", "Low tank Q", ""),
    ("f_h_ghz", "f_h", "High tank centre frequency", "GHz"),
    ("q_h", "q_h", "High tank Q", ""),
    ("v_ip3_mv", "v_ip3", "Input IP3, peak amplitude at the sensed input", "mV"),
    ("r_out_ohm", "r_out", "Output resistance", "ohm"),
    ("c_out_ff", "c_out", "Output capacitance", "fF"),
    ("e_n_nv", "e_n", "Input noise voltage density", "nV/√Hz"),
    ("i_n_pa", "i_n", "Input noise current density", "pA/√Hz"),
]
CONFIGURATIONS = {
    "initra": ("Whole amplifier", OTHER_FIGURES),
    "initra_core": ("Drawn core alone", []),
    "initra_buffer": ("Drawn buffer alone", []),
    "initra_bias": ("Drawn bias network alone", []),
    "initra_hb": ("Initra HB, channels 5 to 9", []),
}

# Configurations whose rows are also given corner by corner
BY_CORNER = ("initra_hb",)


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


# The worst value of a row at each corner, over its mismatch samples too: the least for a
# row with only a lower limit, the greatest for one with only an upper limit, else the
# value without mismatch
def by_corner(row, entries, corners):
    if "min" in row and "max" not in row:
        pick = min
    elif "max" in row and "min" not in row:
        pick = max
    else:
        pick = None
    result = []
    for corner in corners:
        values = []
        for where, value, _ in entries:
            at, sample = parse_where(where, corners)
            if at == corner and (pick or sample is None):
                values.append(value)
        result.append(number_text(pick(values) if pick else values[0]) if values else "")
    return result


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
            "corners": by_corner(row, entries, corners),
        })
    return corners, result


# Read the "name = value" lines of one bench log
def read_log(path):
    printed = {}
    for line, text in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.fullmatch(text)
        if not match:
            continue
        name, value = match.groups()
        if name in printed and not same_value(printed[name][0], value):
            raise TableError(f"{path}:{line}: {name} = {value} again, after {name} = {printed[name][0]} on line {printed[name][1]}")
        printed.setdefault(name, (value, line))
    return printed


def same_value(first, second):
    try:
        return float(first) == float(second)
    except ValueError:
        return first == second


# Read each bench's log at every corner, naming every missing log at once
def read_logs(spec, corners, benches):
    logs, missing = {}, []
    for bench in dict.fromkeys(benches):
        for corner in corners:
            path = spec / bench / corner / "command.log"
            if path.is_file():
                logs[bench, corner] = (path, read_log(path))
            else:
                missing.append(str(path))
    if missing:
        raise TableError(f"{len(missing)} bench logs are missing: {', '.join(missing)}")
    return logs


def log_value(path, printed, name):
    if name not in printed:
        raise TableError(f"{path}: prints no {name}")
    text, line = printed[name]
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise TableError(f"{path}:{line}: value {text!r} of {name} is not a number")
    return value


# Least, typical and greatest of each other figure over the corners without mismatch
def other_rows(name, spec, corners, figures, wording):
    logs = read_logs(spec, corners, [bench for bench, *_ in figures])
    result = []
    for bench, figure, about, unit, source in figures:
        entries = [(corner, log_value(*logs[bench, corner], figure), None) for corner in corners]
        least, typical, greatest = (number_text(value) if value is not None else "" for value in summarize(entries))
        result.append({
            "name": f"{bench}.{figure}",
            "about": about,
            "least": least,
            "typical": typical,
            "greatest": greatest,
            "unit": unit,
            "source": wording if source == "transistors" else source,
            "run": f"signoff run signoff/{name}.toml",
        })
    return result


# Each fitted parameter at every corner
def parameter_rows(spec, corners):
    logs = read_logs(spec, corners, ["model"])
    return [{"name": parameter, "about": about, "unit": unit,
             "values": [number_text(log_value(*logs["model", corner], figure)) for corner in corners]}
            for figure, parameter, about, unit in PARAMETERS]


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


# Write an RST list table of cells already escaped
def list_table(title, columns, widths, rows):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        "   :widths: " + " ".join(str(width) for width in widths),
        "",
    ]
    for cells in [columns] + rows:
        for number, cell in enumerate(cells):
            lines.append(("   * -" if number == 0 else "     -") + (" " + cell if cell else ""))
    return lines + [""]


def heading(text, rule):
    return [text, rule * len(text), ""]


# Write one configuration's section
def section(name, title, corners, rows, extracted, schematic):
    cells = []
    if extracted:
        cells.append(f"{listing(extracted)} extracted from {'its layout' if len(extracted) == 1 else 'their layouts'}")
    if schematic:
        cells.append(f"{listing(schematic)} as {'a schematic' if len(schematic) == 1 else 'schematics'}")
    lines = heading(title, "-") + [
        f"The figures come from ``signoff run signoff/{name}.toml``, with {' and '.join(cells)}.",
        f"A row holds at every corner ({', '.join(corners)}) unless the specification names fewer.",
        "",
    ]
    table = [[escape(row["about"]), row["limit"], row["least"], row["typical"], row["greatest"],
              escape(row["unit"]), row["source"], f"``{row['run']}``"] for row in rows]
    return lines + list_table(title, COLUMNS, WIDTHS, table)


# Write each row's worst value at every corner
def corner_section(name, corners, rows):
    lines = heading("Every row at every corner", "~") + [
        "Each cell is the row's worst value at that corner, over the mismatch samples where the",
        "row has them: the least for a lower limit and the greatest for an upper limit. A blank",
        "cell is a corner at which the row is not judged.",
        "",
    ]
    columns = ["Row", "Limit"] + corners + ["Unit", "Source"]
    widths = [30, 12] + [7] * len(corners) + [5, 9]
    table = [[escape(row["about"]), row["limit"]] + row["corners"] + [escape(row["unit"]), row["source"]]
             for row in rows]
    return lines + list_table("Every row at every corner", columns, widths, table) + [
        f"All from ``signoff run signoff/{name}.toml``.", ""]


# Write the figures that no row reads
def other_section(corners, rows):
    lines = heading("Other figures", "~") + [
        "The benches print more figures than the rows read. This table gives them at the corners",
        f"without mismatch ({', '.join(corners)}), so least and greatest cover those corners and typical",
        "is tt. Each bench reads its figures at the code that the trim procedure picks at that corner,",
        "except the common-mode step, which is the worst of the 16 codes. The M2 headroom reads a",
        "little high, because its replica runs below M2's current density and its Vds includes the",
        "20 ohm degeneration. The trim DAC bench (dac) runs with mismatch samples only, so it has no",
        "figure at a nominal corner and is left out here. Its ratio error is a row of the table above.",
        "",
    ]
    table = [[escape(row["about"]), f"``{row['name']}``", row["least"], row["typical"], row["greatest"],
              escape(row["unit"]), row["source"], f"``{row['run']}``"] for row in rows]
    return lines + list_table("Other figures", OTHER_COLUMNS, OTHER_WIDTHS, table)


# Write the fitted model parameters, a column for each corner
def parameter_section(name, corners, rows):
    lines = heading("Fitted model parameters", "~") + [
        "The model bench fits the parameters of ``model/initra_lna.va`` to the transistors at each",
        "corner, at that corner's trim code. The model figures of the table above come from the",
        "fitted model in the same fixture.",
        "",
    ]
    run = f"``signoff run signoff/{name}.toml``"
    columns = ["Parameter", "Meaning", "Unit"] + corners + ["Source", "Run"]
    widths = [8, 26, 7] + [7] * len(corners) + [7, 14]
    table = [[f"``{row['name']}``", escape(row["about"]), escape(row["unit"])] + row["values"] + ["model", run]
             for row in rows]
    return lines + list_table("Fitted model parameters", columns, widths, table)


# Join the sections under the title
def document(sections, runs):
    lines = [
        f".. Generated by scripts/datasheet_table.py from the sign-off runs in {runs}/;"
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


def shown(path, root):
    return path.relative_to(root) if path.is_relative_to(root) else path


# Read every configuration before writing anything
def build(root, names, runs):
    sections = []
    for name in names:
        signoff = root / "signoff"
        config = signoff / f"{name}.toml"
        limits = signoff / f"{name}.limits.toml"
        spec = runs / name / "spec"
        corners, rows = table_rows(name, limits, spec / "values.csv", config)
        wording, extracted, schematic = extraction(config)
        missing = [row["name"] for row in rows if row["count"] == 0]
        print(f"{name}: {len(rows)} rows from {shown(spec / 'values.csv', root)}, "
              f"{sum(row['count'] for row in rows)} values, not measured: {', '.join(missing) or 'none'}")
        title, figures = CONFIGURATIONS.get(name, (name, []))
        part = section(name, title, corners, rows, extracted, schematic)
        if name in BY_CORNER:
            part += corner_section(name, corners, rows)
        if figures:
            others = other_rows(name, spec, corners, figures, wording)
            parameters = parameter_rows(spec, corners)
            print(f"{name}: {len(others)} other figures and {len(parameters)} model parameters "
                  f"from the logs in {shown(spec, root)} at {', '.join(corners)}")
            part += other_section(corners, others) + parameter_section(name, corners, parameters)
        sections.append(part)
    return document(sections, shown(runs, root))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet table from the sign-off runs.")
    parser.add_argument("names", nargs="*", default=list(CONFIGURATIONS), help="configurations, by name")
    parser.add_argument("--root", type=Path, default=ROOT, help="the project's root")
    parser.add_argument("--runs", type=Path, help="the sign-off runs, build/signoff under the root by default")
    parser.add_argument("--output", type=Path, help="the RST file, doc/datasheet_figures.rst under the root by default")
    args = parser.parse_args(argv)
    root = args.root.resolve()
    runs = (args.runs or root / RUNS).resolve()
    output = args.output or root / OUTPUT
    try:
        text = build(root, args.names, runs)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
