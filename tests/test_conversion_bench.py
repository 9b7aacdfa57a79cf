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
