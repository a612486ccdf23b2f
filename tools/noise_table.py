#!/usr/bin/env python3
"""Noise of the CSA core's and the injector's devices in the enc bench, on the schematic."""

import math
import os
import re
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# block instance in the enc bench, its schematic and the prefix of its figures
BLOCKS = {
    "xcsa.xcore": ("spice/puma_csa_core.spice", "csa"),
    "xinjector": ("spice/puma_injector.spice", "injector"),
}

# rows of the table, in the order of the signal path
ROWS = [
    ("input device (XM1)", "xcsa.xcore", "xm1"),
    ("input cascode (XM1C)", "xcsa.xcore", "xm1c"),
    ("folding source (XMF)", "xcsa.xcore", "xmf"),
    ("PMOS cascode (XMCF)", "xcsa.xcore", "xmcf"),
    ("NMOS cascode (XMCL)", "xcsa.xcore", "xmcl"),
    ("load source (XML)", "xcsa.xcore", "xml"),
    ("reset switch (XMR)", "xcsa.xcore", "xmr"),
    ("reset resistor (XRR)", "xcsa.xcore", "xrr"),
    ("reset switch driver", "xcsa.xcore", "xmip xmin xmgp xmgn"),
    ("folding source gate filter (XRPF)", "xcsa.xcore", "xrpf"),
    ("load source gate filter (XRNF)", "xcsa.xcore", "xrnf"),
    ("fold reference filter (XRFRF)", "xcsa.xcore", "xrfrf"),
    ("input cascode gate filter (XRICF)", "xcsa.xcore", "xricf"),
    ("bottom booster reference filter (XRBF)", "xcsa.xcore", "xrbf"),
    ("top booster", "xcsa.xcore", "xmtt xmta xmtb xmtpa xmtpb xmts xmtk"),
    ("bottom booster", "xcsa.xcore", "xmbk1 xmbk2 xmbs1 xmbs2 xmbt xmbn1 xmbn2 xmbp1 xmbp2"),
    ("bias mirrors and reference resistors", "xcsa.xcore",
     "xmnb0 xmnb1 xmpb0 xmnb4 xmpb1 xmpb2 xmnb5 xrfr xrmr xric"),
    ("injector vss switch (XMSG)", "xinjector", "xmsg"),
    ("injector vpre switch (XMSPN, XMSPP)", "xinjector", "xmspn xmspp"),
    ("injector vtest switch (XMSTN, XMSTP)", "xinjector", "xmstn xmstp"),
    ("injector gate logic and delays", "xinjector",
     "xmi1p xmi1n xmi2p xmi2n xmg1 xmg2 xmg3 xmg4 xmg5 xmg6 xmg7 xmg8 "
     "xmp1 xmp2 xmp3 xmp4 xmp5 xmp6 xmt1 xmt2 xmt3 xmt4 xmt5 xmt6 xmt7 xmt8 xdg xdp xdt"),
]

# rows of the bench's own figures
BENCH_ROWS = [
    ("DAC top switch", "enc_dac_top_switch_e"),
    ("sampling gate", "enc_sample_gate_e"),
    ("reset switch's slow noise", "enc_switch_slow_e"),
    ("comparator and DAC switches at the decisions", "comparator_e"),
    ("vcm pin", "enc_vcm_e"),
    ("vrefp pin", "enc_vrefp_e"),
    ("vrefn pin", "enc_vrefn_e"),
    ("vpre pin", "enc_vpre_e"),
    ("vtest pin", "enc_vtest_e"),
]

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rhigh", "rppd")
# cap_cmim holds only a 55 mOhm series resistor, whose noise is left to the other devices
NOISELESS = ("cap_cmim",)


class TableError(Exception):
    pass


def subcircuits(path):
    """{subcircuit: [(instance, model)]} of a schematic, instances in lower case."""
    with open(path) as handle:
        lines = []
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            found[current].append((words[0].lower(), model))
    return found


def noise_sources(path, cell, prefix, circuits):
    """{instance: [(kind, noise name)]} of the devices of cell, kind mos or resistor."""
    sources = {}
    for instance, model in circuits[cell]:
        if model in MOS:
            sources[instance] = [("mos", f"{prefix}.{instance}.n{model}")]
        elif model in RESISTORS:
            sources[instance] = [("resistor", f"{prefix}.{instance}.nr1")]
        elif model in NOISELESS:
            sources[instance] = []
        elif model in circuits:
            inner = noise_sources(path, model, f"{prefix}.{instance}", circuits)
            sources[instance] = [source for parts in inner.values() for source in parts]
        else:
            raise TableError(f"{path}: {instance} is a {model}, which the table can't list")
    return sources


def listed_devices():
    """[(row, figure, kind, noise name)] of every device, each of them in one row."""
    devices = []
    for block, (schematic, short) in BLOCKS.items():
        path = os.path.join(ROOT, schematic)
        circuits = subcircuits(path)
        cell = os.path.splitext(os.path.basename(schematic))[0]
        sources = noise_sources(path, cell, block, circuits)
        rows = {}
        for label, row_block, instances in ROWS:
            if row_block != block:
                continue
            for instance in instances.split():
                if instance not in sources:
                    raise TableError(f"{schematic}: no {instance} in {cell}")
                if instance in rows:
                    raise TableError(f"{instance} of {cell} is in two rows")
                rows[instance] = label
        unlisted = [instance for instance, parts in sources.items() if parts and instance not in rows]
        if unlisted:
            raise TableError(f"{cell}: {' '.join(unlisted)} in no row")
        for instance, label in rows.items():
            for kind, name in sources[instance]:
                figure = short + "_" + name[len(block) + 1:].rsplit(".", 1)[0].replace(".", "_")
                devices.append((label, figure, kind, name))
    return devices


def write_deck(bench, out):
    devices = listed_devices()
    lists = {
        "devices": [name for _, _, kind, name in devices if kind == "mos"],
        "device_names": [figure for _, figure, kind, _ in devices if kind == "mos"],
        "resistors": [name for _, _, kind, name in devices if kind == "resistor"],
        "resistor_names": [figure for _, figure, kind, _ in devices if kind == "resistor"],
    }
    with open(bench) as handle:
        text = handle.read()
    for variable, words in lists.items():
        pattern = re.compile(rf"^set {variable} = \( ", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise TableError(f"{bench}: no single 'set {variable} = ( ' line")
        text = pattern.sub(lambda match: match.group(0) + " ".join(words) + " ", text)
    with open(out, "w") as handle:
        handle.write(text)
    print(f"noise_table: {len(lists['devices'])} devices and {len(lists['resistors'])} resistors in {out}")


def figures(path):
    """Values that the deck printed into its log, the last of each name."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.readlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    values = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def electrons(value):
    return f"{value:.0f}" if value >= 0.5 else "<1"


def table(folder, corners):
    devices = listed_devices()
    labels = list(dict.fromkeys(label for label, _, _, _ in devices))
    columns = {label: [] for label in labels + [label for label, _ in BENCH_ROWS]}
    columns["other devices"] = []
    columns["total"] = []
    for corner in corners:
        # signoff sim shortens its line of figures, so they are read from the log
        values = figures(os.path.join(folder, corner, "spec", "enc", corner, "run.log"))
        needed = [f"enc_{figure}_e" for _, figure, _, _ in devices] + [name for _, name in BENCH_ROWS]
        missing = [name for name in needed + ["enc_e"] if name not in values]
        if missing:
            raise TableError(f"{corner}: no {' '.join(missing[:5])}")
        squares = {label: 0.0 for label in labels}
        for label, figure, _, _ in devices:
            squares[label] += values[f"enc_{figure}_e"] ** 2
        for label, name in BENCH_ROWS:
            squares[label] = values[name] ** 2
        rest = values["enc_e"] ** 2 - sum(squares.values())
        if rest < -1e-6 * values["enc_e"] ** 2:
            raise TableError(f"{corner}: the rows add up to more than enc_e")
        for label, square in squares.items():
            columns[label].append(electrons(math.sqrt(square)))
        columns["other devices"].append(electrons(math.sqrt(max(rest, 0.0))))
        columns["total"].append(electrons(values["enc_e"]))
    lines = ["| Source | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, cells in columns.items():
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    try:
        if len(sys.argv) == 4 and sys.argv[1] == "deck":
            write_deck(sys.argv[2], sys.argv[3])
        elif len(sys.argv) > 3 and sys.argv[1] == "table":
            print(table(sys.argv[2], sys.argv[3:]))
        else:
            raise TableError("usage: noise_table.py deck BENCH OUT | table FOLDER CORNER...")
    except TableError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
