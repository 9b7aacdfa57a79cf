import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from piert import settling
from piert.waveform import WaveformError, read_table

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent

# The synthetic tables follow the bench's schedule with a top-plate gain of
# 0.96 and these input-referred errors (LSB) on the steps.
LATE_WORST = {(0.0, 0.9): 0.1, (0.9, 1.2): 0.07, (1.2, 0.0): -0.05, (0.0, 1.2): 0.03, (1.2, 0.9): -0.2, (0.9, 0.0): 0.01}
EARLY_WORST = {**LATE_WORST, (0.0, 0.9): 0.2, (1.2, 0.9): -0.1}


def errors_of(name):
    return settling.step_errors(settling.read_events(read_table(CASES / name)))


def run_script(tmp_path, case, other="settling_worst_mild.txt"):
    """The script on case at gain code 63 and other at gain code 1; None leaves a table out."""
    for code, name in zip(settling.GAIN_CODES, (case, other)):
        if name is not None:
            shutil.copy(CASES / name, tmp_path / settling.table_name(code))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "piert.settling"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS

@pytest.mark.parametrize("name, expected", [("settling_worst_late.txt", LATE_WORST),
                                            ("settling_worst_early.txt", EARLY_WORST)])
def test_step_errors_keep_size_and_sign(name, expected):
    errors, gain = errors_of(name)
    assert gain == pytest.approx(0.96, abs=1e-6)
    found = {(round(before, 3), round(level, 3)): error for before, level, error in errors}
    assert found == pytest.approx(expected, abs=1e-4)


def test_warm_up_sample_is_skipped():
    events = settling.read_events(read_table(CASES / "settling_worst_late.txt"))
    assert len(events) == 9
    assert [event["lead"] is None for event in events[:2]] == [True, False]


def test_step_lead_is_the_sampling_window():
    events = settling.read_events(read_table(CASES / "settling_worst_late.txt"))
    leads = [event["lead"] for event in events if event["lead"] is not None]
    assert leads == pytest.approx([4 / 2.4e6] * 6, abs=2e-9)


def test_first_trial_read_one_half_cycle_in():
    events = settling.read_events(read_table(CASES / "settling_worst_late.txt"))
    _, gain = settling.references_and_gain(events)
    assert settling.trial_settling(events, gain) == pytest.approx(0, abs=1e-9)
    events[3]["trial"] = events[3]["top"] + 0.5 * gain * settling.LSB
    assert settling.trial_settling(events, gain) == pytest.approx(0.5)


# WORST OF UNEQUAL VALUES, BOTH ORDERS

@pytest.mark.parametrize("name", ["settling_worst_late.txt", "settling_worst_early.txt"])
def test_worst_step_in_either_order(name):
    errors, _ = errors_of(name)
    assert settling.worst(errors) == pytest.approx(0.2, abs=1e-4)


def test_worst_takes_magnitude_in_either_order():
    assert settling.worst([(0, 0.9, 0.1), (1.2, 0.9, -0.3)]) == pytest.approx(0.3)
    assert settling.worst([(1.2, 0.9, -0.3), (0, 0.9, 0.1)]) == pytest.approx(0.3)
    assert settling.worst([(0, 0.9, -0.1), (1.2, 0.9, 0.3)]) == pytest.approx(0.3)


@pytest.mark.parametrize("code63, code1, worst_code", [("settling_worst_early.txt", "settling_worst_mild.txt", 63),
                                                       ("settling_worst_mild.txt", "settling_worst_early.txt", 1)])
def test_script_prints_the_worst_of_both_gain_codes(tmp_path, code63, code1, worst_code):
    done = run_script(tmp_path, code63, code1)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines[-1] == "error_lsb = 0.2000"
    assert lines[-2] == f"worst at gain code {worst_code}"
    assert "gain code 1: step from 0.90 V to 1.20 V: " + ("+0.1200 LSB" if worst_code == 63 else "+0.0700 LSB") in lines


def test_mild_case_reads_its_own_worst():
    errors, _ = errors_of("settling_worst_mild.txt")
    assert settling.worst(errors) == pytest.approx(0.12, abs=1e-4)


# INPUTS THAT MUST FAIL

def test_missing_step_fails():
    with pytest.raises(settling.SettlingError, match="missing"):
        errors_of("settling_missing_step.txt")


def test_step_with_longer_settling_fails():
    with pytest.raises(settling.SettlingError, match="window"):
        errors_of("settling_early_step.txt")


def test_garbled_table_fails():
    with pytest.raises(WaveformError):
        read_table(CASES / "settling_garbled.txt")


def test_missing_column_fails(tmp_path):
    lines = (CASES / "settling_worst_late.txt").read_text().splitlines()
    (tmp_path / "settling.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    with pytest.raises(WaveformError):
        read_table(tmp_path / "settling.txt", required=settling.COLUMNS)


def test_no_events_fails():
    table = read_table(CASES / "settling_worst_late.txt")
    table["v(sample)"] = table["v(sample)"] * 0
    table["v(convert)"] = table["v(convert)"] * 0
    with pytest.raises(settling.SettlingError):
        settling.read_events(table)


@pytest.mark.parametrize("case", [None, "settling_garbled.txt", "settling_missing_step.txt"])
def test_script_fails_without_a_good_table(tmp_path, case):
    done = run_script(tmp_path, case)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout


def test_script_fails_without_the_second_gain_code(tmp_path):
    done = run_script(tmp_path, "settling_worst_early.txt", None)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout


def test_script_fails_without_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    done = subprocess.run([sys.executable, "-m", "piert.settling"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error_lsb" not in done.stdout
