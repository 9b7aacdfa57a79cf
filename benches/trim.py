"""Trim bank weights, mid-code offset and its drift, the model's parameters at the trim point, and the production trim on the model."""

import re

from piert import bench, model, ngspice, trim
from piert.waveform import WaveformError, read_table, value_at
from trim import production

# The two points of the supply and temperature box that bound the drift of the
# mid-code offset, named by the sweep in doc/drift.rst.
DRIFT_POINTS = ((-40.0, 1.62), (85.0, 1.8))

# DAC patterns with every bit, or every bit but the MSB, pulled up to VREF: the
# drivers' state at its extremes beside the MSB and quarter trials
PATTERNS = (255, 127)

FULL_SPAN = 0.016  # V either side of the transition, 5 sigma of the offset at ff
FULL_STEPS = 9  # 32 mV / 2^9 is 0.063 mV
SHORT_SPAN = 0.001  # V either side of a trip already known nearby
SHORT_STEPS = 6  # 2 mV / 2^6 is 0.031 mV

# Time steps of up to 5 ns find the same trip points as 2 ns steps, within one
# step of the search, at tt, ss and ff, for 0.6 of the CPU time.
STEP = "5n"
WIDEN = 4  # a short search that ends at its bound runs again over four times the span

# the operating point already holds the tracked input
SAMPLE_FALL = 50e-9
CONVERT_RISE = SAMPLE_FALL + bench.HALF_CYCLE
DECIDE = CONVERT_RISE + bench.HALF_CYCLE
# The decision is read 120 ns into its 417 ns half cycle, about three times the
# 33 ns that a 1.2 mV input takes at ss, and the transient stops there to save
# time. A comparator still undecided then fails the run.
READ_AFTER = 120e-9

# The MSB step settles for a whole half cycle before the bank moves, because
# each weight is the difference of two readings a hold apart.
HOLD = 100e-9  # each bank code while the weights are read
READ_BEFORE = 5e-9
TOGGLE_START = CONVERT_RISE + bench.HALF_CYCLE
MSB_FALL = TOGGLE_START + len(trim.TOGGLES) * HOLD
WEIGHTS_STOP = MSB_FALL + HOLD
WEIGHTS_TABLE = "weights.txt"

# made before the first analysis, so they live in the const plot and outlast each tran
VECTORS = ("low", "high", "middle", "floor", "ceiling", "center", "low_mv", "high_mv", "floor_mv", "ceiling_mv", "shift_zero")

SEARCH = re.compile(r"^search (\S+)(.*)$", re.M)
UNDECIDED = re.compile(r"^undecided (.*)$", re.M)


def trial(vref, decision):
    """Trial level of the first decision (dac = 10000000), or of the second after the MSB was dropped."""
    return vref / 2**decision


def bank(schedule):
    """Bank inputs at mid-code while sampling, then at each (time, code) in turn."""
    steps = [(0.0, trim.MID)] + schedule
    return {f"t{bit}": [(time, (code >> bit) & 1) for time, code in steps] for bit in range(trim.BITS)}


def toggle_schedule():
    return [(TOGGLE_START + index * HOLD, code) for index, code in enumerate(trim.TOGGLES)]


def toggle_reads():
    """Where the top plate is read at the end of each bank code's hold; the last is where the MSB falls."""
    return [start + HOLD - READ_BEFORE for start, _ in toggle_schedule()]


def sampled():
    return {"sample": [(0.0, 1), (SAMPLE_FALL, 0)], "convert": [(0.0, 0), (CONVERT_RISE, 1)]}


def weights_sequence():
    """MSB trial held with the comparator in reset while the bank moves, then the MSB dropped."""
    return {**sampled(), "d7": [(0.0, 0), (CONVERT_RISE, 1), (MSB_FALL, 0)], **bank(toggle_schedule())}


def conversion(code, decision):
    """A conversion at a trim code up to its first decision, or to its second after the MSB was dropped."""
    clock = [(0.0, 0)]
    for index in range(decision):
        clock += [(DECIDE + index * bench.CLOCK_PERIOD, 1), (DECIDE + index * bench.CLOCK_PERIOD + bench.HALF_CYCLE, 0)]
    nodes = {**sampled(), "d7": [(0.0, 0), (CONVERT_RISE, 1)], "cmp_clk": clock, **bank([(CONVERT_RISE, code)])}
    if decision == 2:
        nodes["d7"].append((DECIDE + bench.HALF_CYCLE, 0))
        nodes["d6"] = [(0.0, 0), (DECIDE + bench.HALF_CYCLE, 1)]
    return nodes


def pattern_trial(pattern, code):
    """A DAC pattern held from convert and decided at the first clock, which shows how the
    trip point follows the bits that the drivers pull up."""
    nodes = {**sampled(), "cmp_clk": [(0.0, 0), (DECIDE, 1), (DECIDE + bench.HALF_CYCLE, 0)], **bank([(CONVERT_RISE, code)])}
    for bit in range(8):
        if (pattern >> bit) & 1:
            nodes[f"d{bit}"] = [(0.0, 0), (CONVERT_RISE, 1)]
    return nodes


def drive(nodes, vdd):
    """alter lines for every logic input, those not named held low."""
    return [
        f"alter @v{node}[pwl] = [ {bench.pwl_values([(time, level * vdd) for time, level in nodes.get(node, [(0.0, 0)])])} ]"
        for node in bench.ANALOG_INPUTS
    ]


def at_point(point, nodes):
    temp, vdd = point
    return [f"option temp={temp:g}", f"alter vvdda dc = {vdd:g}", *drive(nodes, vdd)]


def bisection(name, level, span, steps, decision, vdd):
    read = DECIDE + (decision - 1) * bench.CLOCK_PERIOD + READ_AFTER
    return [
        f"let floor = center - {span:g}",
        f"let ceiling = center + {span:g}",
        "let low = floor",
        "let high = ceiling",
        f"repeat {steps}",
        "  let middle = (low + high) / 2",
        "  alter vvin dc = $&middle",
        f"  tran {STEP} {read + 5e-9:.9g}",
        f"  meas tran decision find v(cmp) at={read:.9g}",
        *(f"  meas tran latch_{side} find v(xadc.xcomparator.o{side}) at={read:.9g}" for side in ("p", "n")),
        # cmp holds the last decision until the latch resolves, so the latch itself is checked
        f"  if abs(latch_p - latch_n) < {0.6 * vdd:g} | abs(decision - {vdd / 2:g}) < {0.3 * vdd:g}",
        f"    echo undecided {name} $&middle",
        "  end",
        # cmp = 1: the input is above the trial level
        f"  if decision > {vdd / 2:g}",
        "    let high = middle",
        "  else",
        "    let low = middle",
        "  end",
        "end",
        *(f"let {edge}_mv = ({edge} - {level:.9g}) * 1e3" for edge in ("low", "high", "floor", "ceiling")),
        f"echo search {name} $&low_mv $&high_mv $&floor_mv $&ceiling_mv",
    ]


def search(name, point, code, decision, center, vref, full=False, pattern=None):
    """Control lines of a binary search for the input at which one decision flips.

    center is a control expression of the input to start from. A full search fails
    when the trip lies outside its span; a short one then runs once more over a wider
    span, and fails only if that misses too. Either leaves trip_NAME behind. With a
    pattern, the first decision is taken on that DAC pattern instead of the MSB trial.
    """
    if pattern is None:
        level, nodes = trial(vref, decision), conversion(code, decision)
    else:
        level, nodes = vref * pattern / 256, pattern_trial(pattern, code)
    vdd = point[1]
    lines = [*at_point(point, nodes), f"let center = {center}"]
    if full:
        lines += bisection(name, level, FULL_SPAN, FULL_STEPS, decision, vdd)
    else:
        lines += bisection(name, level, SHORT_SPAN, SHORT_STEPS, decision, vdd)
        lines += ["if (low = floor) | (high = ceiling)"]
        lines += ["  " + line for line in bisection(name, level, SHORT_SPAN * WIDEN, SHORT_STEPS + 2, decision, vdd)]
        lines += ["end"]
    return lines + [f"let trip_{name} = (low + high) / 2"]


def weights_block(vref, shift):
    """The weights transient at the trim point. With shift, also the input shift of trim code 0
    from mid-code, which centres the in-situ searches at the end codes."""
    lines = [
        *at_point(trim.TRIM_POINT, weights_sequence()),
        f"tran {STEP} {WEIGHTS_STOP:.9g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WEIGHTS_TABLE} v(xadc.top)",
    ]
    if shift:
        reads = {
            "top_mid": toggle_reads()[10],
            "top_zero": toggle_reads()[9],
            "top_dropped": WEIGHTS_STOP - READ_BEFORE,
        }
        lines += [f"meas tran {name} find v(xadc.top) at={time:.9g}" for name, time in reads.items()]
        # the last mid-code reading is also the top plate just before the MSB falls
        lines += [f"let shift_zero = (top_zero - top_mid) * {trial(vref, 1):g} / (top_mid - top_dropped)"]
    return lines


# the trim point first, then the drift points in order
OFFSET_SEARCHES = ("trim", *(f"drift{index}" for index in range(len(DRIFT_POINTS))))


def offset_points():
    return (trim.TRIM_POINT, *DRIFT_POINTS)


def offset_plan(vref):
    """The full search at the trim point and the short ones from its trip at the drift points, all at mid-code."""
    mid = trial(vref, 1)
    plan = {"trim": search("trim", trim.TRIM_POINT, trim.MID, 1, f"{mid:g}", vref, full=True)}
    for index, point in enumerate(DRIFT_POINTS):
        plan[f"drift{index}"] = search(f"drift{index}", point, trim.MID, 1, "trip_trim", vref)
    return plan


def control(plan, before=()):
    """Declarations, then the given lines, then each search of plan {name: lines}."""
    declared = [f"let {name} = 0" for name in VECTORS] + [f"let trip_{name} = 0" for name in plan]
    return declared + list(before) + [line for lines in plan.values() for line in lines]


def deck(env, title, lines):
    return "\n".join([
        title,
        bench.includes(env),
        "",
        "* BENCH SOURCES",
        bench.supplies(trim.TRIM_POINT[1], env.vref),
        *(f"v{node} {node} 0 pwl(0 0)" for node in bench.ANALOG_INPUTS),
        *bench.analog_at_mid(env.vref),
        "",
        # The operating point leaves the comparator's SR latch balanced, and the state it
        # then falls into moves the next decision. It starts at cmp = 0, as after a dropped
        # bit; prior_q = 1.5 starts it at cmp = 1.
        ".param prior_q=0",
        ".ic v(xadc.xcomparator.q)={prior_q}",
        # The default reltol of 1e-3 moves the held charge by up to 0.2 mV across the
        # sampling edges. The default trtol of 7 lets 2 ns steps take wrong decisions up
        # to 0.3 mV from the trip point at ff and -40 C. KLU takes a fifth off each search
        # and lands within one search step of the default solver's trip points.
        ".option reltol=1e-4 trtol=1 klu",
        ".save v(cmp) v(xadc.top) v(xadc.xcomparator.op) v(xadc.xcomparator.on)",
        ".control",
        *lines,
        ".endc",
        ".end",
        "",
    ])


def weights_from(table, msb_trial):
    """Bank weights in mV from the weights transient's top-plate table."""
    time, top = table["time"], table["v(xadc.top)"]
    top_levels = [value_at(time, top, end) for end in toggle_reads()]
    msb_step = value_at(time, top, WEIGHTS_STOP - READ_BEFORE) - top_levels[-1]
    return trim.bank_weights(top_levels, msb_step, msb_trial)


def searches_from(log, names):
    """Trip points in mV from their transition, one for each name, from the log's search lines.

    A widened search prints again, and its last line counts. A trip at either bound of
    its last span, an undecided comparator, or a missing or garbled line fails.
    """
    undecided = UNDECIDED.findall(log)
    if undecided:
        raise WaveformError(f"comparator undecided in search {undecided[0]} V")
    last = {}
    for name, fields in SEARCH.findall(log):
        try:
            low, high, floor, ceiling = (float(field) for field in fields.split())
        except ValueError:
            raise WaveformError(f"garbled search line: search {name}{fields}") from None
        last[name] = low, high, floor, ceiling

    trips = {}
    for name in names:
        if name not in last:
            raise WaveformError(f"search {name} printed no result")
        low, high, floor, ceiling = last[name]
        if not floor < low <= high < ceiling:
            raise WaveformError(f"search {name}: trip outside {floor:g} to {ceiling:g} mV")
        trips[name] = (low + high) / 2
    return trips


def in_situ_plan(env):
    """Searches at the run's own corner, centred on the trim point's search (trip_trim):
    the 127 to 128 and 63 to 64 transitions at trim codes 0, 16 and 31, DAC patterns
    255 and 127, and the mid-code transition after a decision of 1. They need the
    weights transient's shift_zero."""
    mid, quarter = trial(env.vref, 1), trial(env.vref, 2)
    corner = (env.temp, env.vdd)
    plan = {
        "mid16": search("mid16", corner, trim.MID, 1, "trip_trim", env.vref),
        "mid0": search("mid0", corner, 0, 1, "trip_mid16 + shift_zero", env.vref),
        # the bank is binary, so code 31 sits 15/16 of code 0's shift away on the other side
        "mid31": search("mid31", corner, trim.TOP, 1, "trip_mid16 - shift_zero * 15 / 16", env.vref),
    }
    for code in (0, trim.MID, trim.TOP):
        plan[f"quarter{code}"] = search(f"quarter{code}", corner, code, 2, f"trip_mid{code} - {mid - quarter:g}", env.vref)
    for pattern in PATTERNS:
        plan[f"pattern{pattern}"] = search(f"pattern{pattern}", corner, trim.MID, 1,
                                           f"trip_mid16 + {env.vref * pattern / 256 - mid:g}", env.vref, pattern=pattern)
    # the same conversion after a decision of 1, last because reset undoes every alter
    plan["after_one"] = ["alterparam prior_q=1.5", "reset", *search("after_one", corner, trim.MID, 1, "trip_mid16", env.vref)]
    return plan


def in_situ_lines(env, trips):
    lines = [
        f"in-situ trip points at {env.temp:g} C, {env.vdd:g} V, mid-code transition 127 to 128 at code 16:",
        f"trip_mid_mv = {trips['mid16']:.4f}",
    ]
    lines += [f"trip_mid_code{code}_mv = {trips[f'mid{code}']:.4f}" for code in (0, trim.TOP)]
    lines += [f"trip_quarter_code{code}_mv = {trips[f'quarter{code}']:.4f}" for code in (0, trim.MID, trim.TOP)]
    lines += [f"trip_pattern{pattern}_mv = {trips[f'pattern{pattern}']:.4f}" for pattern in PATTERNS]
    spread = [trips["mid16"], trips["quarter16"], *(trips[f"pattern{pattern}"] for pattern in PATTERNS)]
    lines.append(f"trip_spread_mv = {trim.spread(spread):.4f}")
    lines.append(f"hysteresis_mv = {trips['after_one'] - trips['mid16']:.4f}")
    return lines


def main():
    env = bench.Environment()
    one_off = production.one_off_temperature()
    nominal = not env.seed
    print("instance: nominal" if nominal else f"instance: mismatch sample, seed {env.seed}")
    if one_off is not None:
        print(f"one-off production trim at {one_off:g} C and {trim.TRIM_POINT[1]:g} V on this corner's model, "
              "not a sign-off figure")
    mid = trial(env.vref, 1)

    # MID-CODE OFFSET AND ITS DRIFT
    # The in-situ trip points of the nominal instance are measured by the
    # conversion bench, which runs first, so its long searches start early.
    plan = offset_plan(env.vref)
    log = ngspice.run(env.folder, "trim", deck(env, "* PIERT trim bench", control(plan, weights_block(env.vref, False))))
    weights = weights_from(read_table(env.folder / WEIGHTS_TABLE, ["v(xadc.top)"]), mid)
    trips = searches_from(log, plan)
    offset = trips["trim"]
    drifts = [trips[f"drift{index}"] for index in range(len(DRIFT_POINTS))]

    print("bank weights at 27 C, 1.8 V: " + ", ".join(f"{weight:.4f}" for weight in weights) + " mV")
    for (temp, vdd), value in zip(DRIFT_POINTS, drifts):
        print(f"mid-code offset at {temp:g} C, {vdd:g} V: {value:.4f} mV")
    print(f"step_max_mv = {trim.step_max(weights):.4f}")
    print(f"offset_mid_27c_mv = {offset:.4f}")
    print(f"ideal_code = {trim.ideal_code(offset, weights):.4f}")
    print(f"offset_drift_mv = {trim.drift(offset, drifts):.4f}")

    # MODEL PARAMETERS AT THE TRIM POINT
    searches_cpu = bench.cpu_seconds()
    dac = model.dac_weights(env, trim.TRIM_POINT)
    noise = model.comparator_noise(env, trim.TRIM_POINT)
    values = model.offset_parameters(env.vref, dac.weights[-1], offset_points(), [trips[name] for name in OFFSET_SEARCHES], weights)
    parameters = model.write_parameters(env.folder / "model.params", model.parameters(env, dac, values, noise, trim.TRIM_POINT))
    print(f"model parameters at {trim.TRIM_POINT[0]:g} C, {trim.TRIM_POINT[1]:g} V written to model.params,"
          f" block runs {bench.cpu_seconds() - searches_cpu:.1f} s of CPU")

    # PRODUCTION TRIM ON THE MODEL
    # with the model's noise at the trim point, or at the one-off temperature
    production_cpu = bench.cpu_seconds()
    point = trim.TRIM_POINT if one_off is None else (one_off, trim.TRIM_POINT[1])
    trimmed = production.trim_part(env.folder / "production", parameters, point)
    print("\n".join(trimmed.lines()))
    if one_off is None:
        print("\n".join(production.offset_lines(env.folder / "offsets", parameters, trimmed.code)))
    print("\n".join(trimmed.figures()))
    print(f"production trim on the model: {bench.cpu_seconds() - production_cpu:.1f} s of CPU")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "trim bench failed")
