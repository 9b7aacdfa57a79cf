import os
import pathlib
import subprocess
import sys

import pytest

from benches import levels_vref, trim as trim_bench
from piert import bench

ROOT = pathlib.Path(__file__).parent.parent


def test_both_references_and_their_names():
    assert sorted(levels_vref.REFERENCE_ERRORS) == [-0.015, 0.015]
    assert [levels_vref.case_name(error) for error in (0.015, -0.015)] == ["vref_high", "vref_low"]


def test_bench_without_run_folder_exits_nonzero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "benches.levels_vref"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "= " not in done.stdout


def test_seeded_run_refused(tmp_path, monkeypatch):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setattr(os, "environ", {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "3"})
    with pytest.raises(bench.BenchError):
        levels_vref.main()


# REFERENCE ERROR OF THE TRIM BENCH

def test_reference_error_drawn_within_the_range_and_repeatable():
    errors = [trim_bench.reference_error(str(seed)) for seed in range(1, 201)]
    assert all(abs(error) <= trim_bench.REFERENCE_ERROR for error in errors)
    assert max(errors) > 0.013 and min(errors) < -0.013
    assert trim_bench.reference_error("7") == trim_bench.reference_error("7") != trim_bench.reference_error("8")
    assert trim_bench.reference_error("") == 0.0


def test_garbled_seed_fails():
    with pytest.raises(bench.BenchError):
        trim_bench.reference_error("7a")
