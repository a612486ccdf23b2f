#!/usr/bin/env python3
"""Plot the CSA output and the codes of a channel run, and print the codes."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402


def main(data, picture):
    waveforms = measure.read_waveforms(data)
    decoded = measure.decode_codes(waveforms)
    time_ns = [t * 1e9 for t in measure.column(waveforms, "time")]
    output = measure.column(waveforms, "out")

    # the channel bench converts 0 pC in its first cycle to trim vpre
    for index, (when, code) in enumerate(decoded):
        role = " (trim)" if index == 0 else ""
        print(f"sample at {when * 1e9:7.1f} ns: code {code}{role}")

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    upper.plot(time_ns, output, linewidth=0.8)
    upper.axhline(measure.VREFN, color="grey", linestyle=":", linewidth=0.8)
    upper.axhline(measure.VREFP, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("CSA output (V)")
    upper.set_title("puma-charge channel at typical, 0 pC for the trim, then 4, 0, 2, 6 and 0 pC")
    trim, pulses = decoded[:1], decoded[1:]
    lower.stem([when * 1e9 for when, _ in pulses], [code for _, code in pulses], label="pulses")
    lower.stem([when * 1e9 for when, _ in trim], [code for _, code in trim], linefmt="C1-", markerfmt="C1s", label="trim")
    lower.legend(loc="upper right", fontsize="small")
    lower.set_ylim(0, 1100)
    lower.set_ylabel("code of the sample")
    lower.set_xlabel("time (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    print(f"wrote {picture}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_channel.py CHANNEL.dat PICTURE.png", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except measure.MeasureError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        sys.exit(1)
