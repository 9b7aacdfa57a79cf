import os
import pathlib
import subprocess

from piert import bench, flow

RTL = ["rtl/piert_clock_gate.sv", "rtl/piert_sar.sv", "rtl/piert_selftest.sv", "rtl/piert_logic.sv"]
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ROUTE_METRICS = "logs/sky130hd/piert_logic/base/5_2_route.json"
FLOW_TIMEOUT = 1800
SYNTH_TIMEOUT = 300

NAND2 = "sky130_fd_sc_hd__nand2_1"

# the reference paper's BIST for an 8-bit ADC at a half-LSB tolerance, m = 2 (Table 1)
PAPER_GATES = 162

# PARTS OF THE LOGIC
# Registers by their names in the flat netlist, and output ports.
SEQUENCER = {
    "sequencer": ("sar.running", "sar.cycle", "sar.sample", "sar.convert_to_h21", "sar.trim_held",
                  "sar.convert_from_h5", "sar.deciding", "sar.dac", "sar.data", "sar.done",
                  "sample", "convert", "dac", "cmp_clk", "tdrv", "data", "done"),
    "gain code latch and decode": ("sar.gain_held", "gain_up", "gain_down"),
}
SELFTEST = {
    "ramp control": ("selftest.ramp_start_last", "selftest.armed", "selftest.sample_last", "selftest.running",
                     "selftest.full", "selftest.test_done", "test_done"),
    "sample counter": ("selftest.index",),
    "first position": ("selftest.position_found", "selftest.first_position", "first_position"),
    "last position capture": ("selftest.tracking", "selftest.last_position", "last_position"),
    "IFO detector": ("selftest.flag_ifo", "flag_ifo"),
    "transition detector": ("selftest.expected", "selftest.flag_transition", "flag_transition"),
    "INL detector": ("selftest.reference", "selftest.flag_inl", "flag_inl"),
    "DNL detector": ("selftest.updown", "selftest.rising", "selftest.interval_open", "selftest.flag_dnl", "flag_dnl"),
}


class FlowBenchError(bench.BenchError):
    pass


def run(command, folder, log_name, timeout, environment=None):
    log_path = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout, env=environment)
    except FileNotFoundError:
        raise FlowBenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise FlowBenchError(f"{command[0]} ran past {timeout} s") from None
    log_path.write_text(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise FlowBenchError(f"{command[0]} exited with {result.returncode}; see {log_path}")
    return result.stdout


def read(path):
    if not path.is_file():
        raise FlowBenchError(f"{path}: no such file")
    return path.read_text()


def synthesise(folder, top, liberty, netlist=None):
    """Map a module flat to the typical hd Liberty and return its cell area in um^2, writing its JSON netlist if asked."""
    sources = " ".join(str(bench.ROOT / path) for path in RTL)
    dont_use = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
    script = (
        f"read_slang {sources} --top {top}; setattr -mod -unset keep_hierarchy; synth -flatten -top {top}; "
        f"dfflibmap -liberty {liberty} {dont_use}; abc -liberty {liberty} {dont_use}; opt_clean; "
        f"stat -liberty {liberty}"
    )
    # the cells' pin directions and areas go into the netlist with the Liberty read as black boxes
    if netlist:
        script += f"; read_liberty -lib {liberty}; write_json {netlist}"
    environment = {**os.environ, "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "dumb")}
    text = run(["yosys", "-p", script], folder, f"size_{top}.log", SYNTH_TIMEOUT, environment)
    return flow.chip_area(text, top)


def part_sizes(folder, liberty, nand2):
    """NAND2 equivalents of each part of the whole logic, and of the whole."""
    netlist = folder / "piert_logic.json"
    whole = synthesise(folder, "piert_logic", liberty, netlist)
    areas = flow.part_areas(read(netlist), "piert_logic", {**SEQUENCER, **SELFTEST})
    if abs(sum(areas.values()) - whole) > 1e-6 * whole:
        raise FlowBenchError(f"the parts add up to {sum(areas.values()):.3f} um2, the logic to {whole:.3f}")
    return {part: area / nand2 for part, area in areas.items()}, whole / nand2


def main():
    folder = bench.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowBenchError("PDK_ROOT is not set")
    liberty = pathlib.Path(kit) / TYPICAL_LIBERTY

    nand2 = flow.cell_area(read(liberty), NAND2)
    selftest = synthesise(folder, "piert_selftest", liberty) / nand2
    parts, whole = part_sizes(folder, liberty, nand2)
    print(f"size at tt: self-test {selftest:.0f} NAND2 equivalents, whole logic {whole:.0f}, "
          f"against {PAPER_GATES} gates for the reference paper's 8-bit self-test")
    print("size by part of the whole logic, NAND2 equivalents:")
    for part in (*SEQUENCER, *SELFTEST, flow.SHARED):
        print(f"  {part} {parts[part]:.1f}")
    print(f"  self-test parts together {sum(parts[part] for part in SELFTEST):.1f}")

    run([str(bench.ROOT / "flow" / "run.sh"), str(folder)], folder, "flow.log", FLOW_TIMEOUT)
    timing = read(folder / "timing.log")
    slack = flow.parse_slack(timing)
    gates = [flow.parse_clock_gate(timing, gate) for gate in flow.CLOCK_GATES]
    violations = flow.route_violations(read(folder / ROUTE_METRICS))

    for name, cell in gates:
        print(f"clock gate: {name}, one {cell}")
    for check in flow.CHECKS:
        corners = ", ".join(f"{corner} {slack[(check, corner)]:.3f} ns" for corner in flow.CORNERS)
        print(f"{check} slack with the 5% derate: {corners}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {flow.worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {flow.worst(slack, 'hold'):.4f}")
    print(f"last_position_nand2 = {parts['last position capture']:.1f}")


if __name__ == "__main__":
    bench.script(main, "flow bench failed")
