import os
import pathlib
import subprocess

from piert import bench, flow

RTL = ["rtl/piert_clock_gate.sv", "rtl/piert_sar.sv", "rtl/piert_selftest.sv", "rtl/piert_logic.sv"]
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ROUTE_METRICS = "logs/sky130hd/piert_logic/base/5_2_route.json"
FLOW_TIMEOUT = 1800
SYNTH_TIMEOUT = 300

# the reference paper's BIST for an 8-bit ADC at a half-LSB tolerance, m = 2 (Table 1)
PAPER_GATES = 162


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


def nand2_equivalents(folder, top, liberty):
    """Cell area of a module mapped to the typical hd Liberty, over the area of nand2_1."""
    sources = " ".join(str(bench.ROOT / path) for path in RTL)
    dont_use = "-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*"
    script = (
        f"read_slang {sources} --top {top}; setattr -mod -unset keep_hierarchy; synth -flatten -top {top}; "
        f"dfflibmap -liberty {liberty} {dont_use}; abc -liberty {liberty} {dont_use}; opt_clean; "
        f"stat -liberty {liberty}"
    )
    environment = {**os.environ, "TMPDIR": "/tmp", "TERM": os.environ.get("TERM", "dumb")}
    text = run(["yosys", "-p", script], folder, f"size_{top}.log", SYNTH_TIMEOUT, environment)
    return flow.chip_area(text, top) / flow.cell_area(read(liberty), "sky130_fd_sc_hd__nand2_1")


def main():
    folder = bench.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowBenchError("PDK_ROOT is not set")
    liberty = pathlib.Path(kit) / TYPICAL_LIBERTY

    selftest = nand2_equivalents(folder, "piert_selftest", liberty)
    whole = nand2_equivalents(folder, "piert_logic", liberty)
    print(f"size at tt: self-test {selftest:.0f} NAND2 equivalents, whole logic {whole:.0f}, "
          f"against {PAPER_GATES} gates for the reference paper's 8-bit self-test")

    run([str(bench.ROOT / "flow" / "run.sh"), str(folder)], folder, "flow.log", FLOW_TIMEOUT)
    timing = read(folder / "timing.log")
    slack = flow.parse_slack(timing)
    name, cell = flow.parse_clock_gate(timing)
    violations = flow.route_violations(read(folder / ROUTE_METRICS))

    print(f"comparator clock gate: {name}, one {cell}")
    for check in flow.CHECKS:
        corners = ", ".join(f"{corner} {slack[(check, corner)]:.3f} ns" for corner in flow.CORNERS)
        print(f"{check} slack with the 5% derate: {corners}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {flow.worst(slack, 'setup'):.4f}")
    print(f"hold_slack_ns = {flow.worst(slack, 'hold'):.4f}")


if __name__ == "__main__":
    bench.script(main, "flow bench failed")
