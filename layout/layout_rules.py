"""Latch-up tie distance (LU.b) and wide-metal spacing of a GDS, on the SG13G2 layers."""
import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LAYER_FILE = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

TIE_DISTANCE = 20.0

# (layer, wider than, parallel run above, minimum space), in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for level in ["Metal2", "Metal3", "Metal4", "Metal5"]:
    WIDE_RULES += [(level, 0.39, 1.0, 0.24), (level, 10.0, 10.0, 0.6)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]

LAYERS = ["Activ", "pSD", "NWell", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class RuleError(Exception):
    pass


def kit_layers(pdk_root=None):
    """GDS numbers of the drawing layers, from the kit's KLayout layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, LAYER_FILE)
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer file {path}: {error}")
    numbers = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name") or "", properties.findtext("source") or ""
        if name.endswith(".drawing") and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name[:-len(".drawing")]] = (int(layer), int(datatype))
    missing = [name for name in LAYERS if name not in numbers]
    if missing:
        raise RuleError(f"{path} gives no drawing layer for {', '.join(missing)}")
    return numbers


def read_top(path, cell_name=None):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read it as a layout: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def region(layout, cell, numbers, name):
    index = layout.find_layer(*numbers[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    """A 256-gon inside the circle, so that a grown tie never reaches further than the rule."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 256)), round(radius * math.sin(2 * math.pi * k / 256)))
              for k in range(256)]
    return db.Polygon(points)


def latchup(layout, cell, numbers):
    """Count N+ Activ regions outside the N-well with a part beyond 20 um of a contacted substrate tie,
    and give the largest distance from such Activ to its nearest tie."""
    activ = region(layout, cell, numbers, "Activ")
    psd = region(layout, cell, numbers, "pSD")
    nwell = region(layout, cell, numbers, "NWell")
    cont = region(layout, cell, numbers, "Cont")
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged().interacting(cont)
    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), math.inf

    def uncovered(distance):
        return nplus - ties.minkowski_sum(circle(distance / layout.dbu))

    violations = nplus.interacting(uncovered(TIE_DISTANCE)).count()

    # bisection to 1 nm on the distance that covers every N+ part
    reach = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(reach.width(), reach.height()) * layout.dbu
    while high - low > 0.001:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


def wide_spacing(layout, cell, numbers):
    """Count edge pairs closer than a wide-metal rule beside a line wider than its bound over a parallel
    run above its bound, by layer, and give the largest shortfall below the rule."""
    counts = {}
    shortfall = 0.0
    for name, width, run, space in WIDE_RULES:
        metal = region(layout, cell, numbers, name)
        counts.setdefault(name, 0)
        if metal.is_empty():
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        edges = wide.edges() & metal.edges()
        pairs = edges.separation_check(metal.edges(), round(space / layout.dbu), False, db.Metrics.Projection,
                                       None, round(run / layout.dbu) + 1, None)
        seen = set()
        for pair in pairs.each():
            if pair.distance() == 0:
                continue
            key = frozenset(tuple(sorted([(edge.x1, edge.y1), (edge.x2, edge.y2)])) for edge in (pair.first, pair.second))
            if key not in seen:
                seen.add(key)
                shortfall = max(shortfall, space - pair.distance() * layout.dbu)
        counts[name] += len(seen)
    return counts, shortfall


def check_netlist(path, cell_name):
    """The extracted netlist must hold the checked cell, so that the figures are that circuit's."""
    try:
        with open(path) as handle:
            names = [line.split()[1].lower() for line in handle if line.lower().startswith(".subckt") and len(line.split()) > 1]
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}")
    if cell_name.lower() not in names:
        raise RuleError(f"the netlist {path} holds no subcircuit {cell_name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, when the file has more than one top cell")
    parser.add_argument("--netlist", help="extracted netlist that must hold the checked cell")
    args = parser.parse_args(argv)
    try:
        numbers = kit_layers()
        layout, cell = read_top(args.gds, args.cell)
        if args.netlist:
            check_netlist(args.netlist, cell.name)
        lu_count, lu_worst = latchup(layout, cell, numbers)
        wide_counts, wide_shortfall = wide_spacing(layout, cell, numbers)
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    lines = [f"lu_b_violations = {lu_count}"]
    if math.isinf(lu_worst):
        print("layout_rules: N+ Activ but no contacted substrate tie, so no tie distance", file=sys.stderr)
    else:
        lines.append(f"lu_b_worst_um = {lu_worst:.3f}")
    lines.append(f"wide_metal_violations = {sum(wide_counts.values())}")
    lines.append(f"wide_metal_worst_shortfall_um = {wide_shortfall:.3f}")
    lines += [f"wide_{name.lower()}_violations = {count}" for name, count in wide_counts.items()]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
