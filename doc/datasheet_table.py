"""Electrical table of the datasheet from a signoff run's values.csv.

Each row of the configuration (its own [[spec]] rows and those of the file it
includes) gets its figure at every corner, the worst over the inputs and
samples there, with what its runs simulated, read from the configuration: the
blocks that a bench's deck (or the project files it includes) or its cell list
names, each drawn one as its extraction and the others as schematics, where
signoff's own netlist label says only "schematic" while any cell is undrawn.
A row with no value is written as not measured. The output is an
reStructuredText list table that says it is generated and from which run.
With --transfer it writes the modulator's offset and gain error from the
residue-corrected densities at +/-0.5 FS instead.
"""

import argparse
import csv
import os
import re
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]

# benches that simulate no transistor netlist, and what they run
NOT_TRANSISTORS = {"layout_rules": "drawn layout", "model": "model", "sequencer": "RTL and cells",
                   "sequencer_flow": "ORFS flow"}
# The density bench's mismatch-sample runs co-simulate the sequencer's four
# flip-flops as the RTL's register (benches/density_bench.py).
COSIMULATED = {"density": "in the sample runs the sequencer's flip-flops co-simulated"}
# rows of the modulator's DC transfer, at +0.5 and -0.5 FS, over the corners and over the samples
TRANSFER_ROWS = ("residue_error", "residue_error_mismatch")
FULL_SCALE_V = 0.5


class TableError(Exception):
    pass


def read_rows(config):
    """The [[spec]] rows of a configuration and of the files it includes, in file order."""
    rows, corners, _ = read_config(config)
    return rows, corners


def read_config(config):
    """Rows and corners as read_rows, and what each bench simulates (simulated)."""
    rows, corners, seen = [], [], set()
    benches, cells, library = {}, {}, []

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
        benches.update((bench["name"], bench) for bench in data.get("bench", []))
        cells.update((cell["name"], cell) for cell in data.get("cell", []))
        library.extend(data.get("library", {}).get("cells", []))

    load(config)
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError("a row name appears twice")
    return rows, corners, {name: simulated(bench, cells, library) for name, bench in benches.items()}


def deck_files(path, seen=None):
    """A deck and the project files it includes, each as (path, text) with its comments left out.

    An include is read beside the including file where it lies there, or else
    from the project's root, as ngspice's sourcepath does.
    """
    seen = set() if seen is None else seen
    if os.path.abspath(path) in seen:
        return []
    seen.add(os.path.abspath(path))
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if not line.lstrip().startswith("*")]
    files = [(path, "\n".join(lines))]
    for line in lines:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            beside = os.path.join(os.path.dirname(path), match.group(1))
            files += deck_files(beside if os.path.exists(beside) else match.group(1), seen)
    return files


def named(name, text):
    return re.search(rf"(?<![\w.]){re.escape(name)}(?![\w.])", text, re.IGNORECASE) is not None


def deck_blocks(deck, known):
    """The blocks a deck simulates: the known cells it or its includes name, and the subcircuits its
    project includes define that name none of those cells (a level above them, such as the top, is no block)."""
    files = deck_files(deck)
    text = "\n".join(body for _, body in files)
    blocks = [cell for cell in known if named(cell, text)]
    for _, body in files[1:]:
        for name in re.findall(r"^\.subckt\s+(\S+)", body, re.IGNORECASE | re.MULTILINE):
            if name not in blocks and not any(named(cell, body) for cell in known):
                blocks.append(name)
    return blocks


def simulated(bench, cells, library):
    """What a bench's runs simulate: its blocks, each drawn one extracted, the others as schematics."""
    name = bench["name"]
    if name in NOT_TRANSISTORS:
        return NOT_TRANSISTORS[name]
    known = library + [cell for cell in cells if cell not in library]
    if "deck" in bench:
        blocks = deck_blocks(bench["deck"], known)
    else:
        listed = bench.get("cell", [])
        blocks = [listed] if isinstance(listed, str) else list(listed)
    if not blocks:
        raise TableError(f"bench {name} simulates none of the configuration's cells")
    parts = []
    drawn = [block for block in blocks if "layout" in cells.get(block, {})]
    for block in drawn:
        how = "fingers merged" if "extracted" in cells[block] else "as Magic extracts it"
        parts.append(f"{short(block)} extracted ({how})")
    schematics = [block for block in blocks if block not in drawn and "netlist" not in cells.get(block, {})]
    if schematics:
        parts.append(", ".join(short(block) for block in schematics)
                     + (" as schematics" if len(schematics) > 1 else " as its schematic"))
    parts += [f"{short(block)} as synthesised kit cells" for block in blocks
              if block not in drawn and "netlist" in cells.get(block, {})]
    return "transistors: " + "; ".join(parts)


def short(cell):
    return cell.removeprefix("reslume_")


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
    if "max" in row and "min" in row:
        # the figure with the least margin to either bound
        return min(figures, key=lambda figure: min(row["max"] - figure, figure - row["min"]))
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


def source(row, simulations):
    bench = row["figure"].split(".")[0]
    if bench not in simulations:
        raise TableError(f"{row['name']}: bench {bench} is not in the configuration")
    # a row with samples reads the sample runs, which may simulate more than the corner runs
    if row.get("samples") and bench in COSIMULATED:
        return f"{simulations[bench]}; {COSIMULATED[bench]}"
    return simulations[bench]


def cells(rows, corners, values, simulations):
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
        line.append(source(row, simulations) if mine else "not measured")
        found.append(line)
    return found


def table(rows, corners, values, run, simulations):
    """An reStructuredText list table."""
    lines = [f".. Generated by doc/datasheet_table.py from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for line in cells(rows, corners, values, simulations):
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}".rstrip() for cell in line[1:]]
    return "\n".join(lines) + "\n"


def markdown(rows, corners, values, run, simulations):
    """The same table in Markdown, for the README."""
    header, *body = cells(rows, corners, values, simulations)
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


def where_parts(where):
    """Corner, input_fs and sample (None at a corner run) of a 'where' field."""
    words = where.split()
    inputs = [word.split("=", 1)[1] for word in words[1:] if word.startswith("input_fs=")]
    if len(inputs) != 1:
        raise TableError(f"{where!r} names no single input_fs")
    try:
        input_fs = float(inputs[0])
    except ValueError:
        raise TableError(f"{where!r}: input_fs {inputs[0]!r} is not a number") from None
    sample = None
    if "sample" in words:
        index = words.index("sample")
        if index + 1 >= len(words) or not words[index + 1].isdigit():
            raise TableError(f"{where!r} names a sample without its number")
        sample = int(words[index + 1])
    return words[0], input_fs, sample


def transfer(values, corners):
    """Offset and gain error of the DC transfer from the residue-corrected densities at +/-0.5 FS.

    With e+ and e- the residue-corrected density errors at +0.5 and -0.5 FS,
    the output 2d - 1 is 0.5 + 2e+ and -0.5 + 2e-, so the gain is
    1 + 2(e+ - e-) and the output offset e+ + e-, referred to the input by the
    gain; full scale is 0.5 V differential. Returns (run, density at +0.5,
    density at -0.5, offset in uV, gain error in %) for each corner, then each sample.
    """
    found = {}
    for value in values:
        if value["row"] not in TRANSFER_ROWS:
            continue
        corner, input_fs, sample = where_parts(value["where"])
        if abs(input_fs) != 0.5:
            raise TableError(f"{value['row']} at {value['where']}: the transfer needs +/-0.5 FS")
        key = (corner, sample)
        if input_fs in found.setdefault(key, {}):
            raise TableError(f"two values at {value['where']}")
        found[key][input_fs] = value["value"]
    if not found:
        raise TableError(f"no values of {' or '.join(TRANSFER_ROWS)}")
    lines = []
    order = sorted(found, key=lambda key: (key[1] is not None, corners.index(key[0]) if key[0] in corners
                                           else len(corners), key[0], key[1] or 0))
    for corner, sample in order:
        pair = found[(corner, sample)]
        if set(pair) != {0.5, -0.5}:
            raise TableError(f"{corner} {'' if sample is None else f'sample {sample} '}lacks one of +/-0.5 FS")
        high, low = pair[0.5], pair[-0.5]
        gain = 1 + 2 * (high - low)
        offset_uv = (high + low) / gain * FULL_SCALE_V * 1e6
        run = corner if sample is None else f"{corner} sample {sample}"
        lines.append((run, 0.75 + high, 0.25 + low, offset_uv, (gain - 1) * 100))
    return lines


def transfer_table(values, corners, run):
    lines = [f".. Generated by doc/datasheet_table.py from {run}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Residue-corrected density at +0.5 FS", "     - at -0.5 FS",
             "     - Input offset (uV)", "     - Gain error (%)"]
    for name, high, low, offset_uv, gain_pct in transfer(values, corners):
        # a figure that rounds to zero is written without a sign
        offset_uv, gain_pct = round(offset_uv, 1) or 0.0, round(gain_pct, 4) or 0.0
        lines += [f"   * - {name}", f"     - {high:.5f}", f"     - {low:.5f}", f"     - {offset_uv:.1f}",
                  f"     - {gain_pct:.4f}"]
    return "\n".join(lines) + "\n"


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
    parser.add_argument("--transfer", action="store_true",
                        help="write the offset and gain error table from the residue-corrected densities")
    args = parser.parse_args(argv)
    try:
        rows, corners, simulations = read_config(args.config)
        values = read_values(args.values)
        if args.markdown:
            replace_block(args.target, markdown(rows, corners, values, args.run, simulations), START, END)
            return 0
        if args.transfer:
            text = transfer_table(values, corners, args.run)
        else:
            text = table(rows, corners, values, args.run, simulations)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
