"""The PIERT logic built for ngspice's d_cosim with Icarus."""

import subprocess

from piert.bench import ROOT, BenchError

SOURCES = (
    "rtl/piert_clock_gate.sv",
    "rtl/piert_sar.sv",
    "rtl/piert_selftest.sv",
    "rtl/piert_logic.sv",
    "rtl/piert_logic_cosim.sv",
)


def build(folder):
    """Compile the logic into the run folder and return the bench subcircuit text for it."""
    vvp = folder / "piert_logic_cosim.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-s", "piert_logic_cosim", "-o", str(vvp)] + [str(ROOT / source) for source in SOURCES],
        capture_output=True, text=True,
    )
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    template = (ROOT / "benches" / "piert_logic.spice").read_text()
    if "@VVP@" not in template:
        raise BenchError("benches/piert_logic.spice has no @VVP@ token")
    # ngspice lowercases the netlist, quoted strings too, so an absolute path with
    # capitals (the corner's run folder) is lost; ngspice runs in the folder itself
    return template.replace("@VVP@", vvp.name)
