#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sequencer_spice.py  Yosys JSON netlist to a SPICE subcircuit
# -----------------------------------------------------------------------------
"""Usage: sequencer_spice.py NETLIST.json STDCELL.spice [TOP] > TOP.spice

Writes TOP as a .subckt with its ports in declaration order followed by VDDD
and VSS, instancing the kit cells with the pin order of the kit's own SPICE
subcircuits. Prints the MOS count of the result on stderr. Fails on any cell
the kit SPICE does not define and on any unconnected cell pin.
"""

import json
import re
import sys

SUPPLIES = ("VDDD", "VSS")


def kit_cells(path):
    cells = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            name = fields[1]
            cells[name] = {"pins": fields[2:], "devices": 0}
            current = name
        elif fields and line[0] in "XxMm" and current:
            cells[current]["devices"] += 1
        elif fields and fields[0].lower() == ".ends":
            current = None
    return cells


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for bit in port["bits"]:
            names.setdefault(bit, name if len(port["bits"]) == 1 else None)
    ranked = sorted(module["netnames"].items(),
                    key=lambda item: (item[1]["hide_name"], "." in item[0], len(item[0]), item[0]))
    for name, net in ranked:
        for index, bit in enumerate(net["bits"]):
            if names.get(bit) is None:
                label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$"))
    names["0"], names["1"] = SUPPLIES[1], SUPPLIES[0]
    return names


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    top = argv[3] if len(argv) == 4 else "sequencer"
    module = json.load(open(argv[1]))["modules"][top]
    cells = kit_cells(argv[2])
    names = net_names(module)

    ports = list(module["ports"])
    lines = [f".subckt {top} {' '.join(ports + list(SUPPLIES))}"]
    devices = 0
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            sys.exit(f"{top}: cell {name} of type {kind} is not in the kit SPICE")
        nodes = []
        for pin in cells[kind]["pins"]:
            if pin == "VDD":
                nodes.append(SUPPLIES[0])
            elif pin == "VSS":
                nodes.append(SUPPLIES[1])
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                sys.exit(f"{top}: pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
        devices += cells[kind]["devices"]
    lines.append(f".ends {top}")

    print(f"* {top}: {len(module['cells'])} kit cells, {devices} MOS")
    print("\n".join(lines))
    print(f"{top}: {len(module['cells'])} kit cells, {devices} MOS", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv)
