#!/usr/bin/env python3
"""Write the Yosys netlist of puma_logic as a SPICE subcircuit of SG13G2 kit cells."""

import json
import re
import sys

SUPPLIES = {"VDD": "vddd", "VSS": "vss"}


def subckt_ports(path):
    """Port lists of every .subckt in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", open(path).read())
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [w for w in words[2:] if "=" not in w]
    return ports


def spice_pin(name, index, width):
    """SPICE pin of one bit of a Verilog port (dac_bit[9] is d9, code[9] is code9)."""
    if width == 1:
        return name
    return ("d" if name == "dac_bit" else name) + str(index)


def main(netlist_json, kit_spice, cosim_spice, output):
    module = json.load(open(netlist_json))["modules"]["puma_logic"]
    kit = subckt_ports(kit_spice)
    order = subckt_ports(cosim_spice)["puma_logic"]

    # Net names, ports first
    names = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in zip(range(width), port["bits"]):
            names[bit] = spice_pin(name, index, width)
    missing = [pin for pin in order if pin not in names.values() and pin not in SUPPLIES.values()]
    if missing:
        sys.exit(f"ports missing from the netlist: {' '.join(missing)}")

    def net(bit):
        if isinstance(bit, str):
            sys.exit(f"constant {bit} left in the netlist: map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines = ["* puma_logic as SG13G2 standard cells, written by tools/cells_netlist.py from the Yosys netlist",
             "", ".subckt puma_logic " + " ".join(order)]
    for index, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{kind} has no SPICE subcircuit in {kit_spice}")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                pins.append(net(cell["connections"][pin][0]))
            else:
                sys.exit(f"{kind} pin {pin} is not connected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    lines += [".ends", ""]
    open(output, "w").write("\n".join(lines))


if __name__ == "__main__":
    main(*sys.argv[1:])
