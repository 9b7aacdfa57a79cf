import dataclasses
import re
import subprocess

from piert import bench, model, ramp

RTL = ["rtl/piert_clock_gate.sv", "rtl/piert_sar.sv", "rtl/piert_selftest.sv", "rtl/piert_logic.sv"]
MODEL = ["model/piert_analog_model.sv"]
TIMEOUT = 600

# the testbenches carry a timescale and the RTL does not
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]

SUMMARY = re.compile(r"tb_sar summary: checks (\d+) failures (\d+)")

# tb_sar's model instance: transition k at k + 0.2 LSB, nothing else off ideal
SAR_BENCH_OFFSET = 0.2 * ramp.LSB

# offsets that trim codes 0 and 31 cancel, V
TRIM_0_CANCELS = -16e-3
TRIM_31_CANCELS = 15e-3

PASS = {"ifo": 0, "transition": 0, "inl": 0, "dnl": 0}


def failing(*flags, **others):
    """Every flag judged: those named must be 1, the rest 0."""
    return {**PASS, **{flag: 1 for flag in flags}, **others}


@dataclasses.dataclass(frozen=True)
class Case:
    """One model instance and its ramps, each with the figures it must read."""

    name: str
    ramps: tuple
    offset: float = 0.0  # V
    errors: tuple = ()  # (bit, LSB) pairs

    def parameters(self):
        return ramp.model_parameters(offset=self.offset, errors=dict(self.errors))


def short(expected, code=16, stagger=0.0):
    return ((code, "short", stagger), expected)


def full(expected, code=16):
    return ((code, "full", 0.0), expected)


# Levels sit on a quarter-LSB grid from -3 LSB, and every case keeps its
# transitions off that grid, so the interval counts below hold exactly.
# Transition k first shows on sample 4k + 12 + ceil(4 x INL(k)), or the next
# one where 4 x INL(k) is a whole number.
CASES = (
    # IFO: offset, final code and first code
    Case("offset +0.45 LSB", (short(failing(position=18)), full(failing(position=18))), offset=0.45 * ramp.LSB),
    Case("offset +0.55 LSB", (short(failing("ifo", "inl", position=19)), full(failing("ifo", "inl", position=19))),
         offset=0.55 * ramp.LSB),
    Case("offset -0.45 LSB", (short(failing(position=15)), full(failing(position=15))), offset=-0.45 * ramp.LSB),
    Case("offset -0.55 LSB", (short(failing("ifo", "inl", position=14)), full(failing("ifo", "inl", position=14))),
         offset=-0.55 * ramp.LSB),
    Case("gain, INL(255) +0.45 LSB", (full(failing(position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, 0.22), (6, 0.13))),
    Case("gain, INL(255) +0.55 LSB", (full(failing("ifo", "inl", position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, 0.27), (6, 0.18))),
    # Sample 0 already reads code 1. Every transition sits 4.1 LSB early, which
    # the reference counter's two upper bits cannot tell from 0.1 LSB, so INL
    # is not judged here.
    Case("offset -4.1 LSB, first code 1", (short({"ifo": 1, "position": 0}),), offset=-4.1 * ramp.LSB),

    # TRANSITION: code 127 narrowed to 0.3 LSB, then missing
    Case("code 127 0.3 LSB wide", (full(failing("dnl", position=17)),),
         offset=0.05 * ramp.LSB, errors=((7, -0.35), (6, 0.175), (5, 0.0875), (4, 0.04375), (3, 0.04375))),
    Case("code 127 missing", (full({"transition": 1}),),
         offset=0.05 * ramp.LSB, errors=((7, -0.55), (6, 0.275), (5, 0.1375), (4, 0.06875), (3, 0.06875))),
    # Four missing codes alias to one transition in the two LSBs and in the
    # reference counter, so only the full code at the top shows the shift.
    Case("codes 124 to 127 missing", (full(failing("ifo", position=17)),),
         offset=0.05 * ramp.LSB, errors=((7, -4.0),)),
    # A wide code holds the DNL counter at 11 until the next transition.
    Case("code 127 2.75 LSB wide", (full(failing("ifo", "inl", "dnl", position=17)),),
         offset=0.05 * ramp.LSB, errors=((7, 1.75),)),

    # INL: codes 128 to 191 off by the most, DNL within 0.2 LSB
    Case("INL +0.45 LSB", (full(failing(position=18)),), offset=0.45 * ramp.LSB, errors=((6, -0.1),)),
    Case("INL +0.55 LSB", (full(failing("inl", position=18)),), offset=0.45 * ramp.LSB, errors=((7, 0.1), (6, -0.1))),
    Case("INL -0.45 LSB", (full(failing(position=15)),), offset=-0.45 * ramp.LSB, errors=((6, 0.1),)),
    Case("INL -0.55 LSB", (full(failing("inl", position=15)),), offset=-0.45 * ramp.LSB, errors=((7, -0.1), (6, 0.1))),

    # DNL at 127 to 128: intervals of 5, 6, 3 and 2 samples
    Case("DNL +0.25 LSB", (full(failing(position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, 0.125), (6, -0.0625), (5, -0.0625))),
    Case("DNL +0.5 LSB", (full(failing("dnl", position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, 0.25), (6, -0.125), (5, -0.125))),
    Case("DNL -0.25 LSB", (full(failing(position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, -0.125), (6, 0.0625), (5, 0.0625))),
    Case("DNL -0.5 LSB", (full(failing("dnl", position=17)),),
         offset=0.1 * ramp.LSB, errors=((7, -0.25), (6, 0.125), (5, 0.125))),

    # TRIM RANGE ENDS: the offsets that codes 0 and 31 cancel, then left uncancelled
    Case("trim 0, offset -16 mV + 0.1 LSB",
         (short(failing(position=17), code=0), short(failing(position=16), code=0, stagger=0.5),
          full(failing(position=17), code=0)),
         offset=TRIM_0_CANCELS + 0.1 * ramp.LSB),
    Case("trim 0, offset -16 mV + 0.45 LSB", (short(failing(position=18), code=0), full(failing(position=18), code=0)),
         offset=TRIM_0_CANCELS + 0.45 * ramp.LSB),
    Case("trim 0, offset -16 mV + 0.55 LSB",
         (short(failing("ifo", "inl", position=19), code=0), full(failing("ifo", "inl", position=19), code=0)),
         offset=TRIM_0_CANCELS + 0.55 * ramp.LSB),
    Case("trim 31, offset +15 mV + 0.1 LSB",
         (short(failing(position=17), code=31), short(failing(position=16), code=31, stagger=0.5),
          full(failing(position=17), code=31)),
         offset=TRIM_31_CANCELS + 0.1 * ramp.LSB),
    Case("trim 31, offset +15 mV - 0.45 LSB", (short(failing(position=15), code=31), full(failing(position=15), code=31)),
         offset=TRIM_31_CANCELS - 0.45 * ramp.LSB),
    Case("trim 31, offset +15 mV - 0.55 LSB",
         (short(failing("ifo", "inl", position=14), code=31), full(failing("ifo", "inl", position=14), code=31)),
         offset=TRIM_31_CANCELS - 0.55 * ramp.LSB),
    # 16 mV late reads sample 30 and 15 mV early sample 4, where a 4-bit count would wrap
    Case("trim 0 and 31 on no offset",
         (short(failing("ifo", "inl", position=30), code=0), short(failing("ifo", "inl", position=4), code=31))),
)


class LogicBenchError(bench.BenchError):
    pass


def run_folder():
    folder = bench.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, folder, log_path, log=""):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise LogicBenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicBenchError(f"{command[0]} ran past {TIMEOUT} s") from None
    log += f"$ {' '.join(command)}\n{result.stdout}{result.stderr}"
    log_path.write_text(log)
    if result.returncode != 0:
        raise LogicBenchError(f"{command[0]} exited with {result.returncode}; see {log_path}")
    return log


def compile_testbench(top, folder, sources):
    program = folder / f"{top}.vvp"
    paths = [str(bench.ROOT / path) for path in sources]
    log = run(["iverilog", *IVERILOG_FLAGS, "-s", top, "-o", str(program), *paths], folder, folder / f"{top}.log")
    return program, log


def run_testbench(top, folder, sources=None, arguments=()):
    """Compile TOP with the RTL and its own file, run it in folder and return its output."""
    sources = sources or RTL + [f"benches/{top}.sv"]
    program, log = compile_testbench(top, folder, sources)
    return run(["vvp", "-n", program.name, *arguments], folder, folder / f"{top}.log", log)


def summary_counts(log, prefix, pattern):
    """The one summary line of a testbench, as its two counts."""
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise LogicBenchError(f"no '{prefix}' line: the testbench did not finish")
    if len(lines) > 1:
        raise LogicBenchError(f"{len(lines)} '{prefix}' lines, expected one")
    match = pattern.fullmatch(lines[0])
    if not match:
        raise LogicBenchError(f"garbled summary: {lines[0]!r}")
    checks, count = (int(group) for group in match.groups())
    if checks == 0:
        raise LogicBenchError("the testbench made no checks")
    return checks, count


def parse_failures(log):
    checks, failures = summary_counts(log, "tb_sar summary:", SUMMARY)
    if failures > checks:
        raise LogicBenchError(f"{failures} failures in {checks} checks")
    return failures


def echo(log, prefix, limit=10):
    lines = [line for line in log.splitlines() if line.startswith(prefix)]
    for line in lines[:limit]:
        print(line)
    if len(lines) > limit:
        print(f"... and {len(lines) - limit} more")


def judge(case, ramps):
    """One miss line for each ramp of a case that read a figure it must not."""
    if len(ramps) != len(case.ramps):
        raise LogicBenchError(f"{case.name}: {len(ramps)} ramps reported for {len(case.ramps)} planned")
    lines = []
    for found, (planned, expected) in zip(ramps, case.ramps):
        code, kind, stagger = planned
        if (found.trim, found.kind, found.stagger) != (code, kind, stagger):
            raise LogicBenchError(f"{case.name}: ramp {found.index} is not the one planned")
        wrong = ramp.misses(found, expected)
        if wrong:
            lines.append(f"miss: {case.name}, ramp {found.index} ({kind}, trim {code}): {'; '.join(wrong)}")
    return lines


def run_cases(folder, cases=CASES):
    sources = RTL + MODEL + ["model/tb_ramp.sv"]
    program, _ = compile_testbench("tb_ramp", folder, sources)
    lines = []
    for number, case in enumerate(cases):
        parameters = folder / f"case{number}.model"
        plan = folder / f"case{number}.plan"
        model.write_parameters(parameters, case.parameters())
        plan.write_text(ramp.plan_text([planned for planned, _ in case.ramps]))
        log = run(["vvp", "-n", program.name, f"+model={parameters.name}", f"+plan={plan.name}"],
                  folder, folder / f"case{number}.log")
        lines += judge(case, ramp.parse_ramps(log))
    return lines


def main():
    folder = run_folder()
    parameters = folder / "tb_sar.model"
    model.write_parameters(parameters, ramp.model_parameters(offset=SAR_BENCH_OFFSET))
    log = run_testbench("tb_sar", folder, RTL + MODEL + ["benches/tb_sar.sv"], [f"+model={parameters.name}"])
    failures = parse_failures(log)
    echo(log, "FAIL")

    missed = run_cases(folder)
    ramps = sum(len(case.ramps) for case in CASES)
    print(f"self-test cases: {len(CASES)} model instances, {ramps} ramps, {len(missed)} missed")
    for line in missed:
        print(line)
    print(f"failures = {failures + len(missed)}")


if __name__ == "__main__":
    bench.script(main, "logic bench failed")
