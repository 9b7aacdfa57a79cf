import pathlib
import re

import pytest

from piert import bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))

# a VCM source on the vcm node, or the deck's vcm parameter
SOURCE = re.compile(r"^vvcm\s+vcm_source\s+0\s+(\S+)", re.I | re.M)
PARAMETER = re.compile(r"^\.param\b[^\n]*\bvcm\s*=\s*(\S+)", re.I | re.M)


def netlist_lines(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def common_modes(text):
    text = netlist_lines(text)
    return SOURCE.findall(text) + PARAMETER.findall(text)


def test_every_deck_with_a_common_mode_sets_the_helpers_value():
    # comparator decks drive a common node from the vcm parameter, the others a 100 ohm vcm source
    with_vcm = [deck for deck in DECKS if re.search(r"\bvcm\b", netlist_lines(deck.read_text()), re.I)]
    assert len(with_vcm) >= 6
    for deck in with_vcm:
        values = common_modes(deck.read_text())
        assert values, f"{deck.name} uses vcm but sets it nowhere that this test reads"
        for value in values:
            assert float(value) == pytest.approx(bench.VCM), f"{deck.name} sets VCM to {value}"


def test_a_deck_of_its_own_value_is_found():
    assert common_modes("vvcm vcm_source 0 0.75\nrvcm vcm_source vcm 100\n") == ["0.75"]
    assert common_modes(".param vdd=1.8 vcm=0.8 lead=-40m\n") == ["0.8"]
    assert common_modes("* vvcm vcm_source 0 0.75 in a comment\n") == []


def test_the_datasheet_states_the_helpers_value():
    text = (ROOT / "tools" / "datasheet.py").read_text()
    assert "bench.VCM" in text
    assert not re.search(r"Common mode VCM[^\n]*\"0\.\d+ V\"", text)
