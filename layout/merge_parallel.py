#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one kit device each.

Magic writes every finger and every dummy of a drawn device as a MOS of its
own, and ngspice evaluates each one at every iteration. Fingers that share all
four nets and every size (length, width, junction areas and perimeters) are
the same device repeated, so they become one instance with m equal to their
count: the kit's PSP model multiplies its currents and charges by m, and its
mismatch sigma falls with m*w*l as it does for the sum of independent fingers.
A device whose four terminals are one net carries no current and no charge
and is left out. Every other line is copied as it stands.

Usage: merge_parallel.py EXTRACTED.spice MERGED.spice
"""

import sys

# the kit's MOS subcircuits, as Magic names them on SG13G2
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# drain-side and source-side sizes, exchanged when drain and source are
SIDE_PAIRS = [("ad", "as"), ("pd", "ps")]


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines, keeping comments and blank lines as they are."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1].strip():
                raise NetlistError(f"line {number}: a continuation with no element before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(number, line):
    """Return (name, nets, model, parameters) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {number}: '{word}' is not a key=value size of {words[0]}")
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"line {number}: {words[0]} gives {key} twice")
        parameters[key] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"line {number}: {words[0]} has no {key}")
    return words[0], list(words[1:5]), words[5].lower(), parameters


def oriented(nets, parameters):
    """Nets and sizes with drain and source in name order, their sides exchanged with them."""
    drain, gate, source, bulk = nets
    if drain <= source:
        return (drain, gate, source, bulk), dict(parameters)
    swapped = dict(parameters)
    for drain_side, source_side in SIDE_PAIRS:
        swapped.pop(drain_side, None)
        swapped.pop(source_side, None)
        if source_side in parameters:
            swapped[drain_side] = parameters[source_side]
        if drain_side in parameters:
            swapped[source_side] = parameters[drain_side]
    return (source, gate, drain, bulk), swapped


def count_of(number, name, parameters):
    value = parameters.pop("m", "1")
    try:
        count = int(value)
    except ValueError:
        raise NetlistError(f"line {number}: {name} has m={value}, not a whole number")
    if count < 1:
        raise NetlistError(f"line {number}: {name} has m={value}")
    return count


def merge(text):
    """Return the merged netlist text and (MOS before, MOS after, shorted devices left out)."""
    groups = {}
    out = []
    before = shorted = 0
    for number, line in logical_lines(text):
        mos = parse_mos(number, line)
        if mos is None:
            out.append(line)
            continue
        name, nets, model, parameters = mos
        count = count_of(number, name, parameters)
        before += count
        if len(set(nets)) == 1:
            shorted += count
            continue
        nets, parameters = oriented(nets, parameters)
        key = (model, nets, tuple(sorted(parameters.items())))
        if key in groups:
            groups[key][1] += count
            continue
        groups[key] = [len(out), count, name]
        out.append(None)
    for (model, nets, parameters), (index, count, name) in groups.items():
        sizes = " ".join(f"{key}={value}" for key, value in parameters)
        multiplier = f" m={count}" if count > 1 else ""
        out[index] = f"{name} {' '.join(nets)} {model} {sizes}{multiplier}"
    after = len(groups)
    return "\n".join(out) + "\n", (before, after, shorted)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    try:
        with open(source) as handle:
            text = handle.read()
        merged, (before, after, shorted) = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"merge_parallel: {source}: no kit MOS in the netlist", file=sys.stderr)
        return 1
    banner = (f"* generated by layout/merge_parallel.py from {source}: {before} MOS in, "
              f"{after} out, {shorted} with all four terminals on one net left out\n")
    with open(target, "w") as handle:
        handle.write(banner + merged)
    print(f"{target}: {before} MOS merged into {after}, {shorted} shorted left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
