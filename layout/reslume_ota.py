"""Layout of reslume_ota, the first-integrator OTA with its CMFB, as used for OTA1."""
import os
import sys

import klayout.db as db

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [TECH, os.path.join(TECH, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("reslume_ota")
LAYER = {name: layout.layer(*number) for name, number in {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25), "Activ": (1, 0), "nBuLay": (32, 0), "Metal4": (50, 0)}.items()}

TRACK = 0.7      # channel pitch on Metal2, 0.3 um lines
BUS = 0.8        # bus pitch on Metal3, 0.3 um lines
HALF = 0.15


def box(layer, x0, y0, x1, y1):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def pcell(name, params, x, y, rotation=0):
    """Place a kit PCell with the lower left corner of its box at (x, y)."""
    cell = layout.create_cell(name, "SG13_dev", params)
    bbox = cell.dbbox().transformed(db.DTrans(rotation, False, 0, 0))
    trans = db.DTrans(rotation, False, x - bbox.left, y - bbox.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes(cell, trans, layer):
    found = {(b.left, b.bottom, b.right, b.top) for b in
             (s.dbox.transformed(trans) for s in cell.shapes(LAYER[layer]).each() if s.is_box())}
    return [db.DBox(*b) for b in sorted(found)]


VIAS = {}


STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def via(bottom, top_layer, x, y):
    """A kit via stack, with pads on the levels it passes for their minimum area."""
    if bottom in STACK and top_layer in STACK:
        for level in STACK[STACK.index(bottom) + 1:STACK.index(top_layer)]:
            box(level, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    if (bottom, top_layer) not in VIAS:
        VIAS[bottom, top_layer] = layout.create_cell(
            "via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": 1, "vn_rows": 1})
    cell = VIAS[bottom, top_layer]
    centre = cell.dbbox().center()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - centre.x, y - centre.y)))


# buses on Metal3 at the left edge, one for every net that leaves a row. VDD runs between X1
# and X2, and each first-stage output runs beside the output it drives, so that their coupling
# adds to the Miller capacitor and not across the pair.
NETS = ["outp", "x1", "vdd", "x2", "outn", "vss", "nb", "tail", "vctrl", "ib", "xr", "tsp", "tsn", "bcm",
        "vrefp", "vrefn", "phi1", "phi1b", "phi2", "phi2b", "preset", "zero", "en", "inp", "inn"]
PORTS = ["inp", "inn", "outp", "outn", "ib", "vrefp", "vrefn", "phi1", "phi1b", "phi2", "phi2b",
         "preset", "zero", "en", "vdd", "vss"]
PROBES = ["nb", "vctrl", "x1", "x2", "tail"]
BUS_X = {net: 0.5 + index * BUS for index, net in enumerate(NETS)}
LEFT = BUS_X[NETS[-1]] + 4.0


SPAN = {net: [] for net in NETS}


def to_bus(net, x, y, layer="Metal2"):
    box(layer, BUS_X[net] - HALF, y - HALF, x, y + HALF)
    via(layer, "Metal3", BUS_X[net], y)
    SPAN[net].append(y)


class Row:
    """Devices with their S/D channel and a tap strip below, and their gate channel above.

    Each channel is ordered as a mirror image about its centre: outp and outn, x1 and x2, tsp and
    tsn have the same kind of neighbour, a common-mode node between them or a quiet one beside
    them, or a VSS shield track. With outn alone beside the tail, tsp and vctrl, and x2 alone
    beside phi1, the output swing and the phase edges put a common-mode charge on the inputs each
    cycle; bcm beside tsn alone would unbalance the 100 fF sample capacitors.
    """

    def __init__(self, floor, rail, drains, gates, height):
        y = floor + 0.9 + len(drains) * TRACK + 1.0
        self.y, self.tap, self.rail, self.right = y, floor, rail, LEFT + 1.0
        self.drain = {net: y - 1.0 - index * TRACK for index, net in enumerate(drains)}
        self.gate = {net: y + height + 1.4 + index * TRACK for index, net in enumerate(gates)}
        self.top = y + height + 1.4 + len(gates) * TRACK

    def mos(self, kind, l, ws, stripes, gates, gap=1.0):
        x = self.right + gap
        cell, trans = pcell(kind, {"w": f"{ws * len(gates):.3f}u", "l": f"{l}u", "ng": len(gates)}, x, self.y)
        metal = [b for b in shapes(cell, trans, "Metal1") if abs(b.height() - ws) < 1e-3]
        fingers = shapes(cell, trans, "GatPoly")
        assert len(metal) == len(stripes) and len(fingers) == len(gates)
        base = metal[0].bottom

        for stripe, net in zip(metal, stripes):
            if net == self.rail:
                box("Metal1", stripe.left, base, stripe.right, self.tap + 0.5)
            else:
                box("Metal1", stripe.left, base, stripe.right, self.drain[net] - 0.1)
                via("Metal1", "Metal2", stripe.center().x, self.drain[net])

        # gate straps of at most two fingers, each a poly bar with a contact on every finger and a
        # Metal1 stub up to the channel. Magic 8.3 crashes on a longer strap beside a dummy.
        start = 0
        while start < len(gates):
            end = start
            if start + 1 < len(gates) and gates[start + 1] == gates[start]:
                end += 1
            x0, x1 = fingers[start].left, fingers[end].right
            if x1 - x0 < 0.3:
                x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
            bar = base + ws + 0.15
            box("GatPoly", x0, bar, x1, bar + 0.33)
            for finger in fingers[start:end + 1]:
                centre = finger.center().x
                box("Cont", centre - 0.08, bar + 0.1, centre + 0.08, bar + 0.26)
            box("Metal1", x0, bar + 0.1, x1, bar + 0.26)
            stub = fingers[start].center().x
            track = self.gate[gates[start]]
            box("Metal1", stub - 0.1, bar + 0.1, stub + 0.1, track)
            via("Metal1", "Metal2", stub, track)
            start = end + 1
        self.right = cell.dbbox().transformed(trans).right

    def finish(self, tap, right=None):
        right = right or self.right + 1.0
        for net, y in list(self.drain.items()) + list(self.gate.items()):
            to_bus(net, right, y)
        if tap:
            cell, trans = pcell(tap, {"w": f"{right - LEFT + 0.5:.2f}u", "l": "1u"}, LEFT - 0.5, self.tap)
            to_bus(self.rail, LEFT + 1.0, shapes(cell, trans, "Metal1")[0].center().y, "Metal1")


# passives: nulling resistor, Miller capacitors, nulling resistor, from the bottom up
SEGMENTS = 9     # 200 um pieces of rsil in series for the 1800 um of the schematic
PITCH = 1.6
PASSIVE = LEFT + 2.0


def resistor(y, start, downward):
    """Fold the resistor; the start is at the left, the far end at the right, next to its capacitor."""
    heads = []
    for index in range(SEGMENTS):
        row = SEGMENTS - 1 - index if downward else index
        cell, trans = pcell("rsil", {"w": "0.5u", "l": "200u"}, PASSIVE, y + row * PITCH, 1)
        heads.append(shapes(cell, trans, "Metal1"))
    for index in range(SEGMENTS - 1):
        a, b = heads[index][1 - index % 2], heads[index + 1][1 - index % 2]
        box("Metal1", a.left, min(a.bottom, b.bottom), a.right, max(a.top, b.top))
    first, last = heads[0][0], heads[-1][1]
    to_bus(start, first.left, first.center().y, "Metal1")
    stack = last.right + 1.5
    box("Metal1", last.left, last.bottom, stack + 0.15, last.top)
    via("Metal1", "Metal5", stack, last.center().y)
    return stack, last.center().y, y + (SEGMENTS - 1) * PITCH + 0.86


def miller(y, net):
    """Top plate on the high-impedance first-stage output, brought out on TopMetal1 to its bus."""
    cell, trans = pcell("cmim", {"w": "8.11u", "l": "202.8u"}, PASSIVE, y, 1)
    plate = shapes(cell, trans, "Metal5")[0]
    middle = plate.center().y
    box("TopMetal1", BUS_X[net], middle - 0.82, plate.left + 3.0, middle + 0.82)
    via("Metal3", "Metal5", BUS_X[net], middle)
    via("Metal5", "TopMetal1", BUS_X[net], middle)
    SPAN[net].append(middle)
    return plate


stack_n, foot_n, y = resistor(0.0, "outn", False)
plate_n = miller(y + 3.0, "x2")
box("Metal5", stack_n - 0.25, foot_n, stack_n + 0.25, plate_n.bottom + 1.0)
plate_p = miller(plate_n.top + 3.0, "x1")
stack_p, foot_p, y = resistor(plate_p.top + 3.0, "outp", True)
box("Metal5", stack_p - 0.25, foot_p, stack_p + 0.25, plate_p.top - 1.0)

# CMFB hold and sample capacitors, their channel below them
HOLD = [("vctrl", "outp"), ("vctrl", "outn"), ("bcm", "tsp"), ("bcm", "tsn")]
channel = {net: y + 2.5 + index * TRACK for index, net in enumerate(["bcm", "vss", "tsp", "outp", "vctrl", "outn", "tsn"])}
y = max(channel.values()) + 3.5
for index, (top_net, bottom_net) in enumerate(HOLD):
    cell, trans = pcell("cmim", {"w": "8.11u", "l": "8.11u"}, PASSIVE + index * 14.0, y)
    plate = shapes(cell, trans, "Metal5")[0]
    foot = plate.left + 1.5
    box("Metal5", foot - 0.25, channel[bottom_net], foot + 0.25, plate.bottom + 1.0)
    via("Metal2", "Metal5", foot, channel[bottom_net])
    lift = plate.left + 6.0
    box("TopMetal1", lift - 0.82, plate.bottom - 1.2, lift + 0.82, plate.bottom + 2.0)
    via("Metal5", "TopMetal1", lift, plate.bottom - 1.2)
    box("Metal5", lift - 0.25, channel[top_net], lift + 0.25, plate.bottom - 1.2)
    via("Metal2", "Metal5", lift, channel[top_net])
for net, track in channel.items():
    to_bus(net, PASSIVE + 3 * 14.0 + 7.0, track)
y = plate.top + 2.0

# first-stage loads with md and mc, 2-finger units on a shared VSS, dummies at both ends
loads = Row(y, "vss", ["x1", "nb", "x2"], ["nb", "vctrl", "vss"], 0.3)
units = [("x1", "nb"), ("x2", "nb"), ("nb", "nb"), ("x2", "nb"), ("x1", "nb"), ("nb", "vctrl"), ("x1", "nb"), ("x2", "nb")]
stripes, gates = ["vss", "vss"], ["vss"]
for drain, gate in units:
    stripes += [drain, "vss"]
    gates += [gate, gate]
loads.mos("nmos", 8, 0.3, stripes + ["vss"], gates + ["vss"])
loads.finish("ptap1")

# second stage M6 as ABBA, then the CMFB, preset and reset switches
stage = Row(loads.top + 1.5, "vss",
            ["tsp", "outp", "vctrl", "outn", "tsn", "vrefn", "bcm", "nb", "vss", "x1", "xr", "x2"],
            ["preset", "x1", "xr", "x2", "zero", "phi1", "phi1b"], 1.5)
stage.mos("nmos", 3, 1.5, ["outp", "vss", "outn", "vss", "outp"], ["x1", "x2", "x2", "x1"])
stage.mos("nmos", 3, 1.0, ["xr", "vss"], ["xr"])
for l, stripes, gate in [(0.3, ["tsp", "outp"], "phi1"), (0.3, ["tsn", "outn"], "phi1"),
                         (1, ["bcm", "vctrl"], "phi1"), (0.13, ["tsn", "vrefn"], "phi1b"),
                         (1, ["bcm", "nb"], "phi1b"), (1, ["vctrl", "nb"], "preset"),
                         (1, ["x1", "xr"], "preset"), (1, ["x2", "xr"], "preset"), (1, ["x1", "x2"], "zero")]:
    stage.mos("nmos", l, 0.3, stripes, [gate])
stage.finish("ptap1")

# PMOS mirror: M7 both sides interdigitated with the tail, bias input, load bias and the
# preset replica, one finger dummy at each end
well = stage.top + 1.0
mirror = Row(well + 0.5, "vdd", ["vrefp", "tsp", "outp", "tail", "outn", "tsn", "ib", "nb", "xr"],
             ["ib", "vdd", "en", "phi1b", "phi1"], 1.0)
stripes, gates = ["vdd", "vdd"], ["vdd"]
for drain in ["outp", "outn", "tail", "outn", "outp", "ib", "nb", "xr", "tail", "outp", "outn", "tail"]:
    stripes += [drain, "vdd"]
    gates += ["ib", "ib"]
mirror.mos("pmos", 1, 1.0, stripes + ["vdd"], gates + ["vdd"])
for l, stripes, gate in [(0.5, ["ib", "vdd"], "en"), (0.3, ["tsp", "outp"], "phi1b"),
                         (0.3, ["tsn", "outn"], "phi1b"), (0.13, ["tsp", "vrefp"], "phi1")]:
    mirror.mos("pmos", l, 0.3, stripes, [gate])

# input pair: 2-finger units ABBAABBA around shared tail stripes, dummies on the tail
pair = Row(mirror.top + 0.5, None, ["x1", "tail", "x2"], ["inp", "tail", "inn"], 5.0)
stripes, gates = ["tail", "tail"], ["tail"]
for side in "ABBAABBA":
    stripes += ["x1" if side == "A" else "x2", "tail"]
    gates += ["inp" if side == "A" else "inn"] * 2
pair.mos("pmos", 2, 5.0, stripes + ["tail"], gates + ["tail"])

# N-well with its tie ring on VDD
ring = max(mirror.right, pair.right) + 2.0
mirror.finish("ntap1", ring)
pair.finish(None, ring)
ceiling = pair.top + 0.5
pcell("ntap1", {"w": f"{ring - LEFT + 0.5:.2f}u", "l": "1u"}, LEFT - 0.5, ceiling)
# the sides stop short of the top and bottom strips, so that no contacts meet at the corners
for x in (LEFT - 0.5, ring - 1.0):
    pcell("ntap1", {"w": "1u", "l": f"{ceiling - mirror.tap - 2.2:.2f}u"}, x, mirror.tap + 1.6)
    for y0, y1 in ((mirror.tap + 1.0, mirror.tap + 2.1), (ceiling - 0.1, ceiling + 1.0)):
        box("Activ", x + 0.24, y0, x + 1.24, y1)
        box("nBuLay", x, y0, x + 1.48, y1)
    box("Metal1", x + 0.32, mirror.tap + 0.74, x + 1.16, mirror.tap + 2.4)
    box("Metal1", x + 0.32, ceiling - 0.86, x + 1.16, ceiling + 0.74)
box("NWell", LEFT - 1.5, well, ring + 1.5, ceiling + 2.0)
height = ceiling + 3.0

# buses, with port pins at the top edge; an inner net's bus spans only its own rows
for net, x in BUS_X.items():
    low, high = min(SPAN[net] or [height - 2.0]) - HALF, max(SPAN[net] or [height]) + HALF
    if net in PORTS:
        high = height
        box("Metal3.pin", x - HALF, height - 1.0, x + HALF, height)
    box("Metal3", x - HALF, low, x + HALF, high)
    if net in PORTS or net in PROBES:
        top.shapes(LAYER["Metal3.text"]).insert(db.DText(net, db.DTrans(x, high - 0.5)))

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/reslume_ota.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
