import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
TOOLS = ("iverilog", "yosys", "magic", "ngspice", "vvp", "signoff")
STUB = """#!/bin/sh
{{ echo "call {name} $*"; env; echo "end {name}"; }} >> {log}
{run}
"""


def fresh_copy(target):
    """The project's tracked files as they stand, with no build/ beside them."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in filter(None, listed.stdout.split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def stubs(folder, log):
    """Every tool that the build calls records its environment and fails; python records and runs."""
    folder.mkdir()
    for name in TOOLS:
        (folder / name).write_text(STUB.format(name=name, log=log, run="exit 1"))
    (folder / "python").write_text(STUB.format(name="python", log=log, run=f'exec {sys.executable} "$@"'))
    for path in folder.iterdir():
        path.chmod(0o755)


def calls(log):
    """[(tool, arguments, {variable: value})] in the order the recipes made them."""
    found = []
    for block in log.read_text().split("\nend ")[:-1] if log.is_file() else []:
        lines = block.strip().splitlines()
        start = max(index for index, line in enumerate(lines) if line.startswith("call "))
        environment = dict(line.split("=", 1) for line in lines[start + 1:] if "=" in line)
        _, tool, *arguments = lines[start].split()
        found.append((tool, arguments, environment))
    return found


def test_make_trim_keeps_temp_and_corner_out_of_every_recipe(tmp_path):
    project = tmp_path / "project"
    fresh_copy(project)
    log = tmp_path / "calls.log"
    stubs(tmp_path / "bin", log)
    environment = {key: value for key, value in os.environ.items() if key not in ("TEMP", "CORNER", "MAKEFLAGS")}
    environment["PATH"] = f"{tmp_path / 'bin'}:{environment['PATH']}"
    done = subprocess.run(["make", "--no-print-directory", "trim", "CORNER=ss", "TEMP=-40", f"PYTHON={tmp_path / 'bin' / 'python'}"],
                          cwd=project, env=environment, capture_output=True, text=True, timeout=120)

    # the argument check runs, then the build reaches its first tool, whose stub fails it
    assert done.returncode != 0
    made = calls(log)
    tools = [tool for tool, _, _ in made]
    assert tools[0] == "python" and "iverilog" in tools, (tools, done.stdout, done.stderr)
    assert made[0][1] == ["-m", "trim.oneoff", "--check", "--corner", "ss", "--temp", "-40"]
    for tool, _, seen in made:
        assert "TEMP" not in seen and "CORNER" not in seen, tool
        assert "TEMP=" not in seen.get("MAKEFLAGS", "") and "CORNER=" not in seen.get("MAKEFLAGS", ""), tool


@pytest.mark.parametrize("target, simulation", [
    ("typical", "signoff sim signoff/piert.toml conversion"),
    ("bist", "signoff sim signoff/piert.toml bist"),
    ("drift", "-m piert.drift"),
    ("crossings", "signoff run crossings/crossings.toml"),
])
def test_customer_target_draws_the_array_before_it_simulates(tmp_path, target, simulation):
    # the extracted array is read from build/layout, which a fresh clone lacks
    project = tmp_path / "project"
    fresh_copy(project)
    done = subprocess.run(["make", "--no-print-directory", "-n", target], cwd=project,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    drawn = [index for index, line in enumerate(lines) if "magic" in line and "piert_cdac_array.tcl" in line]
    simulated = [index for index, line in enumerate(lines) if simulation in line]
    assert drawn and simulated, done.stdout
    assert drawn[0] < simulated[0]
