"""Trip-point searches through the real sample-to-convert sequence, and the bank reading, in one ngspice process."""

import math
import re

from piert import bench, trim
from piert.waveform import WaveformError, value_at

# The two points of the supply and temperature box that bound the drift of the
# mid-code offset, named by the sweep in doc/drift.rst.
DRIFT_POINTS = ((-40.0, 1.62), (85.0, 1.62))

# DAC patterns with every bit, or every bit but the MSB, pulled up to VREF: the
# drivers' state at its extremes beside the MSB and quarter trials
PATTERNS = (255, 127)

# SEQUENCE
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
WEIGHTS_STEP = "5n"

# INTERPOLATED SEARCH
# The latch is read every nanosecond from 14 to 47 ns after the deciding clock
# edge. Each read is a breakpoint of the clock's source, so the solver lands on
# it: with 5 ns steps the onset of regeneration fell inside one or two steps, and
# interpolating between them moved a zero by tens of uV.
READS = tuple((14 + index) * 1e-9 for index in range(34))
# Larger steps between the edges find the same trip points as 5 ns steps within
# 0.001 mV at tt once the reads are breakpoints.
STEP = "20n"
# The reading is the latch's regenerative drive, op - on plus half of xp - xn,
# the cross-coupled NMOS pair seeing both and the PMOS pair op - on alone. Its
# zero settles to the decision's trip point about twice as fast as that of op -
# on, whose zero still moves by a fifth of the points' spacing at the last read
# where seeded instances stay linear.
DRIVE = ("v(xadc.xcomparator.op) - v(xadc.xcomparator.on)"
         " + 0.5 * (v(xadc.xcomparator.xp) - v(xadc.xcomparator.xn))")
LINEAR = 0.3  # V of drive up to which a reading counts as linear
FINAL = 0.15  # mV, both ends of the final bracket within this of its zero
OUTSIDE = 0.005  # mV, how far a zero may sit outside its bracket (a point within the zero's settling error)
MARGIN = 0.1  # next point past the zero, as a share of the bracket's far end
MARGIN_MIN = 0.05  # mV
SATURATED = 10.0  # V, no reading reaches this; the value left before each read
FULL = {"first": 4.0, "span": 16.0, "points": 10}  # mV; 5 sigma of the offset at ff
SHORT = {"first": 0.5, "span": 4.0, "points": 8}
CLOSE = {"first": 0.1, "span": 4.0, "points": 8}  # a prediction good to a few tens of uV

# made before the first analysis, so they live in the const plot and outlast each tran
VECTORS = ("center", "shift_zero", "vin", "next", "count", "done", "dec", "have_lo", "have_hi", "lo_vin", "hi_vin",
           "prev_vin", "last_vin", "zero", "far_lo", "far_hi", "margin", "jstar", "j", "offset_mv", "reading",
           "slope", "step")
READ_VECTORS = ("cur", "lo", "hi", "prev", "last")

UNDECIDED = re.compile(r"^undecided (.*)$", re.M)
POINT = re.compile(r"^point (\S+)(.*)$", re.M)
ENDED = re.compile(r"^ended (\S+)(.*)$", re.M)


def trial(vref, decision):
    """Trial level of the first decision (dac = 10000000), or of the second after the MSB was dropped."""
    return vref / 2**decision


# SEQUENCES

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


def deciding_edge(decision):
    return DECIDE + (decision - 1) * bench.CLOCK_PERIOD


def with_reads(nodes, decision):
    """The same sequence with the clock's high level repeated at each read, which makes every read a breakpoint."""
    edge = deciding_edge(decision)
    clock = sorted(nodes["cmp_clk"] + [(edge + read, 1) for read in READS])
    return {**nodes, "cmp_clk": clock}


def drive(nodes, vdd):
    """alter lines for every logic input, those not named held low."""
    return [
        f"alter @v{node}[pwl] = [ {bench.pwl_values([(time, level * vdd) for time, level in nodes.get(node, [(0.0, 0)])])} ]"
        for node in bench.ANALOG_INPUTS
    ]


def at_point(point, nodes):
    temp, vdd = point
    return [f"option temp={temp:g}", f"alter vvdda dc = {vdd:g}", *drive(nodes, vdd)]


# INTERPOLATED SEARCH

def measure_point(name, level, decision, vdd):
    """Control lines that run one transient at vin and print its decision and readings."""
    edge = deciding_edge(decision)
    read = edge + READ_AFTER
    lines = [
        "alter vvin dc = vin",
        f"tran {STEP} {read + 5e-9:.9g}",
        f"let drive = {DRIVE}",
    ]
    for index, time in enumerate(READS):
        # a failed meas keeps the old value, so each read starts from one that no reading reaches
        lines += [f"let reading = {SATURATED:g}", f"meas tran reading find drive at={edge + time:.9g}",
                  f"let cur[{index}] = reading * 1e3"]
    lines += [
        f"meas tran decision find v(cmp) at={read:.9g}",
        *(f"meas tran latch_{side} find v(xadc.xcomparator.o{side}) at={read:.9g}" for side in ("p", "n")),
        "let offset_mv = (vin - %.9g) * 1e3" % level,
        f"if abs(latch_p - latch_n) < {0.6 * vdd:g} | abs(decision - {vdd / 2:g}) < {0.3 * vdd:g}",
        f"  echo undecided {name} $&offset_mv",
        "end",
        # cmp = 1: the input is above the trip point. A > outside an if would redirect the output.
        "let dec = 0",
        f"if decision > {vdd / 2:g}",
        "  let dec = 1",
        "end",
        f"echo point {name} $&offset_mv $&dec $&cur",
    ]
    return lines


def latest_linear(first, second):
    """Control lines that leave jstar at the latest read where both reading vectors are linear, or -1."""
    return [
        "let jstar = -1",
        f"let j = {len(READS) - 1}",
        "while (j >= 0) & (jstar < 0)",
        f"  if (abs({first}[j]) < {LINEAR * 1e3:g}) & (abs({second}[j]) < {LINEAR * 1e3:g})",
        "    let jstar = j",
        "  end",
        "  let j = j - 1",
        "end",
    ]


def search(name, point, code, decision, center, vref, plan=SHORT, pattern=None):
    """Control lines of an interpolated search for the input at which one decision flips.

    center is a control expression of the input to start from. The first point sits there
    and the second one step across it, on the side its decision names. While both sides
    of the trip hold a point, the zero of the nearest point each side, read at the latest
    read where both are linear, places the next point a little past it, on the side of the
    farther point, so that it replaces that one. While one side is empty, the zero
    extrapolated from the last two points does. The search ends when both ends of the
    bracket lie within FINAL of its zero, and fails on leaving its span or running out of
    points. With a pattern, the first decision is taken on that DAC pattern instead of the
    MSB trial.
    """
    if pattern is None:
        level, nodes = trial(vref, decision), conversion(code, decision)
    else:
        level, nodes = vref * pattern / 256, pattern_trial(pattern, code)
    vdd = point[1]
    first, span, limit = plan["first"] * 1e-3, plan["span"] * 1e-3, plan["points"]
    minimum, final, outside = MARGIN_MIN * 1e-3, FINAL * 1e-3, OUTSIDE * 1e-3
    # With every read a breakpoint, the default trtol of 7 finds the trip points of trtol = 1
    # within 0.004 mV at tt, ss and ff, in three quarters of the solver's iterations.
    lines = ["option trtol=7", *at_point(point, with_reads(nodes, decision)), f"let center = {center}",
             "let next = center", "let count = 0", "let done = 0", "let have_lo = 0", "let have_hi = 0",
             f"while (done = 0) & (count < {limit})",
             "  let vin = next"]
    lines += ["  " + line for line in measure_point(name, level, decision, vdd)]
    body = [
        "let count = count + 1",
        "let prev_vin = last_vin",
        "let prev = last",
        "let last_vin = vin",
        "let last = cur",
        "if dec",
        "  if (have_hi = 0) | (vin < hi_vin)",
        "    let hi_vin = vin",
        "    let hi = cur",
        "  end",
        "  let have_hi = 1",
        "else",
        "  if (have_lo = 0) | (vin > lo_vin)",
        "    let lo_vin = vin",
        "    let lo = cur",
        "  end",
        "  let have_lo = 1",
        "end",

        # NEXT POINT
        "if count = 1",
        "  if dec",
        f"    let next = vin - {first:.9g}",
        "  else",
        f"    let next = vin + {first:.9g}",
        "  end",
        "else",
        "  if have_lo & have_hi",
        *("    " + line for line in latest_linear("lo", "hi")),
        "    if jstar < 0",
        "      let next = (lo_vin + hi_vin) / 2",
        "    end",
        "    if jstar >= 0",
        "      if hi[jstar] <= lo[jstar]",
        "        let jstar = -1",
        "        let next = (lo_vin + hi_vin) / 2",
        "      end",
        "    end",
        "    if jstar >= 0",
        "      let zero = lo_vin - lo[jstar] * (hi_vin - lo_vin) / (hi[jstar] - lo[jstar])",
        "      let far_lo = zero - lo_vin",
        "      let far_hi = hi_vin - zero",
        # readings that disagree with the decisions by more than a point's settling error bisect instead
        f"      if (far_lo < -{outside:.9g}) | (far_hi < -{outside:.9g})",
        "        let next = (lo_vin + hi_vin) / 2",
        "      else",
        f"        if (far_lo <= {final:.9g}) & (far_hi <= {final:.9g})",
        "          let done = 1",
        "        else",
        "          if far_hi > far_lo",
        f"            let margin = {MARGIN:g} * far_hi",
        "          else",
        f"            let margin = {MARGIN:g} * far_lo",
        "          end",
        f"          if margin < {minimum:.9g}",
        f"            let margin = {minimum:.9g}",
        "          end",
        "          if far_hi > far_lo",
        "            let next = zero + margin",
        "          else",
        "            let next = zero - margin",
        "          end",
        # a point on the bracket or beyond it teaches nothing, so it moves inside
        "          if (next >= hi_vin) | (next <= lo_vin)",
        "            let next = (lo_vin + hi_vin) / 2",
        "          end",
        "        end",
        "      end",
        "    end",
        "  else",
        # one side empty: extrapolate from the last two points, or step on twice as far
        "    let step = 2 * abs(last_vin - prev_vin)",
        *("    " + line for line in latest_linear("prev", "last")),
        "    let next = last_vin + step",
        "    if have_hi",
        "      let next = last_vin - step",
        "    end",
        "    if jstar >= 0",
        "      let slope = (last[jstar] - prev[jstar]) / (last_vin - prev_vin)",
        "      if slope > 0",
        "        let zero = last_vin - last[jstar] / slope",
        f"        let margin = {MARGIN:g} * abs(zero - last_vin)",
        f"        if margin < {minimum:.9g}",
        f"          let margin = {minimum:.9g}",
        "        end",
        "        if have_hi",
        "          let zero = zero - margin",
        "        else",
        "          let zero = zero + margin",
        "        end",
        "        if abs(zero - last_vin) < step",
        "          let next = zero",
        "        end",
        "      end",
        "    end",
        "  end",
        "end",
        f"if (done = 0) & (abs(next - center) > {span:.9g})",
        "  let done = 2",
        "end",
    ]
    lines += ["  " + line for line in body]
    lines += ["end", f"echo ended {name} $&done $&count", f"let trip_{name} = vin"]
    # the trip left behind is the zero once the search ended, else its last point
    lines += ["if done = 1", f"  let trip_{name} = zero", "end"]
    return lines


def points_from(log, name):
    """The points of one search in the order run: (mV from the level, decision, readings in mV)."""
    points = []
    for found, fields in POINT.findall(log):
        if found != name:
            continue
        values = fields.split()
        if len(values) != 2 + len(READS):
            raise WaveformError(f"garbled point line of search {name}: {len(values)} fields")
        try:
            offset, decision, *readings = (float(value) for value in values)
        except ValueError:
            raise WaveformError(f"garbled point line of search {name}: point {name}{fields}") from None
        if decision not in (0.0, 1.0):
            raise WaveformError(f"search {name}: decision {decision:g} is neither 0 nor 1")
        if not all(math.isfinite(value) for value in (offset, *readings)):
            raise WaveformError(f"search {name}: a point that is not a number")
        if any(abs(reading) >= SATURATED * 1e3 for reading in readings):
            raise WaveformError(f"search {name}: a reading at {offset:g} mV was not measured")
        points.append((offset, int(decision), readings))
    return points


def zero_from(points):
    """The trip point in mV from a search's points, each (mV, decision, readings in mV).

    The bracket is the nearest point each side of the trip by their decisions, which must
    not cross. Its zero is interpolated at the latest read where both readings are linear.
    That zero must lie inside the bracket, or within OUTSIDE of it, and both ends within
    FINAL of it; anything else fails.
    """
    if len(points) < 2:
        raise WaveformError(f"{len(points)} points, a zero needs two")
    below = [point for point in points if point[1] == 0]
    above = [point for point in points if point[1] == 1]
    if not below or not above:
        raise WaveformError("no point on one side of the trip: the points do not straddle it")
    low, high = max(below, key=lambda point: point[0]), min(above, key=lambda point: point[0])
    if low[0] >= high[0]:
        raise WaveformError(f"decisions cross: 0 at {low[0]:g} mV above 1 at {high[0]:g} mV")

    linear = [index for index in range(len(READS))
              if abs(low[2][index]) < LINEAR * 1e3 and abs(high[2][index]) < LINEAR * 1e3]
    if not linear:
        raise WaveformError(f"no read where both {low[0]:g} and {high[0]:g} mV are linear")
    index = max(linear)
    below_reading, above_reading = low[2][index], high[2][index]
    if above_reading <= below_reading:
        raise WaveformError(f"readings at {low[0]:g} and {high[0]:g} mV fall as the input rises")
    zero = low[0] - below_reading * (high[0] - low[0]) / (above_reading - below_reading)

    if not low[0] - OUTSIDE <= zero <= high[0] + OUTSIDE:
        raise WaveformError(f"zero {zero:g} mV outside its bracket {low[0]:g} to {high[0]:g} mV")
    if max(zero - low[0], high[0] - zero) > FINAL:
        raise WaveformError(f"bracket {low[0]:g} to {high[0]:g} mV wider than {FINAL:g} mV either side of its zero")
    return zero


def trips_from(log, names):
    """Trip points in mV from their transition, one for each name, from the log's point lines.

    An undecided comparator, a search that did not end on its bracket, or a missing or
    garbled line fails.
    """
    undecided = UNDECIDED.findall(log)
    if undecided:
        raise WaveformError(f"comparator undecided in search {undecided[0]} mV")
    ended = {}
    for name, fields in ENDED.findall(log):
        try:
            ended[name] = [float(value) for value in fields.split()]
        except ValueError:
            raise WaveformError(f"garbled line: ended {name}{fields}") from None
    trips = {}
    for name in names:
        if name not in ended:
            raise WaveformError(f"search {name} printed no end")
        if len(ended[name]) != 2:
            raise WaveformError(f"garbled line of search {name}'s end")
        flag, count = ended[name]
        points = points_from(log, name)
        if len(points) != count:
            raise WaveformError(f"search {name} ran {count:g} points and printed {len(points)}")
        if flag == 2:
            raise WaveformError(f"search {name} left its span")
        if flag != 1:
            raise WaveformError(f"search {name} ran out of points")
        try:
            trips[name] = zero_from(points)
        except WaveformError as error:
            raise WaveformError(f"search {name}: {error}") from None
    return trips


def point_count(log):
    """Transients that the log's interpolated searches ran."""
    return len(POINT.findall(log))


# BANK WEIGHTS

def weights_block(vref, shift):
    """The weights transient at the trim point. With shift, also the input shift of trim code 0
    from mid-code, which centres the in-situ searches at the end codes."""
    lines = [
        *at_point(trim.TRIM_POINT, weights_sequence()),
        f"tran {WEIGHTS_STEP} {WEIGHTS_STOP:.9g}",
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


def weights_from(table, msb_trial):
    """Bank weights in mV from the weights transient's top-plate table."""
    time, top = table["time"], table["v(xadc.top)"]
    top_levels = [value_at(time, top, end) for end in toggle_reads()]
    msb_step = value_at(time, top, WEIGHTS_STOP - READ_BEFORE) - top_levels[-1]
    return trim.bank_weights(top_levels, msb_step, msb_trial)


# PLANS

# the trim point first, then the drift points in order
OFFSET_SEARCHES = ("trim", *(f"drift{index}" for index in range(len(DRIFT_POINTS))))


def offset_points():
    return (trim.TRIM_POINT, *DRIFT_POINTS)


def offset_plan(vref):
    """The full search at the trim point and the short ones from its trip at the drift points, all at mid-code."""
    mid = trial(vref, 1)
    plan = {"trim": search("trim", trim.TRIM_POINT, trim.MID, 1, f"{mid:.9g}", vref, FULL)}
    for index, point in enumerate(DRIFT_POINTS):
        plan[f"drift{index}"] = search(f"drift{index}", point, trim.MID, 1, "trip_trim", vref)
    return plan


def in_situ_plan(env):
    """Searches at the run's own corner: the 127 to 128 and 63 to 64 transitions at trim codes
    0, 16 and 31, DAC patterns 255 and 127, and the mid-code transition after a decision of 1.
    Each starts from the trip point that predicts it best, and they need the weights
    transient's shift_zero."""
    mid, quarter = trial(env.vref, 1), trial(env.vref, 2)
    corner = (env.temp, env.vdd)
    # an offset search at the corner's own point predicts mid16 within a few uV
    same = [name for name, point in zip(OFFSET_SEARCHES, offset_points()) if point == corner]
    plan = {
        "mid16": search("mid16", corner, trim.MID, 1, f"trip_{same[0]}", env.vref, CLOSE) if same
        else search("mid16", corner, trim.MID, 1, "trip_trim", env.vref),
        "mid0": search("mid0", corner, 0, 1, "trip_mid16 + shift_zero", env.vref, CLOSE),
        # the bank is binary, so code 31 sits 15/16 of code 0's shift away on the other side
        "mid31": search("mid31", corner, trim.TOP, 1, "trip_mid16 - shift_zero * 15 / 16", env.vref, CLOSE),
        "quarter16": search("quarter16", corner, trim.MID, 2, f"trip_mid16 - {mid - quarter:.9g}", env.vref),
    }
    # the end codes' quarter trials sit as far from their mid trials as code 16's
    for code in (0, trim.TOP):
        plan[f"quarter{code}"] = search(f"quarter{code}", corner, code, 2, f"trip_mid{code} + trip_quarter16 - trip_mid16",
                                        env.vref, CLOSE)
    for pattern in PATTERNS:
        plan[f"pattern{pattern}"] = search(f"pattern{pattern}", corner, trim.MID, 1,
                                           f"trip_mid16 + {env.vref * pattern / 256 - mid:.9g}", env.vref, pattern=pattern)
    # the same conversion after a decision of 1, last because reset undoes every alter
    plan["after_one"] = ["alterparam prior_q=1.5", "reset",
                         *search("after_one", corner, trim.MID, 1, "trip_mid16", env.vref, CLOSE)]
    return plan


# DECK

def control(plan, before=()):
    """Declarations, then the given lines, then each search of plan {name: lines}."""
    declared = [f"let {name} = 0" for name in VECTORS]
    declared += [f"let {name} = vector({len(READS)})" for name in READ_VECTORS]
    declared += [f"let trip_{name} = 0" for name in plan]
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
        # to 0.3 mV from the trip point at ff and -40 C, unless the reads are breakpoints.
        # KLU takes a fifth off each search and lands within one search step of the
        # default solver's trip points.
        ".option reltol=1e-4 trtol=1 klu",
        ".save v(cmp) v(xadc.top) v(xadc.xcomparator.op) v(xadc.xcomparator.on)"
        " v(xadc.xcomparator.xp) v(xadc.xcomparator.xn)",
        ".control",
        *lines,
        ".endc",
        ".end",
        "",
    ])
