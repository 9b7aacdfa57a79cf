"""Figures of the logic's OpenROAD flow: routing violations, slack at each corner, the clock gate and cell area."""

import json
import re

from piert.bench import BenchError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK_GATE_CELL = re.compile(r"sky130_fd_sc_hd__and2_\d+")

# the detailed router's DRC count after its last pass, and nets that break the antenna rule
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK = re.compile(r"slack (setup|hold) (slow|fast) (\S+)")
CLOCK_GATE = re.compile(r"clock_gate (\S+) (\S+)")
CHIP_AREA = re.compile(r"Chip area for module '\\?([^']+)': (\S+)")


class FlowError(BenchError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def parse_slack(text):
    """Slack in ns of each check at each corner, from the lines that flow/timing.tcl prints."""
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("slack "):
            continue
        match = SLACK.fullmatch(line)
        if not match:
            raise FlowError(f"garbled slack line: {line!r}")
        check, corner, value = match.groups()
        if (check, corner) in slack:
            raise FlowError(f"{check} slack at the {corner} corner given twice")
        slack[(check, corner)] = number(value, f"{check} slack at the {corner} corner")
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slack


def worst(slack, check):
    """The smaller slack of a check over both corners."""
    return min(slack[(check, corner)] for corner in CORNERS)


def parse_clock_gate(text):
    """The one cell of the comparator's clock gate, which must be an AND2."""
    cells = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("clock_gate"):
            match = CLOCK_GATE.fullmatch(line)
            if not match:
                raise FlowError(f"garbled clock gate line: {line!r}")
            cells.append(match.groups())
    if len(cells) != 1:
        raise FlowError(f"the comparator's clock gate is {len(cells)} cells, not one")
    name, cell = cells[0]
    if not CLOCK_GATE_CELL.fullmatch(cell):
        raise FlowError(f"the comparator's clock gate {name} is a {cell}, not an AND2")
    return name, cell


def route_violations(text):
    """Routing DRC errors plus antenna-violating nets from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for name in ROUTE_METRICS:
        if name not in metrics:
            raise FlowError(f"route metrics hold no {name}")
        value = metrics[name]
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{name} is not a count: {value!r}")
        total += value
    return total


def chip_area(text, module):
    """Cell area in um^2 of a module from Yosys's stat -liberty."""
    areas = [number(value, f"area of {name}") for name, value in CHIP_AREA.findall(text) if name == module]
    if len(areas) != 1:
        raise FlowError(f"{len(areas)} chip areas for {module} in the statistics, expected one")
    if areas[0] <= 0:
        raise FlowError(f"chip area of {module} is {areas[0]}")
    return areas[0]


def cell_area(liberty, cell):
    """A cell's area in um^2 from its Liberty text."""
    match = re.search(r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', liberty)
    if not match:
        raise FlowError(f"no cell {cell} in the Liberty")
    following = re.search(r"\bcell\s*\(", liberty[match.end():])
    body = liberty[match.end():match.end() + following.start()] if following else liberty[match.end():]
    area = re.search(r"\barea\s*:\s*([^;\s]+)\s*;", body)
    if not area:
        raise FlowError(f"no area for {cell} in the Liberty")
    value = number(area.group(1), f"area of {cell}")
    if value <= 0:
        raise FlowError(f"area of {cell} is {value}")
    return value
