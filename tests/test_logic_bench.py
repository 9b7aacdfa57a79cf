import os
import pathlib
import subprocess
import sys

import pytest

from benches.logic import LogicBenchError, parse_failures
from benches.reset import parse_unknown_outputs

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def case(name):
    return (CASES / name).read_text()


def test_sar_summary_read():
    assert parse_failures(case("logic_sar_pass.log")) == 0


def test_sar_failures_counted():
    assert parse_failures(case("logic_sar_failures.log")) == 3


@pytest.mark.parametrize("name", ["logic_sar_garbled.log", "logic_sar_timeout.log", "logic_sar_no_checks.log"])
def test_sar_bad_summary_fails(name):
    with pytest.raises(LogicBenchError):
        parse_failures(case(name))


def test_sar_repeated_summary_fails():
    log = case("logic_sar_pass.log")
    with pytest.raises(LogicBenchError):
        parse_failures(log + log)


def test_sar_more_failures_than_checks_fails():
    with pytest.raises(LogicBenchError):
        parse_failures("tb_sar summary: checks 5 failures 6\n")


def test_reset_summary_read():
    assert parse_unknown_outputs(case("logic_reset_pass.log")) == 0


def test_reset_unknown_counted():
    assert parse_unknown_outputs(case("logic_reset_unknown.log")) == 2


def test_reset_garbled_fails():
    with pytest.raises(LogicBenchError):
        parse_unknown_outputs(case("logic_reset_garbled.log"))


def test_reset_missing_fails():
    with pytest.raises(LogicBenchError):
        parse_unknown_outputs(case("logic_sar_pass.log"))


def test_reset_more_unknown_than_outputs_fails():
    with pytest.raises(LogicBenchError):
        parse_unknown_outputs("tb_reset summary: checks 93 unknown outputs 53\n")


@pytest.mark.parametrize("bench", ["benches.logic", "benches.reset", "benches.flow"])
def test_script_without_run_folder_exits_nonzero(bench):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "= " not in result.stdout


def test_judge_lists_a_miss_and_refuses_an_unplanned_ramp():
    from benches import logic
    from piert import ramp

    found = ramp.parse_ramps(case("ramp_pass.log"))
    planned = logic.Case("two ramps", (logic.short(logic.failing(position=17)),
                                       ((0, "full", 0.5), logic.failing("ifo", "inl", position=30))))
    assert logic.judge(planned, found) == []
    strict = logic.Case("two ramps", (logic.short(logic.failing(position=17)),
                                      ((0, "full", 0.5), logic.failing("ifo", position=30))))
    assert logic.judge(strict, found) == ["miss: two ramps, ramp 1 (full, trim 0): inl 1, expected 0"]
    other = logic.Case("two ramps", (logic.short(logic.failing(position=17)),
                                     ((31, "full", 0.5), logic.failing("ifo", "inl", position=30))))
    with pytest.raises(LogicBenchError):
        logic.judge(other, found)
    with pytest.raises(LogicBenchError):
        logic.judge(planned, found[:1])
