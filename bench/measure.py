#!/usr/bin/env python3
"""Figures of the converting benches, from the waveforms that their decks write."""

import argparse
import math
import os
import sys

VREFP = 0.80
VREFN = 0.25
LSB = (VREFP - VREFN) / 1024
CF = 9e-12
CODE_MAX = 1023

# ticks from the sample instant (tick 0) to the tick whose edge puts out the code
CODE_TICK = 11


class MeasureError(Exception):
    pass


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return columns


def column(waveforms, name):
    for key in (name, f"v({name})"):
        if key in waveforms:
            return waveforms[key]
    raise MeasureError(f"no column {name}")


def rising_edges(time, values, threshold):
    """Times at which values cross threshold upwards, interpolated."""
    edges = []
    for k in range(1, len(values)):
        if values[k - 1] < threshold <= values[k]:
            fraction = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def falling_edges(time, values, threshold):
    return rising_edges(time, [-value for value in values], -threshold)


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    fraction = (when - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def decode_codes(waveforms, bits=10):
    """Codes taken in the middle of each valid pulse, and the sample instant of each.

    The sample instant is the rising clk edge CODE_TICK edges before the one
    that raised valid.
    """
    time = column(waveforms, "time")
    supply = column(waveforms, "vddd")
    threshold = 0.5 * max(supply)
    if threshold <= 0:
        raise MeasureError("the logic supply is not up")
    valid = column(waveforms, "valid")
    starts = rising_edges(time, valid, threshold)
    ends = falling_edges(time, valid, threshold)
    clock_edges = rising_edges(time, column(waveforms, "clk"), threshold)
    code_bits = [column(waveforms, f"code{bit}") for bit in range(bits)]

    results = []
    for start in starts:
        end = next((edge for edge in ends if edge > start), None)
        if end is None:
            raise MeasureError(f"valid rises at {start:.4g} s and never falls")
        middle = 0.5 * (start + end)
        code = 0
        for bit, values in enumerate(code_bits):
            if value_at(time, values, middle) > threshold:
                code |= 1 << bit
        earlier = [edge for edge in clock_edges if edge <= start]
        if len(earlier) < CODE_TICK + 1:
            raise MeasureError(f"no sample instant before the code at {start:.4g} s")
        results.append((earlier[-1 - CODE_TICK], code))
    if not results:
        raise MeasureError("valid never rises")
    return results


def sampled_codes(waveforms, count, what):
    """Codes and the CSA output at their sample instants, with their figures."""
    decoded = decode_codes(waveforms)
    if len(decoded) != count:
        raise MeasureError(f"{len(decoded)} valid codes for {count} {what}")
    time = column(waveforms, "time")
    output = column(waveforms, "out")
    codes = [code for _, code in decoded]
    sampled = [value_at(time, output, when) for when, _ in decoded]
    figures = {}
    for index, (code, volts) in enumerate(zip(codes, sampled), start=1):
        figures[f"code_{index}"] = code
        figures[f"sample_{index}_v"] = volts
    return codes, sampled, figures


def after_trim(values, trim, what):
    """Indices of the cycles after the leading trim cycles."""
    if trim < 0 or trim >= len(values):
        raise MeasureError(f"{trim} trim cycles leave no {what}")
    return list(range(trim, len(values)))


def pedestal(codes, levels, measured, what):
    """Code of the first zero cycle after the trim."""
    zero = [k for k in measured if levels[k] == 0]
    if not zero:
        raise MeasureError(f"no zero {what} after the trim")
    return zero[0], codes[zero[0]]


def channel_figures(waveforms, charges_pc, trim=0):
    codes, sampled, figures = sampled_codes(waveforms, len(charges_pc), "charges")
    measured = after_trim(charges_pc, trim, "charges")

    zero_index, figures["pedestal_code"] = pedestal(codes, charges_pc, measured, "charge")
    zero = [k for k in measured if charges_pc[k] == 0]
    full = [k for k in measured if charges_pc[k] == 4]
    if not full:
        raise MeasureError("the sequence needs a 4 pC pulse after the trim")
    nominal = 1024 / (CF * (VREFP - VREFN)) * 1e-12
    slope = (codes[full[0]] - codes[zero_index]) / 4
    figures["codes_per_pc"] = slope
    figures["gain_error_pct"] = (slope / nominal - 1) * 100

    # order: codes rise with charge, overload clips at full scale
    order_errors = 0
    ranked = sorted(set(charges_pc[k] for k in measured))
    for lower, higher in zip(ranked, ranked[1:]):
        low_codes = [codes[k] for k in measured if charges_pc[k] == lower]
        high_codes = [codes[k] for k in measured if charges_pc[k] == higher]
        if max(low_codes) >= min(high_codes) and min(high_codes) != CODE_MAX:
            order_errors += 1
    for k in measured:
        if charges_pc[k] > 4 and codes[k] != CODE_MAX:
            order_errors += 1
    figures["order_errors"] = order_errors

    # memory: zero-charge samples after the largest and the full-scale pulse
    after_full = [k for k in zero if k > trim and charges_pc[k - 1] == 4]
    after_over = [k for k in zero if k > trim and charges_pc[k - 1] > 4]
    if after_full and after_over:
        difference = sampled[after_over[0]] - sampled[after_full[0]]
        figures["memory_lsb"] = abs(difference) / LSB
    return figures


def inject_figures(waveforms, vtest_levels, cinj_over_cf, trim=0):
    """The cycles after the trim, taken two by two, each pair a zero and an injecting one.

    Pairs are taken at different start levels, so error_lsb is the error of the
    pair farthest from the ideal, and each pair's error is printed too.
    """
    codes, _, figures = sampled_codes(waveforms, len(vtest_levels), "test levels")
    measured = after_trim(vtest_levels, trim, "test levels")
    _, figures["pedestal_code"] = pedestal(codes, vtest_levels, measured, "test level")
    if len(measured) % 2:
        raise MeasureError(f"{len(measured)} test levels after the trim, not pairs")
    pairs = []
    for first, second in zip(measured[::2], measured[1::2]):
        zero, injected = sorted((first, second), key=lambda k: vtest_levels[k])
        if vtest_levels[zero] != 0 or vtest_levels[injected] <= 0:
            raise MeasureError(f"test levels {vtest_levels[first]} and {vtest_levels[second]} are not a zero and an injecting one")
        pairs.append((zero, injected))
    errors = []
    for number, (zero, injected) in enumerate(pairs, start=1):
        ideal = cinj_over_cf * vtest_levels[injected] / LSB
        error = codes[injected] - codes[zero] - ideal
        if len(pairs) > 1:
            figures[f"error_{number}_lsb"] = error
        errors.append((abs(error), error, ideal))
    _, figures["error_lsb"], figures["ideal_lsb"] = max(errors)
    return figures


def adc_figures(waveforms, inputs_v):
    decoded = decode_codes(waveforms)
    if len(decoded) != len(inputs_v):
        raise MeasureError(f"{len(decoded)} valid codes for {len(inputs_v)} inputs")
    figures = {}
    errors = 0
    for index, (level, (_, code)) in enumerate(zip(inputs_v, decoded), start=1):
        expected = min(CODE_MAX, max(0, math.floor((level - VREFN) / LSB)))
        figures[f"code_{index}"] = code
        figures[f"expected_{index}"] = expected
        if code != expected:
            errors += 1
    figures["code_errors"] = errors
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def numbers(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["channel", "inject", "adc"])
    parser.add_argument("--data", help="wrdata file (default: BENCH.dat in $SIGNOFF_DIR)")
    parser.add_argument("--charges", type=numbers, help="pC of each pulse, in order")
    parser.add_argument("--vtest", type=numbers, help="vtest of each test cycle, in order")
    parser.add_argument("--ratio", type=float, help="drawn Cinj / CF")
    parser.add_argument("--inputs", type=numbers, help="input volts of each conversion")
    parser.add_argument("--trim", type=int, default=0, help="leading cycles that trim vpre and take no part in the figures")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.dat")
    try:
        waveforms = read_waveforms(path)
        if args.bench == "channel":
            if not args.charges:
                raise MeasureError("--charges is needed")
            figures = channel_figures(waveforms, args.charges, args.trim)
        elif args.bench == "inject":
            if not args.vtest or args.ratio is None:
                raise MeasureError("--vtest and --ratio are needed")
            figures = inject_figures(waveforms, args.vtest, args.ratio, args.trim)
        else:
            if not args.inputs:
                raise MeasureError("--inputs is needed")
            figures = adc_figures(waveforms, args.inputs)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
