"""Figures of the logic's OpenROAD flow: routing violations, slack at each corner, the clock gates and cell area."""

import json
import re

from piert.bench import BenchError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCK_GATE_CELL = re.compile(r"sky130_fd_sc_hd__and2_\d+")
# the comparator clock and the clock of the self-test's last_position
CLOCK_GATES = ("sar.comparator_clock", "selftest.last_gate")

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


def parse_clock_gate(text, gate):
    """The one cell of the clock gate instance gate, which must be an AND2."""
    cells = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("clock_gate"):
            match = CLOCK_GATE.fullmatch(line)
            if not match:
                raise FlowError(f"garbled clock gate line: {line!r}")
            if match.group(1).startswith(gate + "/"):
                cells.append(match.groups())
    if len(cells) != 1:
        raise FlowError(f"the clock gate {gate} is {len(cells)} cells, not one")
    name, cell = cells[0]
    if not CLOCK_GATE_CELL.fullmatch(cell):
        raise FlowError(f"the clock gate {name} is a {cell}, not an AND2")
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


# PARTS OF A FLAT NETLIST

# clock and latch enable pins of the kit's sequential cells
SEQUENTIAL_PINS = ("CLK", "CLK_N", "GATE", "GATE_N")
SHARED = "shared"


def netlist_module(text, top):
    """The top module of a Yosys JSON netlist, with the area of every library cell it reads."""
    try:
        netlist = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"netlist is not JSON: {error}") from None
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise FlowError(f"netlist holds no module {top}")
    areas = {}
    for name, module in modules.items():
        area = module.get("attributes", {}).get("area")
        if area is not None:
            areas[name] = number(area, f"area of {name}")
    return modules[top], areas


def part_areas(text, top, parts):
    """Cell area in um^2 of each part of a flat Yosys JSON netlist, and under SHARED the logic of several parts.

    parts maps a part to the registers and output ports that it holds. A flop
    goes to the part that names its output net, and logic to every part whose
    flop inputs or output ports it feeds.
    """
    module, areas = netlist_module(text, top)
    owner = {}
    for part, names in parts.items():
        for name in names:
            if name in owner:
                raise FlowError(f"{name} is in both {owner[name]} and {part}")
            owner[name] = part

    names_of = {}
    for name, net in module.get("netnames", {}).items():
        if not net.get("hide_name"):
            for bit in net["bits"]:
                names_of.setdefault(bit, []).append(name)

    cells = module.get("cells", {})
    driver, flops, used = {}, {}, set()
    for name, cell in cells.items():
        if cell["type"] not in areas:
            raise FlowError(f"no area for {name}, a {cell['type']}")
        directions = cell.get("port_directions", {})
        missing = [pin for pin in cell["connections"] if pin not in directions]
        if missing:
            raise FlowError(f"{name} has pins of no direction: {', '.join(missing)}")
        outputs = [bit for pin, bits in cell["connections"].items() if directions[pin] == "output" for bit in bits]
        for bit in outputs:
            driver[bit] = name
        if any(pin in cell["connections"] for pin in SEQUENTIAL_PINS):
            registers = {net for bit in outputs for net in names_of.get(bit, []) if net in owner}
            found = {owner[net] for net in registers}
            if len(found) != 1:
                nets = sorted({net for bit in outputs for net in names_of.get(bit, [])})
                raise FlowError(f"flop {name} ({', '.join(nets) or 'no name'}) is in {len(found)} parts, not one")
            flops[name] = found.pop()
            used |= registers

    # SINKS
    sinks = []
    for name, part in flops.items():
        cell = cells[name]
        sinks.append((part, [bit for pin, bits in cell["connections"].items()
                             if cell["port_directions"][pin] == "input" for bit in bits]))
    for name, port in module.get("ports", {}).items():
        if port["direction"] != "output":
            continue
        if name not in owner:
            raise FlowError(f"output {name} is in no part")
        sinks.append((owner[name], port["bits"]))
        used.add(name)
    stale = sorted(set(owner) - used)
    if stale:
        raise FlowError(f"no register or output named {', '.join(stale)}")

    # LOGIC CONES
    feeds = {}
    for part, bits in sinks:
        stack = list(bits)
        while stack:
            name = driver.get(stack.pop())
            if name is None or name in flops or part in feeds.setdefault(name, set()):
                continue
            feeds[name].add(part)
            cell = cells[name]
            stack += [bit for pin, bits in cell["connections"].items()
                      if cell["port_directions"][pin] == "input" for bit in bits]

    totals = {part: 0.0 for part in parts}
    totals[SHARED] = 0.0
    for name, cell in cells.items():
        if name in flops:
            part = flops[name]
        elif not feeds.get(name):
            raise FlowError(f"{name} feeds no register or output")
        else:
            part = next(iter(feeds[name])) if len(feeds[name]) == 1 else SHARED
        totals[part] += areas[cell["type"]]
    return totals
