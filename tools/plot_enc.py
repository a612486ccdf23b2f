#!/usr/bin/env python3
"""ENC and its shares at each corner of an enc run: plot_enc.py RUN PICTURE.png"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")
ENC_LIMIT = 4000
ENC_STRETCH = 2500

# figures that bench/enc.sp prints, in the order of the table
SHARES = (
    ("enc_reset_e", "charge frozen at reset release"),
    ("enc_amp_e", "amplification, sampled on the DAC"),
    ("enc_dac_top_switch_e", "of which the DAC top switch"),
    ("enc_sample_gate_e", "of which the sampling gate"),
    ("enc_switch_slow_e", "reset switch's slow noise"),
    ("comparator_e", "comparator and DAC switches at the decisions"),
    ("decision_pins_e", "vcm, vrefp and vrefn at the decisions"),
    ("enc_e", "total"),
)


class EncError(Exception):
    pass


def corner_figures(run, corner):
    """The enc bench's printed figures at one corner, from its ngspice log."""
    path = os.path.join(run, "spec", "enc", corner, "run.log")
    with open(path, errors="replace") as handle:
        text = handle.read()
    figures = {}
    for name in [name for name, _ in SHARES] + ["comparator_uv"]:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not found:
            raise EncError(f"{path}: no {name}, the bench did not finish")
        figures[name] = float(found[-1])
    return figures


def main(run, picture):
    print(f"run folder: {os.path.abspath(run)}")
    table = {corner: corner_figures(run, corner) for corner in CORNERS}

    # the noise table by share, in electrons at the input
    print("| Share | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for name, label in SHARES:
        cells = []
        for corner in CORNERS:
            cell = f"{table[corner][name]:.0f}"
            if name == "comparator_e":
                cell += f" ({table[corner]['comparator_uv']:.1f} uV)"
            cells.append(cell)
        print(f"| {label} | " + " | ".join(cells) + " |")

    figure, axis = plt.subplots(figsize=(7, 4))
    plotted = [(name, label) for name, label in SHARES
               if name not in ("enc_dac_top_switch_e", "enc_sample_gate_e")]
    width = 0.8 / len(plotted)
    for index, (name, label) in enumerate(plotted):
        positions = [corner + (index - (len(plotted) - 1) / 2) * width for corner in range(len(CORNERS))]
        values = [table[corner][name] for corner in CORNERS]
        color = "black" if name == "enc_e" else f"C{index}"
        axis.bar(positions, values, width, label=label, color=color)
        if name == "enc_e":
            for position, value in zip(positions, values):
                axis.text(position, value + 40, f"{value:.0f}", ha="center", fontsize="x-small")
    axis.axhline(ENC_LIMIT, color="C3", linestyle="--", linewidth=1.0, label=f"limit {ENC_LIMIT} e")
    axis.axhline(ENC_STRETCH, color="grey", linestyle=":", linewidth=1.0, label=f"stretch {ENC_STRETCH} e")
    axis.set_xticks(range(len(CORNERS)))
    axis.set_xticklabels(CORNERS)
    axis.set_ylim(0, 5400)
    axis.set_ylabel("ENC (e rms at the input)")
    axis.set_title("ENC by corner and share (.noise estimate, shares add in quadrature)", fontsize="medium")
    axis.legend(loc="upper center", fontsize="x-small", ncol=3)
    axis.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_enc.py RUN PICTURE.png", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (EncError, OSError) as error:
        print(f"plot_enc: {error}", file=sys.stderr)
        sys.exit(1)
