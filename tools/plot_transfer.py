#!/usr/bin/env python3
"""Transfer curve and INL of a linearity run: plot_transfer.py RUN PICTURE.png [CORNER]"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import model_bench  # noqa: E402


def read_ramp(path):
    """Charges (pC) and codes of a model ramp."""
    charges, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if len(words) != 2:
                raise model_bench.BenchError(f"{path}:{number}: expected 'charge code'")
            try:
                charges.append(float(words[0]))
                codes.append(int(words[1]))
            except ValueError:
                raise model_bench.BenchError(f"{path}:{number}: not a number") from None
    if len(codes) < 2:
        raise model_bench.BenchError(f"{path}: empty ramp")
    return charges, codes


def main(run, picture, corner):
    path = os.path.join(run, "spec", "linearity", corner, "ramp.dat")
    print(f"run folder: {os.path.abspath(run)}")
    print(f"ramp: {path}")
    charges, codes = read_ramp(path)
    dnl_min, inl_max, _, inl = model_bench.linearity(charges, codes)
    first = model_bench.transitions(charges, codes)
    levels = list(range(codes[0] + 1, codes[-1] + 1))
    points = [first[level] for level in levels]
    print(f"codes {codes[0]} to {codes[-1]}, {len(levels)} transitions")
    print(f"inl_lsb = {inl_max:.4f}")
    print(f"dnl_min_lsb = {dnl_min:.4f}")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5),
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.step(charges, codes, where="post", linewidth=0.8)
    upper.set_ylabel("code")
    upper.set_ylim(0, 1024)
    upper.set_title(f"Model transfer curve at {corner}, 0 to 4 pC", fontsize="medium")

    # INL sits at each transition level, against the best straight line
    lower.plot(points, inl, linewidth=0.6, color="C1")
    # the limit lines are drawn only when the INL comes near them
    span = max(1.25 * inl_max, 0.05)
    if span > 1.0:
        span = 2.0
        for level in (-1.5, 1.5):
            lower.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylim(-span, span)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("charge (pC)")
    lower.text(0.02, 0.08, f"largest |INL| {inl_max:.3f} LSB, limit 1.5 LSB",
               transform=lower.transAxes, fontsize="small")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(0, 4)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: plot_transfer.py RUN PICTURE.png [CORNER]", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "typical"))
    except (model_bench.BenchError, OSError) as error:
        print(f"plot_transfer: {error}", file=sys.stderr)
        sys.exit(1)
