#!/usr/bin/env python3
"""DNL of every code of every mismatch sample of a dnl run: plot_dnl.py RUN PICTURE.png [CORNER] [--partial]"""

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
    """Sample folders of the run in sample order."""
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
    return [(number, folders[number]) for number in sorted(folders)]


def bench_figure(folder):
    """dnl_min_lsb as the bench printed it, or None."""
    try:
        with open(os.path.join(folder, "command.log")) as handle:
            found = re.findall(r"^dnl_min_lsb = ([-+0-9.eE]+)", handle.read(), re.MULTILINE)
    except OSError:
        return None
    return float(found[-1]) if found else None


def sample_dnl(folder):
    """(first code, last code, lowest DNL, DNL of every code) of one sample."""
    path = os.path.join(folder, "ramp.dat")
    if not os.path.exists(path):
        raise model_bench.BenchError("no ramp.dat, the sample is not finished")
    charges, codes = read_ramp(path)
    dnl_min, _, dnl, _ = model_bench.linearity(charges, codes)
    printed = bench_figure(folder)
    if printed is not None and abs(printed - dnl_min) > 1e-3:
        raise model_bench.BenchError(f"{folder}: {dnl_min:.4f} here, {printed} in the bench's log")
    return codes[0], codes[-1], dnl_min, dnl


def main(run, picture, corner, partial=False):
    print(f"run folder: {os.path.abspath(run)}")
    folders = sample_folders(run, corner)
    everything = []
    lowest = {}
    void = {}
    print("sample  codes     dnl_min_lsb")
    for number, folder in folders:
        try:
            first, last, dnl_min, dnl = sample_dnl(folder)
        except model_bench.BenchError as error:
            # a sample without a value is plotted around only when asked for
            if not partial:
                raise model_bench.BenchError(f"sample {number}: {error}") from None
            void[number] = str(error)
            print(f"{number:>6}  no value: {error}")
            continue
        everything += dnl
        lowest[number] = dnl_min
        print(f"{number:>6}  {first:>3}-{last:<4}  {dnl_min:11.4f}")
    if not lowest:
        raise model_bench.BenchError("no sample gave a value")
    worst = min(lowest, key=lowest.get)
    print(f"{len(lowest)} of {len(folders)} samples, {len(everything)} codes, lowest DNL "
          f"{lowest[worst]:.4f} LSB (sample {worst}), limit above {DNL_LIMIT}")
    if void:
        print(f"no value from samples {', '.join(str(number) for number in void)}")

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
    title = f"Model DNL at {corner}, every code of {len(lowest)} mismatch samples, lowest {lowest[worst]:.3f} LSB"
    if void:
        title += f"\n{len(void)} of {len(folders)} samples gave no value (sample {', '.join(map(str, void))})"
    axis.set_title(title, fontsize="medium")
    axis.legend(loc="upper left", fontsize="small")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--partial"]
    if len(arguments) not in (2, 3):
        print("usage: plot_dnl.py RUN PICTURE.png [CORNER] [--partial]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(arguments[0], arguments[1], arguments[2] if len(arguments) == 3 else "slow_cold",
                      partial="--partial" in sys.argv[1:]))
    except (model_bench.BenchError, OSError) as error:
        print(f"plot_dnl: {error}", file=sys.stderr)
        sys.exit(1)
