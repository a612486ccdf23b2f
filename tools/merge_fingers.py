#!/usr/bin/env python3
"""Merge the fingers that Magic extracts as separate MOS devices into one device each."""

import argparse
import re
import sys

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$")
JUNCTIONS = ("as", "ad", "ps", "pd")
OTHER_SIDE = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
UNIT = {"w": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?", re.IGNORECASE)


def value(text):
    """A SPICE number such as 10.38u or 4.5322p."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def spice_number(number, unit):
    return f"{number / SCALE[unit]:.8g}{unit}"


def logical_lines(text):
    """Lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {parameter: text}) of a kit MOS instance, else None."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or not MOS_MODEL.match(nodes[-1]):
        return None
    if len(nodes) != 5:
        raise ValueError(f"MOS instance without four terminals: {line}")
    parameters = {}
    for word in words[1 + len(nodes):]:
        if "=" not in word:
            raise ValueError(f"node after a parameter: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"MOS instance without {key}: {line}")
    for key in ("m", "ng"):
        if value(parameters.get(key, "1")) != 1:
            raise ValueError(f"MOS instance with {key} other than 1: {line}")
    return (words[0], nodes[0], nodes[1], nodes[2], nodes[3], nodes[4], parameters)


def merged_device(fingers, multiplier):
    """The instance line that replaces a group of parallel fingers."""
    name, _, gate, _, bulk, model, parameters = fingers[0]

    # Magic alternates drain and source from finger to finger, so the source is
    # taken as the net on the bulk, else the one of most fingers
    orientations = [(finger[1], finger[3]) for finger in fingers]
    candidates = [orientations[0], orientations[0][::-1]]
    drain, source = max(candidates, key=lambda pair: (pair[1] == bulk, orientations.count(pair), pair == orientations[0]))

    # junction areas and perimeters follow their nets
    totals = dict.fromkeys(JUNCTIONS, 0.0)
    for finger in fingers:
        flipped = (finger[1], finger[3]) != (drain, source)
        for key in JUNCTIONS:
            side = OTHER_SIDE[key] if flipped else key
            if side in finger[6]:
                totals[key] += value(finger[6][side])

    count = len(fingers)
    merged = dict(parameters)
    if multiplier:
        for key in JUNCTIONS:
            if key in parameters:
                merged[key] = spice_number(totals[key] / count, UNIT[key])
        merged["m"] = str(count)
    else:
        merged["w"] = spice_number(value(parameters["w"]) * count, "u")
        for key in JUNCTIONS:
            if key in parameters:
                merged[key] = spice_number(totals[key], UNIT[key])
        merged["ng"] = str(count)
    words = [name, drain, gate, source, bulk, model] + [f"{key}={text}" for key, text in merged.items()]
    return " ".join(words)


def merge(text, multiplier=False):
    """The netlist with parallel fingers merged, and (fingers read, devices written)."""
    lines = logical_lines(text)

    # fingers grouped by model, nets with drain and source unordered, and every
    # parameter but the junction terms, so a group's fingers are exactly alike
    groups = {}
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            continue
        _, drain, gate, source, bulk, model, parameters = device
        alike = tuple(sorted((key, text) for key, text in parameters.items() if key not in JUNCTIONS))
        key = (model, frozenset((drain, source)), gate, bulk, alike)
        groups.setdefault(key, []).append((index, device))

    # one device per group, in the place of its first finger
    replaced = {}
    dropped = set()
    for members in groups.values():
        replaced[members[0][0]] = merged_device([device for _, device in members], multiplier)
        dropped.update(index for index, _ in members[1:])

    output = [replaced.get(index, line) for index, line in enumerate(lines) if index not in dropped]
    return "\n".join(output) + "\n", sum(len(members) for members in groups.values()), len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's netlist, as signoff extract writes it")
    parser.add_argument("output")
    parser.add_argument("--multiplier", action="store_true",
                        help="write each device as one finger with m = fingers, instead of w = total width and ng = fingers")
    arguments = parser.parse_args()

    text = open(arguments.extracted).read()
    merged, fingers, devices = merge(text, arguments.multiplier)
    if fingers == 0:
        sys.exit(f"merge_fingers: no MOS devices in {arguments.extracted}")

    # Mark the file as generated, ahead of Magic's own header line.
    header = f"* generated by tools/merge_fingers.py from {arguments.extracted}: {fingers} MOS fingers merged into {devices} devices\n"
    with open(arguments.output, "w") as handle:
        handle.write(header + merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {arguments.output}")


if __name__ == "__main__":
    main()
