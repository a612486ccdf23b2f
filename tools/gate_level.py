#!/usr/bin/env python3
"""Inputs of the gate-level simulation of the routed logic in Icarus."""

import re
import sys

PORTS = ("csa_rst", "dac_trk", "cmp_strobe")
OUTPUT_PINS = ("X", "Y", "Q", "L_HI", "L_LO")


def fail(message):
    raise SystemExit(f"gate_level: {message}")


# Netlist

def read_netlist(path):
    text = open(path).read()
    cells = {}
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
    for match in pattern.finditer(text):
        cell, name, body = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\(\s*(\\\S+|[^()\s]+)\s*\)", body):
            pins[pin] = net
        cells[name] = (cell, pins)
    if not cells:
        fail(f"no kit cell in {path}")
    vectors = set(re.findall(r"^\s*output\s+\[\d+:\d+\]\s+(\w+);", text, re.M))
    return cells, vectors


def drivers_of(cells):
    drivers = {}
    for name, (cell, pins) in cells.items():
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = name
    return drivers


def is_register(cell):
    return cell.startswith("sg13g2_df") or cell.startswith("sg13g2_dl")


def hierarchical(name, pin=None):
    # escaped identifiers need the trailing space before the next dot
    text = f"dut.{name} " if name.startswith("\\") else f"dut.{name}"
    return f"{text}.{pin}" if pin else text


# Cell models
#
# Icarus stops on the kit's `ifnone` in front of an edge-sensitive path
# ("sorry: ifnone with an edge-sensitive path is not supported"). In the
# combinational cells each edge and condition of a path only repeats the
# same input and output, and the SDF of OpenSTA gives every pair a plain
# IOPATH, so those paths become one plain path a pair. The scan flops lose
# their `ifnone` paths, and the other sequential cells are kept.

def cells(source, target):
    text = open(source).read()
    count = 0

    def rewrite(match):
        nonlocal count
        block = match.group(1)
        if re.search(r"\$\w+\s*\(", block):
            return "specify" + re.sub(r"\bifnone\s*\([^;]*;\s*", "", block) + "endspecify"
        if not re.search(r"\bifnone\b|\bif\s*\(", block):
            return match.group(0)
        pairs = []
        for source_pin, target_pin in re.findall(
                r"\(\s*(?:posedge|negedge)?\s*(\w+)\s*=>\s*\(\s*(\w+)\s*:", block):
            if (source_pin, target_pin) not in pairs:
                pairs.append((source_pin, target_pin))
        if not pairs:
            fail("a conditional specify block with no path")
        count += 1
        lines = "".join(f"\t\t({a} => {b}) = (0.0, 0.0);\n" for a, b in pairs)
        return f"specify\n{lines}\tendspecify"

    text = re.sub(r"specify(.*?)endspecify", rewrite, text, flags=re.S)
    if "ifnone" in text:
        fail("ifnone left in the cell models")
    if not count:
        fail(f"no specify block rewritten in {source}")
    with open(target, "w") as handle:
        handle.write(text)
    print(f"cells: {count} combinational cells with plain paths")


# SDF
#
# Icarus skips COND entries and TIMINGCHECK blocks with a warning, and it
# cannot put an INTERCONNECT delay on a net that is also a bit of an output
# vector (code, dac_bit), where vvp reports "Could not insert intermodpath".
# Those entries are removed here, after checking that each COND path has a
# plain IOPATH beside it, so that the simulation can fail on any SDF message.

def split_cells(text):
    start = text.index("(CELL")
    header = text[:start]
    blocks = []
    depth = 0
    begin = None
    for index in range(start, len(text)):
        char = text[index]
        if char == "(":
            if depth == 0:
                begin = index
            depth += 1
        elif char == ")":
            depth -= 1
            if depth == 0:
                blocks.append(text[begin:index + 1])
            if depth < 0:
                break
    return header, blocks


def remove_group(block, keyword):
    removed = []
    while True:
        start = block.find(f"({keyword}")
        if start < 0:
            return block, removed
        depth = 0
        for index in range(start, len(block)):
            if block[index] == "(":
                depth += 1
            elif block[index] == ")":
                depth -= 1
                if depth == 0:
                    break
        removed.append(block[start:index + 1])
        block = block[:start] + block[index + 1:].lstrip(" ").lstrip("\n")


def sdf(netlist, source, target):
    cells_found, vectors = read_netlist(netlist)
    text = open(source).read()
    header, blocks = split_cells(text)
    if not blocks:
        fail(f"no CELL in {source}")

    # pins that drive a bit of an output vector
    vector_drivers = set()
    for name, (cell, pins) in cells_found.items():
        for pin, net in pins.items():
            bit = re.match(r"(\w+)\[\d+\]$", net)
            if pin in OUTPUT_PINS and bit and bit.group(1) in vectors:
                vector_drivers.add(f"{name.lstrip(chr(92))}/{pin}")

    conditions = 0
    checks = 0
    dropped = []
    out = []
    for block in blocks:
        block, removed = remove_group(block, "TIMINGCHECK")
        checks += len(removed)
        block, removed = remove_group(block, "COND")
        plain = set(re.findall(r"\(IOPATH\s+(\S+)\s+(\S+)\s", block))
        for entry in removed:
            path = re.search(r"\(IOPATH\s+(\S+)\s+(\S+)\s", entry)
            if not path or path.groups() not in plain:
                fail(f"COND path without a plain IOPATH: {' '.join(entry.split())}")
        conditions += len(removed)
        kept = []
        for line in block.split("\n"):
            wire = re.match(r"\s*\(INTERCONNECT\s+(\S+)\s+(\S+)\s+(.*)\)\s*$", line)
            if wire:
                source_pin = wire.group(1).replace("\\", "")
                if source_pin in vector_drivers and "/" in wire.group(2):
                    values = [float(v) for v in re.findall(r"[\d.]+(?=[:)])", wire.group(3))]
                    dropped.append(max(values))
                    continue
            kept.append(line)
        out.append("\n".join(kept))
    with open(target, "w") as handle:
        handle.write(header + "\n ".join(out) + "\n)\n")
    worst = max(dropped) if dropped else 0.0
    print(f"sdf: {len(blocks)} cells, {conditions} COND paths and {checks} TIMINGCHECK blocks removed, "
          f"{len(dropped)} wires from vector outputs removed (at most {worst * 1000:.1f} ps)")


# Probes
#
# For each gate between the registers or clk and csa_rst, dac_trk and
# cmp_strobe, the testbench evaluates the gate's function on its input pins
# at zero delay. Icarus's path delays are inertial and swallow a pulse that
# is shorter than the gate's delay, so the ports alone would hide a hazard.

def liberty_functions(path):
    functions = {}
    cell = None
    pin = None
    for line in open(path):
        found = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if found:
            cell = found.group(1)
            continue
        found = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r"\s*function\s*:\s*\"(.*)\"\s*;", line)
        if found and cell and pin:
            functions[(cell, pin)] = found.group(1)
    if not functions:
        fail(f"no cell function in {path}")
    return functions


def probes(netlist, liberty, target):
    cells_found, _ = read_netlist(netlist)
    drivers = drivers_of(cells_found)
    functions = liberty_functions(liberty)

    # whether a net is reached from clk through combinational cells
    def from_clock(net, seen=()):
        if net == "clk":
            return True
        name = drivers.get(net)
        if name is None or name in seen:
            return False
        cell, pins = cells_found[name]
        if is_register(cell):
            return False
        return any(from_clock(n, seen + (name,)) for p, n in pins.items() if p not in OUTPUT_PINS)

    lines = []
    gates = []
    for port in PORTS:
        stack = [port]
        while stack:
            net = stack.pop()
            name = drivers.get(net)
            if name is None:
                continue
            cell, pins = cells_found[name]
            if is_register(cell):
                continue
            inputs = [p for p in pins if p not in OUTPUT_PINS]
            stack.extend(pins[p] for p in inputs)
            if len(inputs) < 2 or any(name == g[1] for g in gates):
                continue
            output = [p for p in pins if p in OUTPUT_PINS][0]
            function = functions.get((cell, output))
            if function is None:
                fail(f"no function of {cell} {output} in {liberty}")
            expression = function.replace("!", "~").replace("*", " & ").replace("+", " | ")
            expression = re.sub(r"\b([A-Z]\w*)\b",
                                lambda m: hierarchical(name, m.group(1)) if m.group(1) in pins
                                else fail(f"pin {m.group(1)} of {cell} not connected"), expression)
            clock_pins = [p for p in inputs if from_clock(pins[p])]
            data_pins = [p for p in inputs if p not in clock_pins]
            if not clock_pins:
                fail(f"{name} ({cell}) on the way to {port} has no input from clk")
            gates.append((port, name, cell, expression, clock_pins, data_pins))
    if len({g[0] for g in gates}) != len(PORTS):
        fail("no gate with clk found in front of every gated port")

    for index, (port, name, cell, expression, clock_pins, data_pins) in enumerate(gates):
        lines.append(f"// {port}: {name.lstrip(chr(92))} ({cell})")
        lines.append(f"wire gate_ideal_{index} = {expression};")
        clock = " or ".join(hierarchical(name, p) for p in clock_pins)
        data = " or ".join(hierarchical(name, p) for p in data_pins)
        lines.append(f"always @({clock}) gate_clock_change({index});")
        if data:
            lines.append(f"always @({data}) gate_data_change({index});")
        lines.append(f"always @(gate_ideal_{index}) gate_ideal_change({index}, gate_ideal_{index});")
        lines.append("")
    names = [f"localparam int GATES = {len(gates)};", "",
             "function automatic string gate_name(input int index);", "    case (index)"]
    for index, gate in enumerate(gates):
        names.append(f'        {index}: return "{gate[0]} {gate[1].lstrip(chr(92))}";')
    names += ['        default: return "";', "    endcase", "endfunction", ""]
    lines = names + lines
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"probes: {len(gates)} gates in front of {', '.join(PORTS)}")


if __name__ == "__main__":
    commands = {"cells": (cells, 2), "sdf": (sdf, 3), "probes": (probes, 3)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != commands[sys.argv[1]][1] + 2:
        raise SystemExit("usage: gate_level.py cells KIT_VERILOG OUT | sdf NETLIST SDF OUT | probes NETLIST LIBERTY OUT")
    commands[sys.argv[1]][0](*sys.argv[2:])
