import pathlib

import pytest

from piert import flow

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slack_known_answer():
    slack = flow.parse_slack(case("flow_timing.log"))
    assert slack[("setup", "slow")] == pytest.approx(215.439545)
    assert slack[("hold", "fast")] == pytest.approx(0.264111)
    assert flow.worst(slack, "setup") == pytest.approx(215.439545)
    assert flow.worst(slack, "hold") == pytest.approx(0.264111)


def test_worst_slack_found_at_either_corner():
    slow_worse = {("hold", "slow"): -0.2, ("hold", "fast"): 0.3}
    fast_worse = {("hold", "slow"): 0.3, ("hold", "fast"): -0.2}
    assert flow.worst(slow_worse, "hold") == -0.2
    assert flow.worst(fast_worse, "hold") == -0.2


@pytest.mark.parametrize("name", ["flow_timing_no_fast_hold.log", "flow_timing_garbled.log"])
def test_bad_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case(name))


def test_repeated_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack(case("flow_timing.log") + "slack hold fast 0.5\n")


def test_empty_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("")


def test_clock_gate_is_one_and2():
    text = case("flow_timing.log")
    assert flow.parse_clock_gate(text, "sar.comparator_clock") == ("sar.comparator_clock/_0_", "sky130_fd_sc_hd__and2_1")
    assert flow.parse_clock_gate(text, "selftest.last_gate") == ("selftest.last_gate/_0_", "sky130_fd_sc_hd__and2_1")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_gate(case("flow_timing_split_gate.log"), "sar.comparator_clock")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_gate("clock_gate sar.comparator_clock/_0_ sky130_fd_sc_hd__or2_1\n", "sar.comparator_clock")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_gate(text.replace("clock_gate", "no_gate"), "sar.comparator_clock")


@pytest.mark.parametrize("gate", flow.CLOCK_GATES)
def test_each_clock_gate_is_found_apart(gate):
    lines = [line for line in case("flow_timing.log").splitlines() if not line.startswith(f"clock_gate {gate}/")]
    with pytest.raises(flow.FlowError):
        flow.parse_clock_gate("\n".join(lines), gate)
    others = [other for other in flow.CLOCK_GATES if other != gate]
    for other in others:
        assert flow.parse_clock_gate("\n".join(lines), other)[0].startswith(other + "/")


def test_route_violations_count_drc_and_antenna():
    assert flow.route_violations(case("flow_route.json")) == 5


@pytest.mark.parametrize("text", [case("flow_route_no_drc.json"), "not json", '{"detailedroute__route__drc_errors": -1,'
                                  ' "detailedroute__antenna__violating__nets": 0}',
                                  '{"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}'])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_chip_area_known_answer_and_missing_module():
    assert flow.chip_area(case("flow_stat.txt"), "piert_selftest") == pytest.approx(1694.1248)
    with pytest.raises(flow.FlowError):
        flow.chip_area(case("flow_stat.txt"), "piert_logic")


def test_cell_area_from_liberty():
    liberty = (
        'cell ("sky130_fd_sc_hd__nand2_1") {\n  area : 3.7536;\n  pin ("A") { }\n}\n'
        'cell ("sky130_fd_sc_hd__nand2_2") {\n  area : 6.256;\n}\n'
        'cell ("sky130_fd_sc_hd__inv_1") {\n  pin ("A") { }\n}\n'
        'cell ("sky130_fd_sc_hd__buf_1") {\n  area : 3.75;\n}\n'
    )
    assert flow.cell_area(liberty, "sky130_fd_sc_hd__nand2_1") == pytest.approx(3.7536)
    assert flow.cell_area(liberty, "sky130_fd_sc_hd__nand2_2") == pytest.approx(6.256)
    with pytest.raises(flow.FlowError):
        flow.cell_area(liberty, "sky130_fd_sc_hd__inv_1")
    with pytest.raises(flow.FlowError):
        flow.cell_area(liberty, "sky130_fd_sc_hd__nor2_1")


# the case netlist: a NAND feeding both flops' cones and output y, a buffer
# before the first flop and an inverter before the second
PARTS = {"first": ("inner.first",), "second": ("inner.second", "y", "z")}


def test_part_areas_known_answer():
    areas = flow.part_areas(case("flow_parts.json"), "top", PARTS)
    assert areas == {"first": pytest.approx(25.0), "second": pytest.approx(22.0), flow.SHARED: pytest.approx(3.0)}


def test_part_areas_follow_the_registers_not_the_order():
    swapped = {"second": ("inner.second", "y", "z"), "first": ("inner.first",)}
    areas = flow.part_areas(case("flow_parts.json"), "top", swapped)
    assert areas["first"] == pytest.approx(25.0)
    assert areas["second"] == pytest.approx(22.0)


def test_output_logic_goes_to_the_port_part():
    parts = {"first": ("inner.first", "y"), "second": ("inner.second", "z")}
    areas = flow.part_areas(case("flow_parts.json"), "top", parts)
    assert areas == {"first": pytest.approx(28.0), "second": pytest.approx(22.0), flow.SHARED: pytest.approx(0.0)}


@pytest.mark.parametrize("parts", [
    {"second": ("inner.second", "y", "z")},                                         # a flop in no part
    {"first": ("inner.first",), "second": ("inner.second", "y")},                   # an output in no part
    {"first": ("inner.first", "inner.old"), "second": ("inner.second", "y", "z")},  # a stale name
    {"first": ("inner.first", "y"), "second": ("inner.second", "y", "z")},          # a name in two parts
])
def test_part_table_that_does_not_fit_fails(parts):
    with pytest.raises(flow.FlowError):
        flow.part_areas(case("flow_parts.json"), "top", parts)


def test_flop_named_in_two_parts_fails():
    text = case("flow_parts.json").replace('"z": {"hide_name": 0, "bits": [6, "0"]}',
                                           '"z": {"hide_name": 0, "bits": [6, "0"]}, "w": {"hide_name": 0, "bits": [6]}')
    parts = {"first": ("inner.first", "w"), "second": ("inner.second", "y", "z")}
    with pytest.raises(flow.FlowError):
        flow.part_areas(text, "top", parts)


@pytest.mark.parametrize("text", [
    case("flow_parts.json")[:-40],
    case("flow_parts.json").replace('"area": "5.0"', '"width": "5.0"'),
    case("flow_parts.json").replace('"X": "output"', '"Z": "output"'),
    case("flow_parts.json").replace('"connections": {"A": [5], "Y": [9]}', '"connections": {"A": [5], "Y": [10]}'),
    "[]",
])
def test_bad_netlist_fails(text):
    with pytest.raises(flow.FlowError):
        flow.part_areas(text, "top", PARTS)


def test_missing_top_fails():
    with pytest.raises(flow.FlowError):
        flow.part_areas(case("flow_parts.json"), "piert_logic", PARTS)
