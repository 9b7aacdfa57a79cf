import pathlib
import subprocess

from piert import model
from piert.bench import ROOT
from trim.ramps import RampError, parse_results, plan_text

SOURCES = ("model/piert_analog_model.sv", "model/tb_ramp.sv")


class RampRunner:
    """The ramp runner compiled once into a folder, run once a plan."""

    def __init__(self, folder, values):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = model.check_parameters(values)
        self.runs = 0
        rtl = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
        if not rtl:
            raise RampError(f"no RTL in {ROOT / 'rtl'}")
        self.program = self.folder / "tb_ramp.vvp"
        self._call(["iverilog", "-g2012", "-s", "tb_ramp", "-o", str(self.program), *rtl,
                    *(str(ROOT / source) for source in SOURCES)], "tb_ramp_compile")

    def _call(self, command, name):
        log_path = self.folder / f"{name}.log"
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except FileNotFoundError:
            raise RampError(f"{command[0]} is not installed") from None
        log = done.stdout + done.stderr
        log_path.write_text(log)
        if done.returncode != 0:
            raise RampError(f"{command[0]} exited with {done.returncode}; see {log_path}")
        return log

    def __call__(self, ramps):
        """Run the ramps in order after one reset and return their results."""
        name = f"ramps{self.runs}"
        params = self.folder / f"{name}.params"
        # Each run draws its noise from its own seed, so that two runs do not repeat one sequence.
        model.write_parameters(params, {**self.values, "seed": self.values["seed"] + self.runs})
        plan = self.folder / f"{name}.plan"
        plan.write_text(plan_text(ramps))
        self.runs += 1
        log = self._call(["vvp", "-n", self.program.name, f"+model={params.name}", f"+plan={plan.name}"], name)
        if "FATAL" in log.upper():
            raise RampError(f"the ramp runner stopped: see {self.folder / (name + '.log')}")
        return parse_results(log, ramps)
