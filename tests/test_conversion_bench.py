from types import SimpleNamespace

import pytest

from benches import conversion
from piert import bench


def test_trim_code_defaults_to_mid_code():
    assert conversion.trim_code({}) == 16
    assert conversion.trim_code({"PIERT_TRIM_CODE": " "}) == 16


def test_trim_code_from_environment():
    assert conversion.trim_code({"PIERT_TRIM_CODE": "5"}) == 5
    assert conversion.trim_code({"PIERT_TRIM_CODE": "31"}) == 31


@pytest.mark.parametrize("text", ["32", "-1", "16.5", "mid"])
def test_bad_trim_code_fails(text):
    with pytest.raises(bench.BenchError):
        conversion.trim_code({"PIERT_TRIM_CODE": text})


def test_trim_bits_reach_the_logic_lsb_first(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    lines = conversion.deck(env, "", 5).splitlines()
    levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("vtrim")}
    assert levels == {"vtrim0": 1.8, "vtrim1": 0, "vtrim2": 1.8, "vtrim3": 0, "vtrim4": 0}


def test_in_situ_lines_spread_and_hysteresis():
    env = SimpleNamespace(temp=27.0, vdd=1.8)
    trips = {"mid16": -0.01, "mid0": 16.07, "mid31": -15.08, "quarter0": 16.15, "quarter16": 0.07,
             "quarter31": -15.0, "pattern255": -0.18, "pattern127": 0.03, "after_one": 0.012}
    lines = conversion.in_situ_lines(env, trips)
    assert "trip_mid_mv = -0.0100" in lines
    assert "trip_quarter_code31_mv = -15.0000" in lines
    # spread over mid16, quarter16 and both patterns, not the end codes
    assert "trip_spread_mv = 0.2500" in lines
    assert "hysteresis_mv = 0.0220" in lines
    with pytest.raises(KeyError):
        conversion.in_situ_lines(env, {name: value for name, value in trips.items() if name != "pattern127"})


def test_eight_level_deck_saves_only_its_table(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    saves = [line for line in conversion.deck(env, "").splitlines() if line.startswith(".save")]
    assert saves == [".save " + " ".join(conversion.SAVED + list(bench.SUPPLY_COLUMNS))]


def test_reset_falls_after_the_start_and_releases_later(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    line = next(line for line in conversion.deck(env, "").splitlines() if line.startswith("vrst "))
    assert line == "vrst rst_n 0 pwl(0 1.8 2e-08 1.8 2.1e-08 0 2.2e-06 0 2.201e-06 1.8)"


def test_gain_code_reaches_the_logic_lsb_first(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    for code, bits in ((32, "000001"), (47, "111101"), (1, "100000")):
        lines = conversion.deck(env, "", gain_code=code).splitlines()
        levels = {line.split()[0]: float(line.split()[-1]) for line in lines if line.startswith("vgtrim")}
        assert levels == {f"vgtrim{bit}": 1.8 * int(level) for bit, level in enumerate(bits)}


def test_reference_and_table_of_another_run(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    lines = conversion.deck(env, "", vref=1.218, table="high.txt").splitlines()
    assert "vvref vref_source 0 1.218" in lines
    assert any(line.startswith("wrdata high.txt ") for line in lines)
    assert "vvref vref_source 0 1.2" in conversion.deck(env, "").splitlines()


def test_logic_and_analog_share_the_gain_groups(tmp_path):
    env = SimpleNamespace(vdd=1.8, vref=1.2, header=tmp_path / "h.spice", netlist=tmp_path / "n.spice")
    lines = conversion.deck(env, "").splitlines()
    logic = next(line for line in lines if line.startswith("xlogic ")).split()
    analog = next(line for line in lines if line.startswith("xadc ")).split()
    groups = [f"up{bit}" for bit in range(5)] + [f"down{bit}" for bit in range(5)]
    assert logic[logic.index("tdrv4") + 1:logic.index("tdrv4") + 11] == groups
    assert analog[analog.index("tdrv4") + 1:analog.index("tdrv4") + 11] == groups
    assert logic[logic.index("trim4") + 1:logic.index("trim4") + 7] == [f"gtrim{bit}" for bit in range(6)]
