#------------------------------------------------------------------------------
# rows_table.py   datasheet table of every row from a sign-off run
#------------------------------------------------------------------------------
"""Write the datasheet's table of rows from a sign-off run's values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib

CORNERS = ("tt", "ss_hot", "ff_cold")

# The view behind each bench's figures. signoff's netlist column says
# "schematic" for a bench whose cells are not all extracted, and "configured"
# for a command that simulates no corner, so the table names the view itself.
VIEWS = {
    "dl": "extracted line",
    "loop": "extracted line in the transistor loop, other blocks schematic",
    "pdcp": "extracted line, detector and pump schematic, mismatch samples",
    "model": "model, from block benches with the extracted line",
    "agree": "model against the transistor loop",
    "logic": "logic under Icarus with the model plant",
    "flow": "routed logic, OpenSTA",
}

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class TableError(Exception):
    pass


def read_rows(config_paths):
    """Rows in the order of the configuration files, as dictionaries."""
    rows = []
    for path in config_paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
        for spec in config.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise TableError(f"a row of {path} has no name or figure")
            rows.append(spec)
    if not rows:
        raise TableError("no rows in the configuration")
    return rows


def read_values(path):
    """{(row, corner): (value, view)} from signoff's values.csv."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(
                    reader.fieldnames):
                raise TableError(f"{path} lacks the columns row, where, value and netlist")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: unreadable value {line['value']!r} "
                                     f"of {line['row']}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: {line['row']} is {value}")
                values[(line["row"], line["where"])] = (value, line["netlist"])
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not values:
        raise TableError(f"{path} holds no value")
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) or "none"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def passes(row, value):
    return (("min" not in row or value >= row["min"])
            and ("max" not in row or value <= row["max"]))


def samples(row, values, corner):
    """The row's mismatch-sample values at the corner, in sample order."""
    found = []
    for (name, where), (value, _) in values.items():
        match = SAMPLE.match(where)
        if name == row["name"] and match and match.group(1) == corner:
            found.append((int(match.group(2)), value))
    return [value for _, value in sorted(found)]


def at_text(row):
    """signoff's suffix of a row's "where" for its at conditions, such as "temp=-40"."""
    at = row.get("at", {})
    for name, value in at.items():
        if isinstance(value, (list, dict)):
            raise TableError(f"row {row['name']} sweeps {name}, which the table cannot show")
    return " ".join(f"{name}={value:g}" if isinstance(value, (int, float)) else f"{name}={value}"
                    for name, value in at.items())


def cell(row, values, corner):
    suffix = at_text(row)
    where = f"{corner} {suffix}" if suffix else corner
    found = values.get((row["name"], where))
    drawn = samples(row, values, corner)
    if found is None and not drawn:
        wanted = row.get("corners", CORNERS)
        return "not run" if corner in wanted else "n/a"
    if found is not None:
        value = found[0]
        text = f"{value:.4g}"
        missed = not passes(row, value)
    else:
        low, high = min(drawn), max(drawn)
        text = f"{low:.4g} to {high:.4g} ({len(drawn)} sample{'' if len(drawn) == 1 else 's'})"
        missed = not all(passes(row, value) for value in drawn)
    if suffix:
        text += f" at {suffix}"
    if missed:
        text += " (missed)"
    return text


def view(row):
    bench = row["figure"].split(".")[0]
    if bench not in VIEWS:
        raise TableError(f"row {row['name']} comes from bench {bench}, whose view is not known")
    return f"{VIEWS[bench]}, {bench}"


def table(rows, values, title):
    lines = [".. list-table:: " + title, "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - unit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - view, bench"]
    for row in rows:
        lines.append(f"   * - {row['name']}")
        lines.append(f"     - {limit_text(row)}")
        lines.append(f"     - {row.get('unit', '')}")
        lines += [f"     - {cell(row, values, corner)}" for corner in CORNERS]
        lines.append(f"     - {view(row)}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="values.csv of the sign-off run")
    parser.add_argument("--config", action="append", required=True,
                        help="configuration files holding the rows, in order")
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.config)
        values = read_values(args.values)
        text = (f".. generated by python3 -m measure.rows_table from {args.run}; "
                f"do not edit\n\n" + table(rows, values, "Rows at the three corners"))
    except TableError as error:
        print(f"measure.rows_table: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
