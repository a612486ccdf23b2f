#!/usr/bin/env python3
"""Channel model benches: block simulations at the run's corner give the model its parameters."""

import contextlib
import math
import os
import re
import shutil
import signal
import subprocess
import sys

ROOT = os.getcwd()
MODEL_IMAGE = os.path.join(ROOT, "build", "model", "puma_model_tb.vvp")
FREQUENCY = 100e3
LSB = 0.55 / 1024
VREFN = 0.25
CHARGE_STEPS_PER_LSB = 32
COARSE_STRIDE = 8
CYCLE_NS = 32 * 9.625

# tester procedure (doc/tester_procedure.rst)
CINJ_OVER_CF = 0.444316
GAIN_LEVELS = (0.5, 1.0)
GAIN_REPEATS = 4
DENSITY_CYCLES = 16384
DENSITY_TOP_V = 1.0

# Time limits of one run, a few times its usual length. The transistor converter and
# channel take 5 to 6 minutes, the rest well under one, and signoff stops the whole
# bench at 30 minutes.
NGSPICE = "ngspice"
VVP = "vvp"
BLOCK_MINUTES = 4
TRANSISTOR_MINUTES = 15
MODEL_MINUTES = 4


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def cells_once(netlist, path):
    """The cell netlist with each subcircuit kept once (cells list shared gates again)."""
    kept = []
    seen = set()
    skipping = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1].lower()
                skipping = name in seen
                seen.add(name)
            if not skipping:
                kept.append(line)
            if words and words[0].lower() == ".ends":
                skipping = False
    with open(path, "w") as handle:
        handle.writelines(kept)


def inlined(path):
    """A project file with its .include lines, relative to the project's root, expanded."""
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
                lines.extend(inlined(words[1]))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def limited(argv, run_dir, log, minutes, name):
    """Runs argv in its own process group, which is killed once the run passes its time limit."""
    with open(log, "w") as handle:
        process = subprocess.Popen(argv, cwd=run_dir, stdin=subprocess.DEVNULL, stdout=handle,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            with contextlib.suppress(ProcessLookupError):
                os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{name}: still running after {minutes:g} minutes, run voided; see {log}") from None


SIM_ARGS = re.compile(r"(sim_args\s*=\s*\[)([^\]]*)(\])", re.IGNORECASE)
QUOTED = re.compile(r'"([^"]*)"')


def linked_images(text, run_dir):
    """The deck with each d_cosim image linked into the run folder under a lower-case name."""
    # ngspice lowercases the quoted sim_args, and Icarus then either hangs on its lock or
    # runs on without the logic, so no path with a capital letter may reach it
    count = 0

    def link(match):
        nonlocal count
        if match[1].startswith("-"):
            return match[0]
        path = match[1] if os.path.isabs(match[1]) else os.path.join(ROOT, match[1])
        if not os.path.isfile(path):
            raise BenchError(f"no co-simulation image {path}: run make first")
        place = os.path.join(run_dir, f"cosim{count}")
        count += 1
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(path, place)
        return f'"./{os.path.basename(place)}"'

    return SIM_ARGS.sub(lambda match: match[1] + QUOTED.sub(link, match[2]) + match[3], text)


def lowercase_safe(text, name):
    """Refuses a deck with a quoted string that ngspice would lowercase on its way to a model."""
    control = False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else "*"
        if word.startswith("*"):
            continue
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control and word not in (".include", ".inc", ".lib"):
            for string in QUOTED.findall(line):
                if string != string.lower():
                    raise BenchError(f'{name}: ngspice lowercases "{string}" and would not find it,'
                                     " keep the file under a lower-case path")


def simulate(run_dir, name, body, env, minutes=None):
    """Runs one deck with the corner's header and cells and returns its log."""
    body = linked_images(body, run_dir)
    lowercase_safe(body, name)
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include {env['SIGNOFF_HEADER']}\n.include cells_once.spice\n")
        handle.write(body)
        handle.write("\n.end\n")
    log = os.path.join(run_dir, name + ".log")
    status = limited([NGSPICE, "-b", deck], run_dir, log, minutes or BLOCK_MINUTES, name)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if status != 0 or re.search(r"^Error|error:|Transient op", text, re.MULTILINE):
        raise BenchError(f"{name}: ngspice failed, see {log}")
    if re.search(r"Unable to open input file|co-simulator \w+ counts: \d+/0\b", text):
        raise BenchError(f"{name}: the co-simulation image did not load, see {log}")
    return text


def printed(text, name):
    """Value of 'name = number' in an ngspice log; the last one wins."""
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"no {name} in the log")
    return float(found[-1])


# CSA and injector: reset level, open-loop curve, capacitances

CSA = """
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
ibias 0 ibias dc 10u
vrst rst 0 @RST@
xcsa in out ibias rst vdda vddd 0 puma_csa
xinjector in vpre 0 pre 0 vddd 0 puma_injector
vvpre vpre 0 0.3 ac @AC@
vplate pre 0 @PLATE@
"""


def csa_parameters(run_dir, env):
    global CSA
    CSA = "".join(inlined("spice/puma_csa.spice")) + CSA
    reset = simulate(run_dir, "csa_reset", CSA.replace("@RST@", "{vddd}").replace("@PLATE@", "0")
                     .replace("@AC@", "0") + """
cpad in 0 40p
.control
set num_threads=1
op
print v(out)
let vbase = v(out)
print vbase
.endc
""", env)
    vbase = printed(reset, "vbase")

    # open loop: the input held by a source, swept across the baseline
    sweep = simulate(run_dir, "csa_curve", CSA.replace("@RST@", "0").replace("@PLATE@", "0")
                     .replace("@AC@", "0") + f"""
vin in 0 {vbase}
.control
set num_threads=1
dc vin {vbase - 0.008} {vbase + 0.008} 8u
wrdata csa_curve.dat v(out)
.endc
""", env)
    del sweep
    curve = []
    with open(os.path.join(run_dir, "csa_curve.dat")) as handle:
        for line in handle:
            values = line.split()
            if len(values) == 2:
                curve.append((float(values[1]), float(values[0])))
    if len(curve) < 100:
        raise BenchError("csa_curve: too few points")
    curve.sort()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    curve = [(vout, vin) for vout, vin in curve if 0.05 < vout < vdd - 0.05]
    if not curve or curve[0][0] > 0.2 or curve[-1][0] < 0.9:
        raise BenchError("csa_curve: the sweep does not cover 0.2 to 0.9 V at the output")
    thinned = []
    for vout, vin in curve:
        if not thinned or vout - thinned[-1][0] >= 0.5e-3:
            thinned.append((vout, vin))

    # capacitances at the baseline: the input and output held, one source at a time in ac
    caps = simulate(run_dir, "csa_caps", CSA.replace("@RST@", "0").replace("@PLATE@", "{vddd}")
                    .replace("@AC@", "1") + f"""
vin in 0 {vbase} ac 1
vout out 0 {vbase} ac 0
.control
set num_threads=1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cin_total = -imag(i(vin)) / (2 * pi * {FREQUENCY})
print cin_total
alter vvpre acmag = 0
ac lin 1 {FREQUENCY} {FREQUENCY}
let cin_gate = -imag(i(vin)) / (2 * pi * {FREQUENCY})
print cin_gate
alter vin acmag = 0
alter vout acmag = 1
ac lin 1 {FREQUENCY} {FREQUENCY}
let cf = imag(i(vin)) / (2 * pi * {FREQUENCY})
print cf
.endc
""", env)
    cin_total = printed(caps, "cin_total")
    cin_gate = printed(caps, "cin_gate")
    cf = printed(caps, "cf")
    # with vpre driven, the input source also carries the charge that Cinj pushes
    cinj = cin_gate - cin_total
    cin = cin_gate - cf
    for name, value, low, high in (("cf", cf, 7e-12, 11e-12), ("cinj", cinj, 3e-12, 5e-12),
                                   ("cin", cin, 0.5e-12, 20e-12)):
        if not low < value < high:
            raise BenchError(f"csa_caps: {name} = {value:g} F is out of reach of the design")
    return {"csa_vbase": vbase, "csa_cf": cf, "csa_cin": cin, "csa_cinj": cinj}, thinned


# DAC: each bit's capacitance to the top plate, with the kit's mismatch

DAC = """
vddd vddd 0 {vddd}
vvrefp vrefp 0 0.80 ac 0
vvrefn vrefn 0 0.25 ac 0
vvcm vcm 0 0.55 ac 0
vbus bus 0 0.5
vtrk trk 0 0
vpark park 0 0
vtopsw topsw 0 {vddd}
""" + "".join(f"vd{i} d{i} 0 0\n" for i in range(10)) + """
xdac bus top vrefp vrefn vcm trk park topsw d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddd 0 puma_dac
vvcmd vcmd 0 0.55 ac 0
xvcmd vcmd 0 puma_dac_vcm_decap
"""


def dac_parameters(run_dir, env):
    control = ["set num_threads=1", "alter vvrefp acmag = 1"]
    for bit in range(10):
        control.append(f"alter vd{bit} dc = {os.environ.get('SIGNOFF_VDDD', '1.2')}")
        control.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        control.append(f"let c{bit} = imag(i(vvcm)) / (2 * pi * {FREQUENCY})")
        control.append(f"print c{bit}")
        control.append(f"alter vd{bit} dc = 0")
    control += ["alter vvrefp acmag = 0", "alter vvrefn acmag = 1",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                f"let call = imag(i(vvcm)) / (2 * pi * {FREQUENCY})", "print call",
                "alter vvrefn acmag = 0", "alter vvcm acmag = 1", "alter vvcmd acmag = 1",
                f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                # less the vcm pin's own decoupling, which a copy beside the DAC gives
                f"let ctop = -imag(i(vvcm) - i(vvcmd)) / (2 * pi * {FREQUENCY})", "print ctop"]
    text = simulate(run_dir, "dac_bits", DAC + ".control\n" + "\n".join(control) + "\n.endc\n", env)
    capacitances = [printed(text, f"c{bit}") for bit in range(10)]
    total = printed(text, "call")
    unit = sum(capacitances) / 1023
    if not 3e-15 < unit < 10e-15 or total <= sum(capacitances):
        raise BenchError("dac_bits: bit capacitances out of reach of the design")
    weights = {bit: capacitances[bit] / unit for bit in range(10)}
    # share of the array in the top plate's capacitance, the comparator's input left out
    attenuation = total / printed(text, "ctop")
    if not 0.5 < attenuation <= 1.0:
        raise BenchError(f"dac_bits: top plate attenuation {attenuation:g} out of reach")
    return weights, (total - sum(capacitances)) / unit, attenuation


# Comparator: trip point against a floating top plate, as in the channel

COMPARATOR = """
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vcm vcmx 0 0.55
rcm vcmx inp 10
vbleed b1 0 0.55
rbleed b1 inn 10meg
vplate plate 0 0.55
xarray inn plate cap_cmim w=65u l=65u
vstrobe strobex 0 pulse(0 {vddd} 2n 0.1n 0.1n 4.7n 9.625n)
rstrobe strobex strobe 100
xcmp inp inn strobe q vdd vddd 0 puma_comparator
xload ql q vddd 0 sg13g2_inv_1
.options reltol=1e-4
.control
set num_threads=1
save v(q)
set lo = -32e-3
set hi = 32e-3
repeat 12
  let x = ($lo + $hi) / 2
  alter vbleed dc = 0.55 + x
  alter vplate dc = 0.55 + x
  tran 0.02n 17n
  meas tran qx find v(q) at=16.5n
  if qx gt 0.5
    set lo = "$&x"
  else
    set hi = "$&x"
  end
end
let trip = ($lo + $hi) / 2
print trip
.endc
"""


def comparator_offset(run_dir, env, attenuation):
    """Trip point of the top plate against vcm, referred to the sample."""
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    trip = printed(simulate(run_dir, "comparator", f".include {cells}\n" + COMPARATOR, env), "trip")
    if abs(trip) > 0.031:
        raise BenchError("comparator: trip point outside the search")
    # cmp keeps a bit while the top plate is below vcm + trip, that is while
    # the sample is above the trial level less trip / attenuation
    return -trip / attenuation


# Converter on transistors: bench/adc.sp with two inputs at each of five codes across
# the range and its stop time moved to match

# Each pair lies a quarter of an LSB inside either edge of the code at the ends, and a
# quarter of an LSB either side of the carries 256, 512 and 768, which are the inputs
# of the code-error row.
ERROR_POINTS = ((32, (0.25, 0.75)), (256, (-0.25, 0.25)), (512, (-0.25, 0.25)),
                (768, (-0.25, 0.25)), (992, (0.25, 0.75)))
ERROR_CODES = tuple(code for code, _ in ERROR_POINTS)
CARRIES = (256, 512, 768)


def converter_inputs():
    """[(input V, code of an ideal converter, whether the code-error row counts it)]."""
    return [(VREFN + (code + fraction) * LSB, math.floor(code + fraction), code in CARRIES)
            for code, fractions in ERROR_POINTS for fraction in fractions]
ADC_DECK = "bench/adc.sp"
INPUT_SOURCE = re.compile(r"^vinput input_source 0 pwl\(.*?\)\n(?!\+)", re.MULTILINE | re.DOTALL)
ADC_STOP = re.compile(r"^tran 0\.1n ([0-9.]+)n 0 0\.5n$", re.MULTILINE)
ADC_WRITE = re.compile(r"^wrdata adc\.dat .*$", re.MULTILINE)


def converter_deck(inputs):
    """bench/adc.sp converting inputs, one a cycle from cycle 1, with its codes in converter_codes.dat."""
    lines = inlined(ADC_DECK)[1:]
    text = "".join(line for line in lines if line.strip().lower() != ".end")
    source = INPUT_SOURCE.search(text)
    stop = ADC_STOP.search(text)
    if not source or not stop or len(ADC_WRITE.findall(text)) != 1:
        raise BenchError(f"converter: {ADC_DECK} has no input source, stop time or wrdata line in the expected form")
    levels = source.group(0).count("{tlevel+") // 2 + 1
    steps = "".join(f"+ {{tlevel+{index}*cycle}} {inputs[index - 1]:.7f} "
                    f"{{tlevel+{index}*cycle+1n}} {inputs[index]:.7f}\n"
                    for index in range(1, len(inputs)))
    replaced = f"vinput input_source 0 pwl(0 {inputs[0]:.7f}\n{steps.rstrip()})\n"
    end = float(stop.group(1)) + (len(inputs) - levels) * CYCLE_NS
    text = text[:source.start()] + replaced + text[source.end():]
    text = ADC_STOP.sub(f"set num_threads=1\ntran 0.1n {end:g}n 0 0.5n", text)
    return ADC_WRITE.sub("wrdata converter_codes.dat v(valid) v(vddd) v(code9) v(code8) v(code7) v(code6)"
                         " v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)", text)


def valid_codes(path):
    """Codes on the falling edges of valid, from wrdata columns time valid vddd code9..code0."""
    rows = []
    with open(path) as handle:
        for line in handle:
            try:
                rows.append([float(value) for value in line.split()])
            except ValueError:
                continue
    codes = []
    was_valid = False
    for row in rows:
        valid = row[1] > row[2] / 2
        if was_valid and not valid:
            codes.append(sum(1 << (9 - index) for index, value in enumerate(row[3:13])
                             if value > row[2] / 2))
        was_valid = valid
    return codes


def carry_errors(codes, points):
    """Codes at the carries' inputs that differ from an ideal converter's."""
    if len(codes) != len(points):
        raise BenchError(f"converter: {len(codes)} codes for {len(points)} inputs")
    return sum(1 for code, (_, ideal, counted) in zip(codes, points) if counted and code != ideal)


def converter_error(run_dir, env, offset):
    """([(level V, error V)], [LSB high at each code], wrong codes at the carries).

    The error is the trip point's move beyond the comparator's own offset, and a pair
    of inputs gives it to the nearest half LSB."""
    points = converter_inputs()
    simulate(run_dir, "converter", converter_deck([level for level, _, _ in points]), env,
             TRANSISTOR_MINUTES)
    codes = valid_codes(os.path.join(run_dir, "converter_codes.dat"))
    if len(codes) < len(points):
        raise BenchError(f"converter: {len(codes)} codes out, {len(points)} expected")
    codes = codes[:len(points)]
    wrong = carry_errors(codes, points)

    # the model decides sample > level + offset + error, so a converter that reads
    # e LSB high puts the error at -e LSB less the offset
    table = []
    found = []
    with open(os.path.join(run_dir, "converter.txt"), "w") as handle:
        for index, code in enumerate(ERROR_CODES):
            pair = codes[2 * index:2 * index + 2]
            ideal = [point[1] for point in points[2 * index:2 * index + 2]]
            high = (pair[0] + pair[1] - ideal[0] - ideal[1]) / 2
            level = sum(point[0] for point in points[2 * index:2 * index + 2]) / 2
            table.append((level, -high * LSB - offset))
            found.append(high)
            handle.write(f"code {code}: {pair[0]} and {pair[1]}, {high:+.1f} LSB at {level:.6f} V\n")
    return table, found, wrong


# Model runs

def write_parameters(path, csa, curve, weights, rest, offset, errors=()):
    with open(path, "w") as handle:
        handle.write(f"# channel model parameters at {os.environ['SIGNOFF_CORNER']},"
                     f" written by bench/model_bench.py\n")
        for name, value in csa.items():
            handle.write(f"{name} {value:.9g}\n")
        handle.write(f"csa_cpad {40e-12:.9g}\n")
        for vout, vin in curve:
            handle.write(f"curve {vout:.9g} {vin:.9g}\n")
        for bit, weight in weights.items():
            handle.write(f"dac_weight {bit} {weight:.9g}\n")
        handle.write(f"dac_weight_rest {rest:.9g}\n")
        handle.write(f"cmp_offset {offset:.9g}\n")
        handle.write("cmp_noise 0\n")
        for level, error in errors:
            handle.write(f"adc_error {level:.9g} {error:.9g}\n")


def run_model(run_dir, name, cycles, parameters):
    """Codes of the model for cycles [(charge pC, vtest V, test)], after its own trim."""
    cycles_path = os.path.join(run_dir, name + ".cycles")
    out_path = os.path.join(run_dir, name + ".codes")
    with open(cycles_path, "w") as handle:
        for charge, vtest, test in cycles:
            handle.write(f"{charge:.9g} {vtest:.6g} {test}\n")
    if not os.path.exists(MODEL_IMAGE):
        raise BenchError(f"no {MODEL_IMAGE}: run make first")
    log = os.path.join(run_dir, name + ".vvp.log")
    status = limited([VVP, "-n", MODEL_IMAGE, f"+params={parameters}", f"+cycles={cycles_path}",
                      f"+out={out_path}"], run_dir, log, MODEL_MINUTES, f"model run {name}")
    with open(log, errors="replace") as handle:
        output = handle.read()
    if status != 0 or "Error" in output:
        raise BenchError(f"model run {name} failed: {output[-500:]}")
    codes = {}
    trim = None
    with open(out_path) as handle:
        for line in handle:
            words = line.split()
            if words[0] == "trim":
                trim = int(words[1])
            else:
                codes[int(words[0])] = int(words[4])
    if trim is None or len(codes) != len(cycles):
        raise BenchError(f"model run {name}: {len(codes)} codes for {len(cycles)} cycles")
    return trim, [codes[index + 1] for index in range(len(cycles))]


def transitions(charges, codes):
    """First charge at which the code reaches each level, for a rising ramp."""
    first = {}
    for charge, code in zip(charges, codes):
        for level in range(max(first, default=code - 1) + 1, code + 1):
            first.setdefault(level, charge)
    return first


def best_line_inl(levels, points):
    """Distance of each code's transition from the best straight line, in LSB."""
    count = len(levels)
    mean_x = sum(levels) / count
    mean_y = sum(points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, points)) / \
        sum((x - mean_x) ** 2 for x in levels)
    return [(y - (mean_y + slope * (x - mean_x))) / slope for x, y in zip(levels, points)]


def linearity(charges, codes):
    """(lowest DNL, largest absolute INL) in LSB over the codes inside the ramp."""
    first = transitions(charges, codes)
    low, high = codes[0] + 1, codes[-1]
    levels = list(range(low, high + 1))
    if len(levels) < 100:
        raise BenchError("ramp: fewer than 100 codes between 0 and 4 pC")
    points = [first[level] for level in levels]
    step = (points[-1] - points[0]) / (len(levels) - 1)
    dnl = [(points[i + 1] - points[i]) / step - 1 for i in range(len(points) - 1)]
    inl = best_line_inl(levels, points)
    return min(dnl), max(abs(value) for value in inl), dnl, inl


def ramp(run_dir, parameters, name):
    cf = 0.0
    with open(parameters) as handle:
        for line in handle:
            if line.startswith("csa_cf "):
                cf = float(line.split()[1])
    step = cf * LSB * 1e12 / CHARGE_STEPS_PER_LSB
    count = int(math.ceil(4.0 / step)) + 1
    charges = [min(4.0, index * step) for index in range(count)]

    # The model has no noise and no memory from cycle to cycle, and a SAR's code
    # never falls as its input rises, so a coarse pass finds the intervals that
    # hold a transition and only those are simulated point by point. The codes
    # of the other points equal those at both ends of their interval.
    coarse = list(range(0, count, COARSE_STRIDE))
    if coarse[-1] != count - 1:
        coarse.append(count - 1)
    trim, found = run_model(run_dir, name + "_coarse", [(charges[i], 0, 0) for i in coarse], parameters)
    codes = [None] * count
    for index, code in zip(coarse, found):
        codes[index] = code
    fine = [index for low, high in zip(coarse, coarse[1:]) if codes[low] != codes[high]
            for index in range(low + 1, high)]
    if fine:
        fine_trim, found = run_model(run_dir, name + "_fine", [(charges[i], 0, 0) for i in fine], parameters)
        if fine_trim != trim:
            raise BenchError(f"ramp: trim code {fine_trim} in the fine pass against {trim}")
        for index, code in zip(fine, found):
            codes[index] = code
    for low, high in zip(coarse, coarse[1:]):
        if codes[low] == codes[high]:
            codes[low + 1:high] = [codes[low]] * (high - low - 1)
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise BenchError("ramp: the model's code falls as the charge rises")

    with open(os.path.join(run_dir, name + ".dat"), "w") as handle:
        for charge, code in zip(charges, codes):
            handle.write(f"{charge:.9g} {code}\n")
    return trim, charges, codes


def code_density(codes):
    """(lowest DNL, largest absolute INL) in LSB from a histogram of a linear ramp's codes."""
    low, high = min(codes) + 1, max(codes) - 1
    if high - low < 100:
        raise BenchError("tester ramp: fewer than 100 codes inside the ramp")
    hits = [0] * (high - low + 1)
    for code in codes:
        if low <= code <= high:
            hits[code - low] += 1
    mean = sum(hits) / len(hits)
    dnl = [count / mean - 1 for count in hits]
    edges = [0.0]
    for value in dnl:
        edges.append(edges[-1] + value + 1)
    inl = best_line_inl(list(range(len(edges))), edges)
    return min(dnl), max(abs(value) for value in inl)


def tester(run_dir, parameters):
    """The production test of doc/tester_procedure.rst on the model."""
    cycles = [(0, 0, 0)]
    for level in GAIN_LEVELS:
        cycles += [(0, level, 1)] * GAIN_REPEATS
    cycles += [(0, DENSITY_TOP_V * index / (DENSITY_CYCLES - 1), 1) for index in range(DENSITY_CYCLES)]
    trim, codes = run_model(run_dir, "tester", cycles, parameters)
    pedestal = codes[0]
    means = []
    for index in range(len(GAIN_LEVELS)):
        group = codes[1 + index * GAIN_REPEATS:1 + (index + 1) * GAIN_REPEATS]
        means.append(sum(group) / len(group))
    gain = (means[1] - means[0]) / (GAIN_LEVELS[1] - GAIN_LEVELS[0])
    ideal = CINJ_OVER_CF / LSB
    dnl_min, inl_max = code_density(codes[1 + 2 * GAIN_REPEATS:])
    return {
        "tester_trim_code": trim,
        "tester_pedestal_code": pedestal,
        "tester_gain_lsb_per_v": round(gain, 2),
        "tester_gain_error_pct": round(100 * (gain / ideal - 1), 3),
        "tester_dnl_min_lsb": round(dnl_min, 4),
        "tester_inl_lsb": round(inl_max, 4),
        "tester_time_ms": round((len(cycles) + 1) * CYCLE_NS * 1e-6, 3),
    }


# Transistor channel for the agreement

CHANNEL = """
vvtest vtest_source 0 0
rvtest vtest_source vtest 10
vtestmode test_source 0 0
rtestmode test_source test 50
.param tp0={t0+cycle+16*tclk+4n}
.param tp1={tp0+cycle} tp2={tp0+2*cycle}
cpad in 0 40p
ipad in 0 pwl(0 0
+ {tp0} 0 {tp0+1n} {2p/10n} {tp0+10n} {2p/10n} {tp0+11n} 0
+ {tp1} 0 {tp1+1n} {4p/10n} {tp1+10n} {4p/10n} {tp1+11n} 0)
xchannel in vpre vtest vrefp vrefn vcm ibias clk rst_n sync test
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdda vddd 0 puma_channel
.save v(in) v(clk) v(valid) v(vddd)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
set num_threads=1
set code_trim
stop when time > 1n
tran 0.1n 1370n 0 0.4n
.endc
"""


def channel_codes(run_dir, env):
    """Transistor codes for 2, 4 and 0 pC in cycles 1 to 3, after the trim in cycle 0."""
    body = "".join(inlined("spice/puma_channel.spice") + inlined("spice/puma_logic_cosim.spice")
                   + inlined("bench/sources.inc")) + CHANNEL + "".join(inlined("bench/trim.inc"))
    body += """
.control
linearize
set wr_singlescale
wrdata channel_codes.dat v(valid) v(vddd) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
"""
    text = simulate(run_dir, "channel", body, env, TRANSISTOR_MINUTES)
    trim = int(printed(text, "trim_code"))
    codes = valid_codes(os.path.join(run_dir, "channel_codes.dat"))
    # codes come out with valid, of cycles 0 (the trim) to 3
    if len(codes) < 4:
        raise BenchError(f"channel: {len(codes)} codes out, 4 expected")
    return trim, codes[1:4]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("dnl", "linearity", "agree"):
        raise BenchError("usage: model_bench.py dnl|linearity|agree")
    mode = sys.argv[1]
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), run_dir)
    os.environ["PDK"] = "ihp-sg13g2"
    cells_once(env["SIGNOFF_NETLIST"], os.path.join(run_dir, "cells_once.spice"))

    csa, curve = csa_parameters(run_dir, env)
    weights, rest, attenuation = dac_parameters(run_dir, env)
    offset = comparator_offset(run_dir, env, attenuation)
    parameters = os.path.join(run_dir, "model.params")
    # the dnl row leaves the converter's error out: its 30 runs would take a transistor
    # converter each, and a smooth error over the range moves no single code width
    errors = ()
    if mode != "dnl":
        errors, converted, wrong = converter_error(run_dir, env, offset)
    write_parameters(parameters, csa, curve, weights, rest, offset, errors)

    # figures go out once every run has finished, so that a failed run leaves none
    figures = [f"csa_vbase_v = {csa['csa_vbase']:.6f}", f"csa_cf_pf = {csa['csa_cf'] * 1e12:.5f}",
               f"dac_msb_weight = {weights[9]:.4f}", f"cmp_offset_mv = {offset * 1e3:.4f}"]
    if errors:
        for code, high in zip(ERROR_CODES, converted):
            figures.append(f"converter_high_lsb_{code} = {high:.1f}")
        figures.append(f"code_errors = {wrong}")

    if mode in ("dnl", "linearity"):
        trim, charges, codes = ramp(run_dir, parameters, "ramp")
        dnl_min, inl_max, _, _ = linearity(charges, codes)
        figures.append(f"trim_code = {trim}")
        figures.append(f"code_0pc = {codes[0]}")
        figures.append(f"code_4pc = {codes[-1]}")
        if mode == "dnl":
            figures.append(f"dnl_min_lsb = {dnl_min:.4f}")
        else:
            figures.append(f"inl_lsb = {inl_max:.4f}")
            for name, value in tester(run_dir, parameters).items():
                figures.append(f"{name} = {value}")
    else:
        _, model = run_model(run_dir, "agree", [(2, 0, 0), (4, 0, 0), (0, 0, 0)], parameters)
        trim, transistor = channel_codes(run_dir, env)
        figures.append(f"transistor_trim_code = {trim}")
        for index, charge in ((2, 0), (0, 2), (1, 4)):
            figures.append(f"model_code_{charge}pc = {model[index]}")
            figures.append(f"transistor_code_{charge}pc = {transistor[index]}")
        figures.append(f"code_delta_lsb = {model[0] - transistor[0]}")
    print("\n".join(figures))


def run():
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(run())
