"""Electrical table of the datasheet from a signoff run's values.csv.

Each row of the configuration (its own [[spec]] rows and those of the file it
includes) gets its figure at every corner, the worst over the inputs and
samples there, with what was simulated. A row with no value is written as not
measured. The output is an reStructuredText list table that says it is
generated and from which run.
"""

import argparse
import csv
import os
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]

# what each bench simulates; the netlist column of values.csv says which views
SOURCES = {
    "density": "transistors", "power": "transistors", "restart": "transistors",
    "ota1_loop": "transistors", "ota2_loop": "transistors", "bias_startup": "transistors",
    "comparator": "transistors", "clkgen": "transistors", "layout_rules": "drawn layout",
    "model": "model", "agreement": "model and transistors", "sequencer": "RTL and cells",
    "sequencer_flow": "ORFS flow",
}
# signoff's netlist label, as printed: "schematic" whenever any listed cell runs as its schematic
NETLISTS = {"schematic": "signoff netlist: schematic", "layout": "signoff netlist: layout"}


class TableError(Exception):
    pass


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in file order."""
    rows, corners, seen = [], [], set()

    def load(path):
        if path in seen:
            raise TableError(f"{path} is included twice")
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include")
        for name in [include] if isinstance(include, str) else include or []:
            load(name)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        rows.extend(data.get("spec", []))

    load(config)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError("a row name appears twice")
    return rows, corners


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise TableError(f"{path}: header {header} is not {HEADER}")
        values = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(HEADER):
                raise TableError(f"{path}:{number}: {len(fields)} fields")
            row, where, value, unit, netlist = fields
            try:
                figure = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            if not where.split():
                raise TableError(f"{path}:{number}: no corner")
            values.append({"row": row, "where": where, "value": figure, "unit": unit, "netlist": netlist})
    return values


def column(where):
    """Corner of a 'where' field, with samples of that corner in a column of their own."""
    words = where.split()
    return f"{words[0]} mismatch" if "sample" in words else words[0]


def worst(row, figures):
    """The figure nearest to failing the row: the largest under a maximum, the smallest over a minimum."""
    if not figures:
        raise TableError(f"{row['name']}: no figures")
    if "max" in row:
        return max(figures)
    if "min" in row:
        return min(figures)
    raise TableError(f"{row['name']}: neither min nor max")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"<= {row['max']:g}{unit}"
    if "min" in row:
        return f">= {row['min']:g}{unit}"
    raise TableError(f"{row['name']}: neither min nor max")


def verdict(row, figure):
    if "min" in row and figure < row["min"]:
        return False
    if "max" in row and figure > row["max"]:
        return False
    return True


def source(row, netlists):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"{row['name']}: bench {bench} has no source")
    views = sorted({NETLISTS.get(netlist, netlist) for netlist in netlists})
    return SOURCES[bench] if SOURCES[bench] in ("model", "RTL and cells", "ORFS flow") or not views \
        else f"{SOURCES[bench]}, {', '.join(views)}"


def cells(rows, corners, values):
    """The table as lists of cells, the header first: row, limit, one cell per column, simulated."""
    known = {row["name"] for row in rows}
    strange = sorted({value["row"] for value in values} - known)
    if strange:
        raise TableError(f"values for rows the configuration does not have: {', '.join(strange)}")
    columns = list(corners)
    for value in values:
        if column(value["where"]) not in columns:
            columns.append(column(value["where"]))

    found = [["Row", "Limit", *columns, "Simulated"]]
    for row in rows:
        mine = [value for value in values if value["row"] == row["name"]]
        about = row.get("about", row["name"])
        if row.get("stretch") and "(stretch)" not in about:
            about += " (stretch)"
        line = [about, limit_text(row)]
        for name in columns:
            figures = [value["value"] for value in mine if column(value["where"]) == name]
            if figures:
                figure = worst(row, figures)
                line.append(f"{figure:.4g}" + ("" if verdict(row, figure) else " (missed)"))
            else:
                line.append("")
        line.append(source(row, {value["netlist"] for value in mine}) if mine else "not measured")
        found.append(line)
    return found


def table(rows, corners, values, run):
    """An reStructuredText list table."""
    lines = [f".. Generated by doc/datasheet_table.py from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for line in cells(rows, corners, values):
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(lines) + "\n"


def markdown(rows, corners, values, run):
    """The same table in Markdown, for the README."""
    header, *body = cells(rows, corners, values)
    lines = [f"<!-- generated by doc/datasheet_table.py from {run} -->",
             "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(line) + " |" for line in body]
    return "\n".join(lines) + "\n"


def replace_block(path, block, start, end):
    """Put the block between the start and end marker lines of a file, which must each appear once."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if lines.count(start) != 1 or lines.count(end) != 1 or lines.index(start) > lines.index(end):
        raise TableError(f"{path} needs one {start!r} line before one {end!r} line")
    first, last = lines.index(start), lines.index(end)
    text = "\n".join(lines[:first + 1]) + "\n" + block + "\n".join(lines[last:])
    with open(path, "w") as handle:
        handle.write(text)


START = "<!-- results -->"
END = "<!-- end of results -->"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, for its rows and corners")
    parser.add_argument("values", help="values.csv of a signoff run of that configuration")
    parser.add_argument("target", help="reStructuredText file to write")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table names it")
    parser.add_argument("--markdown", action="store_true",
                        help=f"write a Markdown table between the {START} and {END} lines of the target")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_rows(args.config)
        values = read_values(args.values)
        if args.markdown:
            replace_block(args.target, markdown(rows, corners, values, args.run), START, END)
            return 0
        text = table(rows, corners, values, args.run)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
