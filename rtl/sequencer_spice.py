#!/usr/bin/env python3
"""Write the synthesised sequencer as a SPICE subcircuit of kit cells."""

import json
import re
import sys

TOP = "reslume_sequencer"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


def read_kit(path):
    """Return each kit subcircuit's port list and text, by name."""
    ports, bodies = {}, {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            header = line.split()
            body = [line]
            index += 1
            while lines[index].startswith("+"):
                header += lines[index][1:].split()
                body.append(lines[index])
                index += 1
            while not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            body.append(lines[index])
            name = header[1]
            ports[name] = [word for word in header[2:] if "=" not in word]
            bodies[name] = "\n".join(body)
        index += 1
    return ports, bodies


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def main(json_path, kit_path, out_path):
    module = json.load(open(json_path))["modules"][TOP]
    kit_ports, kit_bodies = read_kit(kit_path)

    # net names: ports first, then the public wires, then the rest
    names = {"0": "vss", "1": "vdd"}
    port_order = list(module["ports"])
    for port in port_order:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            sys.exit(f"port {port} is not a single bit")
        if str(bits[0]) in names:
            sys.exit(f"port {port} shares net {names[str(bits[0])]}; it needs a driver cell")
        names[str(bits[0])] = port
    wires = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for wire, info in wires:
        for offset, bit in enumerate(info["bits"]):
            if str(bit) in names:
                continue
            if info.get("hide_name", 0):
                names[str(bit)] = f"net{len(names)}"
            else:
                suffix = f"_{offset}" if len(info["bits"]) > 1 else ""
                names[str(bit)] = spice_name(wire) + suffix

    instances, used = [], []
    for number, (cell, info) in enumerate(sorted(module["cells"].items())):
        kind = info["type"]
        if kind not in kit_ports:
            sys.exit(f"cell {cell} of type {kind} is not in {kit_path}")
        nets = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in info["connections"]:
                nets.append(names[str(info["connections"][pin][0])])
            else:
                sys.exit(f"pin {pin} of {cell} ({kind}) is unconnected")
        instances.append(f"x{number} {' '.join(nets)} {kind}")
        if kind not in used:
            used.append(kind)

    ports = " ".join(port_order + ["vdd", "vss"])
    text = ["* Generated from rtl/reslume_sequencer.sv by rtl/sequencer_synth.tcl (Yosys) "
            "and rtl/sequencer_spice.py, do not edit",
            f".subckt {TOP} {ports}"] + instances + [".ends", "", "* kit cells, copied from " + kit_path]
    text += [kit_bodies[kind] for kind in sorted(used)]
    open(out_path, "w").write("\n".join(text) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: sequencer_spice.py NETLIST.json KIT.spice OUT.spice")
    main(*sys.argv[1:])
