#!/usr/bin/env python3
"""DNL of every code of every mismatch sample of a dnl run: plot_dnl.py RUN PICTURE.png [CORNER]"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402
from plot_transfer import read_ramp  # noqa: E402

DNL_LIMIT = -0.9


def sample_folders(run, corner):
    """Sample folders of the run in sample order; a folder without a ramp fails."""
    pattern = os.path.join(run, "spec", "dnl", f"{corner}_sample_*")
    folders = {}
    for folder in glob.glob(pattern):
        found = re.search(r"_sample_(\d+)$", folder)
        if found:
            folders[int(found.group(1))] = folder
    if not folders:
        raise model_bench.BenchError(f"no sample folders match {pattern}")
    if sorted(folders) != list(range(1, len(folders) + 1)):
        raise model_bench.BenchError(f"samples {sorted(folders)} are not numbered 1 to {len(folders)}")
    missing = [number for number, folder in sorted(folders.items())
               if not os.path.exists(os.path.join(folder, "ramp.dat"))]
    if missing:
        raise model_bench.BenchError(f"no ramp.dat in samples {missing}: the run is not finished")
    return [folders[number] for number in sorted(folders)]


def bench_figure(folder):
    """dnl_min_lsb as the bench printed it, or None."""
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            found = re.findall(r"^dnl_min_lsb = ([-+0-9.eE]+)", handle.read(), re.MULTILINE)
    except OSError:
        return None
    return float(found[-1]) if found else None


def main(run, picture, corner):
    print(f"run folder: {os.path.abspath(run)}")
    folders = sample_folders(run, corner)
    everything = []
    lowest = []
    print("sample  codes     dnl_min_lsb  bench")
    for folder in folders:
        charges, codes = read_ramp(os.path.join(folder, "ramp.dat"))
        dnl_min, _, dnl, _ = model_bench.linearity(charges, codes)
        everything += dnl
        lowest.append(dnl_min)
        printed = bench_figure(folder)
        check = "-" if printed is None else f"{printed:.4f}"
        if printed is not None and abs(printed - dnl_min) > 1e-3:
            raise model_bench.BenchError(f"{folder}: {dnl_min:.4f} here, {printed} in the bench's log")
        number = folder.rsplit("_", 1)[1]
        print(f"{number:>6}  {codes[0]:>3}-{codes[-1]:<4}  {dnl_min:11.4f}  {check}")
    worst = min(lowest)
    print(f"{len(folders)} samples, {len(everything)} codes, lowest DNL {worst:.4f} LSB "
          f"(sample {folders[lowest.index(worst)].rsplit('_', 1)[1]}), limit above {DNL_LIMIT}")

    figure, axis = plt.subplots(figsize=(7, 4))
    # the ramp steps by 1/32 LSB, so DNL comes in those steps and the bins follow them
    quantum = 1 / model_bench.CHARGE_STEPS_PER_LSB
    low = int((min(min(everything), DNL_LIMIT) - 0.05) / quantum) - 1
    high = int((max(max(everything), 0.1) + 0.05) / quantum) + 1
    bins = [(index + 0.5) * quantum for index in range(low, high + 1)]
    axis.hist(everything, bins=bins, color="C0")
    axis.axvline(DNL_LIMIT, color="C3", linestyle="--", linewidth=1.0, label=f"limit {DNL_LIMIT} LSB")
    axis.set_yscale("log")
    axis.set_xlabel("DNL (LSB)")
    axis.set_ylabel("codes")
    axis.set_title(f"Model DNL at {corner}, every code of {len(folders)} mismatch samples, "
                   f"lowest {worst:.3f} LSB", fontsize="medium")
    axis.legend(loc="upper left", fontsize="small")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: plot_dnl.py RUN PICTURE.png [CORNER]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "slow_cold"))
    except (model_bench.BenchError, OSError) as error:
        print(f"plot_dnl: {error}", file=sys.stderr)
        sys.exit(1)
