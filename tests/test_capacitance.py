import os
import pathlib
import re

import pytest

from piert import capacitance, model
from piert.waveform import WaveformError

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
VREF = 1.2
LSB = VREF / 256
UNIT = 36e-15
BANK_UNIT = 7.8e-15
GAIN_UNIT = 7.8e-15


class Run:
    """What a command bench gets from signoff, enough for the deck."""

    def __init__(self, folder, header="header.spice", netlist="cells.spice", temp=27.0, vdd=1.8):
        self.folder = pathlib.Path(folder)
        self.header = self.folder / header
        self.netlist = self.folder / netlist
        self.temp, self.vdd, self.vref = temp, vdd, VREF
        self.seed = ""


# KNOWN ANSWERS

def test_weights_of_a_heavy_msb():
    found = capacitance.read(CASES / "capacitance_msb_heavy.txt")
    assert found.array / UNIT == pytest.approx(256.1)
    dac = capacitance.dac_from(found, VREF)
    assert isinstance(dac, model.DacWeights)
    assert dac.weights[7] / LSB == pytest.approx(128.1 * 256 / 256.1)
    assert dac.weights[0] / LSB == pytest.approx(256 / 256.1)
    assert dac.attenuation == pytest.approx(256.1 * UNIT / found.top)
    assert dac.attenuation == pytest.approx(0.9090, abs=1e-4)
    assert dac.steps[7] / LSB == pytest.approx(128.1 * UNIT / found.top * 256)


def test_bank_weights_are_negative_and_binary():
    found = capacitance.read(CASES / "capacitance_msb_heavy.txt")
    weights = capacitance.bank_from(found, VREF)
    assert weights[0] == pytest.approx(-VREF * BANK_UNIT / (256.1 * UNIT) * 1e3)
    assert weights[0] == pytest.approx(-1.0152, abs=1e-4)
    assert weights == pytest.approx([weights[0] * 2**bit for bit in range(5)])


def test_gain_groups_raise_and_lower_by_their_share():
    found = capacitance.read(CASES / "capacitance_msb_heavy.txt")
    assert found.held == pytest.approx(found.top - 150e-15)
    up, down = capacitance.gain_from(found)
    share = GAIN_UNIT / (256.1 * UNIT)
    assert up == pytest.approx([share * 2**group for group in range(5)])
    assert up[0] == pytest.approx(8.460e-4, abs=1e-7)
    # ref's load is 1.5% under the top plate's, which scales each held group up
    assert down == pytest.approx([-share * 2**group * found.top / found.held for group in range(5)])
    assert down[0] == pytest.approx(-8.588e-4, abs=1e-7)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case, error", [
    ("capacitance_missing_column.txt", WaveformError),
    ("capacitance_missing_gain_column.txt", WaveformError),
    ("capacitance_gain_negative.txt", capacitance.CapacitanceError),
    ("capacitance_garbled.txt", WaveformError),
    ("capacitance_negative.txt", capacitance.CapacitanceError),
    ("capacitance_zero.txt", capacitance.CapacitanceError),
    ("no_such_table.txt", WaveformError),
])
def test_bad_tables_fail(case, error):
    with pytest.raises(error):
        capacitance.read(CASES / case)


def test_top_load_below_its_plates_fails(tmp_path):
    lines = (CASES / "capacitance_msb_heavy.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "9.0e-12"
    (tmp_path / "table.txt").write_text("\n".join(lines[:2] + [" ".join(fields)]) + "\n")
    with pytest.raises(capacitance.CapacitanceError, match="top plate"):
        capacitance.read(tmp_path / "table.txt")


def test_held_load_below_its_groups_fails(tmp_path):
    lines = (CASES / "capacitance_msb_heavy.txt").read_text().splitlines()
    fields = lines[2].split()
    fields[-1] = "2.0e-13"
    (tmp_path / "table.txt").write_text("\n".join(lines[:2] + [" ".join(fields)]) + "\n")
    with pytest.raises(capacitance.CapacitanceError, match="ref"):
        capacitance.read(tmp_path / "table.txt")


def test_two_rows_fail(tmp_path):
    lines = (CASES / "capacitance_msb_heavy.txt").read_text().splitlines()
    (tmp_path / "table.txt").write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(capacitance.CapacitanceError, match="rows"):
        capacitance.read(tmp_path / "table.txt")


# DECK

def test_deck_loads_the_converter_as_the_transients_do(tmp_path):
    run = Run(tmp_path)
    text = capacitance.deck(run)
    instance = [line for line in model.weights_deck(run).splitlines() if line.startswith("xadc ")]
    assert len(instance) == 1 and instance[0] in text.splitlines()
    assert "vc_top xadc.top 0 dc 0.9 ac 1" in text
    assert "vc_ref xadc.ref 0 dc 0.9 ac 1 90" in text
    assert "vc_b7 xadc.b7 0 0" in text and "vc_far4 xadc.xcomparator.far4 0 0" in text
    assert "vc_upper4 xadc.xgain.upper4 0 0" in text and "vc_lower0 xadc.xgain.lower0 0 0" in text
    assert "option temp=27" in text


def test_deck_at_a_point(tmp_path):
    text = capacitance.deck(Run(tmp_path, temp=-40.0, vdd=1.62), (27.0, 1.8))
    assert "option temp=27" in text
    assert "vvdda vdda_source 0 1.8" in text
    assert "vt4 t4 0 1.8" in text and "vsample sample 0 0" in text


# ONE RUN ON THE KIT

KIT = "libs.tech/combined"
HEADER = """* tt, mismatch off
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
""" + "".join(f".include {{kit}}/{name}\n" for name in (
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice")) + ".temp 27\n.param vdd=1.8\n.param vref=1.2\n"
CELLS = ("piert_amux", "piert_sampler", "piert_cdac_array", "piert_cdac_driver", "piert_comparator", "piert_gain_trim")


def test_schematic_at_tt_reads_binary_weights(tmp_path):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / KIT
    assert kit.is_dir(), f"no kit models in {kit}"
    (tmp_path / "header.spice").write_text(HEADER.format(kit=kit))
    (tmp_path / "cells.spice").write_text("".join(f".include {ROOT / 'circuit' / cell}.spice\n" for cell in CELLS))
    run = Run(tmp_path)
    found = capacitance.measure(run)

    # 4 x 4 um schematic units at tt, about 34.4 fF each, 2 x 2 um bank units of 9.245 fF and
    # vpp gain units of 7.81 fF
    # ref's 90 degree drive reaches every driven bit line through vref's 100 ohm and the
    # drivers' junctions, which reads each about 1e-6 of a unit low at 100 kHz
    units = [value * 1e15 for value in found.bits]
    assert units[0] == pytest.approx(34.4, rel=0.02)
    assert units == pytest.approx([units[0] * 2**bit for bit in range(8)], rel=1e-5)
    assert found.dummy * 1e15 == pytest.approx(units[0], rel=1e-5)
    assert [value * 1e15 for value in found.bank] == pytest.approx([9.245 * 2**bit for bit in range(5)], rel=1e-3)

    dac = capacitance.dac_from(found, VREF)
    assert [weight / LSB for weight in dac.weights] == pytest.approx([2**bit for bit in range(8)], rel=1e-5)
    assert 0.9 < dac.attenuation < 0.99
    assert dac.attenuation == pytest.approx(found.array / found.top, rel=1e-12)
    bank = capacitance.bank_from(found, VREF)
    assert bank[0] == pytest.approx(-VREF * 9.245 / (256 * units[0]) * 1e3, rel=1e-3)
    assert bank[0] == pytest.approx(-1.258, abs=0.02)
    assert re.search(r"^vc_far0 ", (tmp_path / "capacitance.sp").read_text(), re.M)

    # both plates carry the same load, and each group reads on its own plate alone
    assert [value * 1e15 for value in found.gain_up] == pytest.approx([7.81 * 2**group for group in range(5)], rel=1e-3)
    assert [value * 1e15 for value in found.gain_down] == pytest.approx([7.81 * 2**group for group in range(5)], rel=1e-3)
    assert found.held == pytest.approx(found.top, rel=1e-3)
    up, down = capacitance.gain_from(found)
    assert sum(up) == pytest.approx(31 * 7.81 / (256 * units[0]), rel=1e-3)
    assert sum(down) == pytest.approx(-sum(up), rel=2e-3)
    # one unit moves the 255th code by 0.226 LSB
    assert 255 * up[0] == pytest.approx(0.226, abs=0.002)
