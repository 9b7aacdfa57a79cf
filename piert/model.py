"""The analog model's parameter file, its Icarus testbenches, and the block runs that feed it."""

import copy
import math
import re
import subprocess
from dataclasses import dataclass

from piert import bench, ngspice, search, trim
from piert.waveform import WaveformError, read_table, value_at

BITS = 8
GAIN_GROUPS = 5
GAIN_UNITY = 32

NAMES = (
    "vref",
    *(f"weight_b{bit}" for bit in range(BITS)),
    "attenuation",
    *(f"offset{point}{suffix}" for point in range(3) for suffix in ("", "_temp", "_vdd")),
    *(f"trim_w{bit}" for bit in range(trim.BITS)),
    *(f"gain_up{group}" for group in range(GAIN_GROUPS)),
    *(f"gain_down{group}" for group in range(GAIN_GROUPS)),
    "vref_error",
    "bow",
    "noise_rms",
    "temp",
    "vdd",
    "seed",
)

# Icarus testbenches, compiled with the logic and the model
SOURCES = (
    "rtl/piert_clock_gate.sv", "rtl/piert_sar.sv", "rtl/piert_selftest.sv", "rtl/piert_logic.sv",
    "model/piert_analog_model.sv",
)
IVERILOG_FLAGS = ("-g2012", "-Wall", "-Wno-timescale")
SEED_LIMIT = 2**31


class ModelError(bench.BenchError):
    pass


# PARAMETER FILE

def check_parameters(values):
    """The 40 names, each once, finite, and the seed a whole number; returns them in file order."""
    names = list(values)
    unknown = [name for name in names if name not in NAMES]
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"model parameters missing: {', '.join(missing)}")
    checked = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not a finite number: {value!r}")
        checked[name] = float(value)
    seed = checked["seed"]
    if seed != int(seed) or not -SEED_LIMIT <= seed < SEED_LIMIT:
        raise ModelError(f"model seed {seed!r} is not a 32-bit integer")
    checked["seed"] = int(seed)
    if not 0 < checked["attenuation"] <= 1:
        raise ModelError(f"attenuation {checked['attenuation']:g} is not a capacitor ratio")
    if checked["noise_rms"] < 0:
        raise ModelError(f"negative noise {checked['noise_rms']:g} V")
    for group in range(GAIN_GROUPS):
        if checked[f"gain_up{group}"] < 0 or checked[f"gain_down{group}"] > 0:
            raise ModelError(f"gain group {group} has the wrong sign: up {checked[f'gain_up{group}']:g}, "
                             f"down {checked[f'gain_down{group}']:g}")
    if not -0.1 < checked["vref_error"] < 0.1:
        raise ModelError(f"reference error {checked['vref_error']:g} is not a small fraction")
    return checked


def write_parameters(path, values):
    checked = check_parameters(values)
    path.write_text("".join(f"{name} {checked[name]!r}\n" for name in NAMES))
    return checked


def read_parameters(path):
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: garbled line {line!r}")
        name, text = fields
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            values[name] = int(text) if name == "seed" else float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {text!r}") from None
    return check_parameters(values)


def noise_seed(env):
    """The sample's own seed, so seeded instances draw different noise; 1 on the nominal instance."""
    return int(env.seed) if env.seed else 1


# ICARUS

def run_testbench(folder, top, plusargs):
    """Compile model/TOP.sv with the logic and the model, run it in folder and return its output.

    A non-zero exit, a $fatal or a missing or repeated summary line fails.
    """
    sources = [str(bench.ROOT / path) for path in SOURCES + (f"model/{top}.sv",)]
    program = folder / f"{top}.vvp"
    log_path = folder / f"{top}.log"
    log = ""
    include = f"-I{bench.ROOT / 'model'}"
    for command in (["iverilog", *IVERILOG_FLAGS, include, "-s", top, "-o", program.name, *sources],
                    ["vvp", "-n", program.name, *plusargs]):
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError(f"{command[0]} is not installed") from None
        log += f"$ {' '.join(command)}\n{done.stdout}{done.stderr}"
        log_path.write_text(log)
        if done.returncode != 0:
            raise ModelError(f"{command[0]} exited with {done.returncode}; see {log_path}")
    if re.search(r"^\s*(FATAL|ERROR)\b", log, re.M):
        raise ModelError(f"{top} stopped on an error; see {log_path}")
    summary(log, top)
    return log


def summary(log, top):
    lines = [line for line in log.splitlines() if line.startswith(f"{top} summary:")]
    if len(lines) != 1:
        raise ModelError(f"{len(lines)} '{top} summary:' lines, expected one")
    return lines[0]


TRANSITION = re.compile(r"^transition (\S+) (\S+)$", re.M)


def transitions_from(log):
    """Transition levels in volts from tb_transitions, index k - 1 for code k - 1 to k."""
    summary(log, "tb_transitions")
    found = {}
    for code_text, volts_text in TRANSITION.findall(log):
        try:
            code, volts = int(code_text), float(volts_text)
        except ValueError:
            raise ModelError(f"garbled line: transition {code_text} {volts_text}") from None
        if not 1 <= code < 2**BITS or not math.isfinite(volts):
            raise ModelError(f"garbled line: transition {code_text} {volts_text}")
        if code in found:
            raise ModelError(f"transition {code} given twice")
        found[code] = volts
    missing = [code for code in range(1, 2**BITS) if code not in found]
    if missing:
        raise ModelError(f"{len(missing)} transitions missing, the first {missing[0]}")
    return [found[code] for code in range(1, 2**BITS)]


def static_transitions(folder, parameters, trim_code, gain_code=GAIN_UNITY):
    path = folder / "transitions.params"
    checked = write_parameters(path, parameters)
    if checked["noise_rms"] != 0:
        raise ModelError("static transitions need a noise-free model")
    log = run_testbench(folder, "tb_transitions", [f"+model={path.name}", f"+trim={trim_code}", f"+gain={gain_code}"])
    return transitions_from(log)


LEVEL = re.compile(r"^level (\S+) (\S+) code (\S+)$", re.M)
LEVELS_SUMMARY = re.compile(r"tb_levels summary: levels (\d+) trim (\d+) gain (\d+)")


def codes_from(log, count, gain_code=GAIN_UNITY):
    """The model's code at each bench level from tb_levels, in order."""
    match = LEVELS_SUMMARY.fullmatch(summary(log, "tb_levels"))
    if not match or int(match.group(1)) != count:
        raise ModelError(f"tb_levels summary does not count {count} levels")
    if int(match.group(3)) != gain_code:
        raise ModelError(f"tb_levels ran at gain code {match.group(3)}, not {gain_code}")
    rows = LEVEL.findall(log)
    if len(rows) != count:
        raise ModelError(f"{len(rows)} level lines for {count} levels")
    codes = []
    for index, (index_text, _, code_text) in enumerate(rows):
        try:
            if int(index_text) != index:
                raise ValueError
            code = int(code_text)
        except ValueError:
            raise ModelError(f"garbled line: level {index_text} ... code {code_text}") from None
        if not 0 <= code < 2**BITS:
            raise ModelError(f"code {code} outside 0 to 255")
        codes.append(code)
    return codes


def level_codes(folder, parameters, levels, trim_code, gain_code=GAIN_UNITY):
    """The model's codes at the given input levels (V), one conversion each."""
    path = folder / "levels.params"
    write_parameters(path, parameters)
    (folder / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
    log = run_testbench(folder, "tb_levels", [f"+model={path.name}", "+levels=levels.txt", f"+trim={trim_code}",
                                              f"+gain={gain_code}"])
    return codes_from(log, len(levels), gain_code)


# DAC WEIGHTS AND ATTENUATION
# The transient holds the whole piert_analog, not piert_cdac alone: the attenuation
# is the array's share of the top plate's capacitance, and the comparator's input
# pair, its trim bank and the top switch's junctions all load the top plate.

SAMPLE_FALL = 50e-9  # the operating point already holds the tracked input
CONVERT_RISE = SAMPLE_FALL + bench.HALF_CYCLE
# each trial settles for as long as the SAR gives it before a decision
HOLD = bench.HALF_CYCLE
READ_BEFORE = 5e-9
FIRST_TOGGLE = CONVERT_RISE + HOLD
LINES = (*(f"b{bit}" for bit in range(BITS)), "bd")
WEIGHTS_COLUMNS = ("v(xadc.top)", *(f"v(xadc.{line})" for line in LINES))
WEIGHTS_TABLE = "dac_weights.txt"


@dataclass
class DacWeights:
    weights: list  # V, input-referred, bit 0 first
    attenuation: float
    steps: list  # V, top-plate step of each bit


def toggle_edges():
    """Bits 0 to 6 raised and dropped in turn from the first trial (dac = 10000000), then the MSB
    dropped and raised. Each step is read on both edges, which cancels a slow drift of the top plate."""
    edges = []
    for bit in range(BITS - 1):
        edges += [(bit, 1), (bit, 0)]
    edges += [(BITS - 1, 0), (BITS - 1, 1)]
    return [(FIRST_TOGGLE + index * HOLD, bit, level) for index, (bit, level) in enumerate(edges)]


def weights_stop():
    return FIRST_TOGGLE + len(toggle_edges()) * HOLD


def weights_sources(vdd):
    nodes = {node: [(0.0, 0)] for node in bench.ANALOG_INPUTS}
    nodes["sample"] = [(0.0, 1), (SAMPLE_FALL, 0)]
    nodes["convert"] = [(0.0, 0), (CONVERT_RISE, 1)]
    nodes[f"d{BITS - 1}"] = [(0.0, 0), (CONVERT_RISE, 1)]
    for time, bit, level in toggle_edges():
        nodes[f"d{bit}"].append((time, level))
    # the bank at mid-code throughout, as while sampling
    for bit in range(trim.BITS):
        nodes[f"t{bit}"] = [(0.0, (trim.MID >> bit) & 1)]
    return [f"v{node} {node} 0 {bench.pwl([(time, level * vdd) for time, level in nodes[node]])}"
            for node in bench.ANALOG_INPUTS]


def weights_deck(env, point=None):
    """The weights transient at the run's corner, or at point (temperature, supply) on the corner's process."""
    temp, vdd = (env.temp, env.vdd) if point is None else point
    return "\n".join([
        "* PIERT DAC weights and top-plate attenuation",
        bench.includes(env),
        "",
        "* BENCH SOURCES",
        bench.supplies(vdd, env.vref),
        *weights_sources(vdd),
        # sampled at mid-scale, so the first trial leaves the top plate at VCM and no toggle takes it past 0.3 to 1.2 V
        *bench.analog_at_mid(env.vref),
        "",
        # The default reltol of 1e-3 moves a floating plate by up to 0.2 mV. Time steps
        # of up to 20 ns read the same weights as 5 ns steps within 0.0005 LSB at tt, ss and ff, for 0.7 of the CPU.
        # KLU reads the same weights within 1e-6 LSB in two thirds of the time.
        ".option reltol=1e-4 klu",
        ".save " + " ".join(WEIGHTS_COLUMNS),
        f".tran 20n {weights_stop():.9g}",
        ".control",
        f"option temp={temp:g}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WEIGHTS_TABLE} {' '.join(WEIGHTS_COLUMNS)}",
        ".endc",
        ".end",
        "",
    ])


def weights_from(table):
    """Input-referred bit weights and the attenuation from the weights transient.

    Each bit's share of the top plate, C(bit) / C(top), is its top-plate step over its own
    bit-line swing. The dummy's share comes from the convert edge, where every bit line
    leaves its sampled level at once. The attenuation C(array) / C(top) is the sum of the
    shares, and a bit's input-referred weight is its top-plate step over the attenuation.
    """
    time = table["time"]

    def level(node, instant):
        return value_at(time, table[f"v(xadc.{node})"], instant)

    edges = toggle_edges()
    reads = [instant - READ_BEFORE for instant, _, _ in edges] + [weights_stop() - READ_BEFORE]

    def step(node, bit):
        """The mean of the rise and the fall that bit's toggles make on node."""
        first = 2 * bit
        before, during, after = (level(node, reads[first + offset]) for offset in range(3))
        if bit == BITS - 1:
            return (before - during + after - during) / 2
        return (during - before + during - after) / 2

    steps, shares = [], []
    for bit in range(BITS):
        swing = step(f"b{bit}", bit)
        if swing < 0.5:
            raise WaveformError(f"bit line b{bit} swings {swing:.3f} V, the driver does not reach its rail")
        steps.append(step("top", bit))
        shares.append(steps[-1] / swing)
    if min(shares) <= 0:
        raise WaveformError("a bit moves the top plate the wrong way")

    before, after = CONVERT_RISE - READ_BEFORE, FIRST_TOGGLE - READ_BEFORE
    moved = {line: level(line, after) - level(line, before) for line in LINES}
    if abs(moved["bd"]) < 0.1:
        raise WaveformError(f"the dummy moves {moved['bd']:.3f} V at convert, too little to weigh it")
    top_moved = level("top", after) - level("top", before)
    dummy = (top_moved - sum(share * moved[f"b{bit}"] for bit, share in enumerate(shares))) / moved["bd"]
    if not 0 < dummy < 2 * shares[0] + 0.001:
        raise WaveformError(f"the dummy's share {dummy:.5f} of the top plate is not one unit's")

    attenuation = sum(shares) + dummy
    if not 0.5 < attenuation <= 1:
        raise WaveformError(f"attenuation {attenuation:.4f} is not a capacitor ratio")
    return DacWeights([value / attenuation for value in steps], attenuation, steps)


def dac_weights(env, point=None):
    """Bit weights and attenuation of this run's instance at its corner (or at point), drivers and extracted array."""
    ngspice.run(env.folder, "dac_weights", weights_deck(env, point))
    return weights_from(read_table(env.folder / WEIGHTS_TABLE, WEIGHTS_COLUMNS))


# NOISE
# benches/comparator_noise.sp holds the method; its deck is reused below its title line.

MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", re.I | re.M)
NOISE = re.compile(r"^noise_mv\s*=\s*(\S+)\s*$", re.M)


def nominal_header(text):
    """The header with device mismatch switched off, so a seeded run sees the nominal instance."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise ModelError(f"the header sets MC_MM_SWITCH {len(found)} times, expected once")
    return MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=0", text)


def nominal_environment(env):
    """The run's environment with device mismatch switched off in a copy of its header."""
    header = env.folder / "nominal_header.spice"
    header.write_text(nominal_header(env.header.read_text()))
    nominal = copy.copy(env)
    nominal.header = header
    return nominal


def at_point(method, point):
    """The noise deck moved to another temperature and supply before its first analysis."""
    if method.count(".control\n") != 1:
        raise ModelError("the noise deck has no single .control block")
    temp, vdd = point
    return method.replace(".control\n", f".control\nalterparam vdd={vdd:g}\nreset\noption temp={temp:g}\n")


def noise_from(log):
    values = NOISE.findall(log)
    if len(values) != 1:
        raise ModelError(f"{len(values)} noise_mv lines in the noise run, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise ModelError(f"garbled noise_mv: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"noise_mv {value!r} is not a noise")
    return value * 1e-3


def comparator_noise(env, point=None):
    """Input-referred rms noise of the nominal comparator at this run's corner, or at point
    (temperature, supply) on the corner's process, V."""
    nominal = nominal_environment(env)
    method = (bench.ROOT / "benches" / "comparator_noise.sp").read_text().split("\n", 1)[1]
    if point is not None:
        method = at_point(method, point)
    deck = "\n".join(["* PIERT comparator noise, nominal instance", f".include {nominal.header}", f".include {env.netlist}", method])
    return noise_from(ngspice.run(env.folder, "noise", deck))


# OFFSETS AND THE TRIM BANK

def offset_parameters(vref, weight_msb, points, trips_mv, bank_mv):
    """Offsets and bank weights in the model's terms from the trim bench's searches and bank reading.

    trips_mv holds the trip of the MSB trial against VREF / 2 at each of the three points
    (temperature, supply), the trim point first, in mV. The model's offset is that trip less
    the instance's own MSB weight. One MSB weight, from the run's corner, serves all three
    points, because a capacitor ratio barely moves with temperature or supply.
    """
    if len(points) != 3 or len(trips_mv) != 3:
        raise ModelError(f"{len(trips_mv)} trip points at {len(points)} points, expected three")
    if len(bank_mv) != trim.BITS:
        raise ModelError(f"{len(bank_mv)} bank weights for {trim.BITS} bits")
    values = {}
    for index, ((temp, vdd), trip) in enumerate(zip(points, trips_mv)):
        values[f"offset{index}"] = vref / 2 + trip * 1e-3 - weight_msb
        values[f"offset{index}_temp"] = temp
        values[f"offset{index}_vdd"] = vdd
    for bit, weight in enumerate(bank_mv):
        values[f"trim_w{bit}"] = weight * 1e-3
    return values


def offsets(env, weight_msb, in_situ=False):
    """The trim bench's three mid-code searches and its bank reading on this run's instance,
    in the model's terms, and every trip point found (mV). With in_situ, the same ngspice
    process also searches the in-situ trip points at the run's corner."""
    plan = search.offset_plan(env.vref)
    if in_situ:
        plan.update(search.in_situ_plan(env))
    lines = search.control(plan, search.weights_block(env.vref, in_situ))
    log = ngspice.run(env.folder, "offsets", search.deck(env, "* PIERT offsets and trim bank for the model", lines))
    bank = search.weights_from(read_table(env.folder / search.WEIGHTS_TABLE, ["v(xadc.top)"]), search.trial(env.vref, 1))
    trips = search.trips_from(log, plan)
    values = offset_parameters(env.vref, weight_msb, search.offset_points(),
                               [trips[name] for name in search.OFFSET_SEARCHES], bank)
    return values, trips, search.point_count(log)


def gain_parameters(up, down):
    """The gain groups' relative weights in the model's terms, group 0 first: up positive, down negative.

    Without them (None) every weight is 0, which serves only at unity gain: the model
    stops on a group selected with no weight."""
    if up is None and down is None:
        up, down = [0.0] * GAIN_GROUPS, [0.0] * GAIN_GROUPS
    if up is None or down is None or len(up) != GAIN_GROUPS or len(down) != GAIN_GROUPS:
        raise ModelError(f"gain weights need {GAIN_GROUPS} groups on each plate")
    if any(value < 0 for value in up) or any(value > 0 for value in down):
        raise ModelError("gain weights have the wrong sign: the top-plate groups raise the gain, the held ones lower it")
    return {**{f"gain_up{group}": float(value) for group, value in enumerate(up)},
            **{f"gain_down{group}": float(value) for group, value in enumerate(down)}}


def parameters(env, dac, offset_values, noise_rms, point=None, gain=(None, None), vref_error=0.0):
    """A complete parameter set at the run's temperature and supply, or at point. gain holds the
    (up, down) weights of piert.capacitance.gain_from; vref_error is the reference's own error."""
    temp, vdd = (env.temp, env.vdd) if point is None else point
    return {
        "vref": env.vref,
        **{f"weight_b{bit}": weight for bit, weight in enumerate(dac.weights)},
        "attenuation": dac.attenuation,
        **offset_values,
        **gain_parameters(*gain),
        "vref_error": vref_error,
        "bow": 0.0,
        "noise_rms": noise_rms,
        "temp": temp,
        "vdd": vdd,
        "seed": noise_seed(env),
    }


def describe(dac, vref):
    lsb = vref / 2**BITS
    lines = [f"bit {bit}: weight {weight * 1e3:.5f} mV, {weight / lsb:.5f} LSB" for bit, weight in enumerate(dac.weights)]
    return lines + [f"attenuation: {dac.attenuation:.5f}"]
