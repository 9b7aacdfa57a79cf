import pathlib
import subprocess

from piert import model
from piert.bench import ROOT
from trim.ramps import RampError, parse_results, plan_text

MODEL = "model/piert_analog_model.sv"


def call(folder, command, name):
    """Run command in folder, its output kept in NAME.log; a non-zero exit or a FATAL line fails."""
    log_path = folder / f"{name}.log"
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise RampError(f"{command[0]} is not installed") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0 or "FATAL" in log.upper():
        raise RampError(f"{command[0]} failed with {done.returncode}; see {log_path}")
    return log


def compile_bench(folder, top, source):
    """TOP from source, with every RTL file and the model, compiled into folder."""
    rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RampError(f"no RTL in {ROOT / 'rtl'}")
    program = folder / f"{top}.vvp"
    call(folder, ["iverilog", "-g2012", f"-I{ROOT / 'model'}", "-s", top, "-o", str(program), *rtl, str(ROOT / MODEL),
                  str(ROOT / source)], f"{top}_compile")
    return program


class RampRunner:
    """The ramp runner compiled once into a folder, run once a plan."""

    def __init__(self, folder, values):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = model.check_parameters(values)
        self.runs = 0
        self.program = compile_bench(self.folder, "tb_ramp", "model/tb_ramp.sv")

    def __call__(self, ramps):
        """Run the ramps in order after one reset and return their results."""
        name = f"ramps{self.runs}"
        params = self.folder / f"{name}.params"
        # Each run draws its noise from its own seed, so that two runs do not repeat one sequence.
        model.write_parameters(params, {**self.values, "seed": self.values["seed"] + self.runs})
        plan = self.folder / f"{name}.plan"
        plan.write_text(plan_text(ramps))
        self.runs += 1
        log = call(self.folder, ["vvp", "-n", self.program.name, f"+model={params.name}", f"+plan={plan.name}"], name)
        return parse_results(log, ramps)
