import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from piert import array
from piert.waveform import WaveformError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def ideal(unit=36.0, **extra_units):
    """Weights in fF, with some bits heavier or lighter by fractions of a unit."""
    return {name: (count + extra_units.get(name, 0.0)) * unit for name, count in array.UNITS.items()}


def run_script(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "array.txt")
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "piert.array"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_binary_weights_have_no_error():
    weights = ideal()
    assert array.worst_dnl(weights)[0] == pytest.approx(0, abs=1e-12)
    assert all(error == pytest.approx(0, abs=1e-12) for error in array.weight_errors(weights).values())
    assert array.unit_sigma(weights) == pytest.approx(0, abs=1e-12)


def test_heavy_msb_shows_at_mid_code():
    # a step of 1.1 units against an average step of 255.1/255 units
    value, code = array.worst_dnl(ideal(b7=0.1))
    assert code == 127
    assert value == pytest.approx(1.1 * 255 / 255.1 - 1, abs=1e-6)
    assert value == pytest.approx(0.0996, abs=1e-4)


def test_weight_errors_keep_sign_and_size():
    errors = array.weight_errors(ideal(b7=0.1))
    assert errors["b7"] == pytest.approx(0.05, abs=1e-4)
    assert errors["b6"] == pytest.approx(-0.025, abs=1e-4)
    assert errors["bd"] == pytest.approx(-0.1 / 256, abs=1e-6)


def test_dnl_array_covers_every_step():
    values = array.dnl(ideal(b3=0.2))
    assert len(values) == 255
    assert values[7] > 0.19 and values[6] < 0


def test_unit_sigma_from_two_single_units():
    # b0 and bd one percent either side of a mean unit that stays exact: sqrt(2 * 0.01^2 / 8)
    assert array.unit_sigma(ideal(b0=0.01, bd=-0.01)) == pytest.approx(0.005, rel=1e-6)


def test_shared_draw_raises_unit_sigma():
    # One 0.1% draw shared by the 128 MSB units leaves b7 0.064 units above its share of the
    # mean and the lower bits 0.0005 units a unit below: sqrt(64e-6 / 8) = 0.28%.
    assert array.unit_sigma(ideal(b7=0.128)) == pytest.approx(0.002828 / 1.0005, rel=1e-3)


# WORST OF UNEQUAL VALUES, BOTH ORDERS

def test_worst_dnl_keeps_the_larger_magnitude_in_either_order():
    # b6 turns on at 63 -> 64 and again at 191 -> 192
    value, code = array.worst_dnl(ideal(b6=0.2, b3=-0.3))
    assert code in (63, 191)
    assert value == pytest.approx(1.5 * 255 / 254.9 - 1, abs=1e-6)
    value, code = array.worst_dnl(ideal(b6=-0.3, b3=0.2))
    assert code in (63, 191)
    assert value == pytest.approx(0.5 * 255 / 254.9 - 1, abs=1e-6)


def test_script_prints_the_figures(tmp_path):
    done = run_script(tmp_path, "array_msb_heavy.txt")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().splitlines()
    assert lines[-1] == "dnl_max_lsb = 0.0996"
    assert "weight_error_b7_lsb = +0.0500" in lines
    assert "top_parasitic_ff = 180.000" in lines


# INPUTS THAT MUST FAIL

def test_table_reads_in_femtofarads():
    weights = array.read_capacitances(CASES / "array_msb_heavy.txt")
    assert weights["b7"] == pytest.approx(128.1 * 36)
    assert weights["top"] == pytest.approx(256.1 * 36 + 180)


@pytest.mark.parametrize("case, error", [("array_missing_column.txt", WaveformError),
                                         ("array_garbled.txt", WaveformError),
                                         ("array_negative.txt", array.ArrayError)])
def test_bad_tables_fail(case, error):
    with pytest.raises(error):
        array.read_capacitances(CASES / case)


def test_top_load_below_its_bit_lines_fails(tmp_path):
    lines = (CASES / "array_msb_heavy.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "1.0e-12"
    (tmp_path / "array.txt").write_text("\n".join(lines[:2] + [" ".join(fields)]) + "\n")
    with pytest.raises(array.ArrayError, match="top plate"):
        array.read_capacitances(tmp_path / "array.txt")


@pytest.mark.parametrize("case", [None, "array_garbled.txt", "array_negative.txt"])
def test_script_fails_without_a_good_table(tmp_path, case):
    done = run_script(tmp_path, case)
    assert done.returncode != 0
    assert "dnl_max_lsb" not in done.stdout
