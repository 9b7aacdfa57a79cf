import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

LSB = 1.2 / 256
HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, values, items=(), notes=(), verdict="OPEN"):
    (folder / "spec").mkdir(parents=True)
    report = {"verdict": verdict, "figures": {}, "checks": {"spec": {"items": list(items), "notes": list(notes)}}}
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "spec" / "values.csv").write_text(HEADER + values)
    return folder


def write_transitions(folder, wide_code=None, extra=0.0, codes=range(1, 256)):
    """The dnl bench's static-transition log: ideal transitions, with the code wide_code made extra LSB wider."""
    folder.mkdir(parents=True)
    lines = []
    for code in codes:
        level = code * LSB + (extra * LSB if wide_code is not None and code > wide_code else 0.0)
        lines.append(f"transition {code} {level:.9f}")
    summary = "tb_transitions summary: transitions 255 trim 16 step_lsb 0.015625 conversions 2110 backward 0"
    (folder / "tb_transitions.log").write_text("\n".join(lines + [summary]) + "\n")


def dnl_run(tmp_path, **transitions):
    run = tmp_path / "run"
    write_transitions(run / "spec" / "dnl" / "tt_27C_1v80_sample_1", **transitions)
    return run, [{"row": "dnl", "where": "tt_27C_1v80 sample 1", "value": 0.1}]


# READING A RUN

def test_run_values_are_numbers(tmp_path):
    run = write_run(tmp_path / "run", "dnl,tt_27C_1v80 sample 1,0.125,LSB,schematic\n")
    report, values = datasheet.read_run(run)
    assert report["verdict"] == "OPEN"
    assert values[0]["value"] == pytest.approx(0.125)


def test_garbled_value_fails(tmp_path):
    run = write_run(tmp_path / "run", "dnl,tt_27C_1v80,abc,LSB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(run)


def test_short_line_fails(tmp_path):
    run = write_run(tmp_path / "run", "dnl,tt_27C_1v80\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(run)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(tmp_path / "nothing")


def test_report_without_spec_fails(tmp_path):
    run = write_run(tmp_path / "run", "")
    (run / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_run(run)


# VERDICTS AND WHERE

def test_pending_and_stretch_verdicts():
    report = {"checks": {"spec": {
        "items": [
            {"name": "dnl", "status": "fail", "text": "no bench", "pending": "not built"},
            {"name": "analog_power", "status": "pass", "text": "1.86 uW (at most 5) at tt_27C_1v80"},
        ],
        "notes": ["stretch row dnl_stretch, not measured: no bench"],
    }}}
    found = datasheet.verdicts(report)
    assert found["dnl"][0] == "pending"
    assert "not built" in found["dnl"][1]
    assert found["analog_power"][0] == "pass"
    assert found["dnl_stretch"] == ("stretch, not measured", "no bench")


def test_where_follows_the_limit():
    text = "4.83 code (at least 0, at most 31) at ff_85C_1v98, 3sigma of 20 samples; 6 values from 4.8 to 25.4"
    assert datasheet.ITEM_WHERE.search(text).group(1) == "ff_85C_1v98, 3sigma of 20 samples"


# DNL

def test_dnl_of_a_wide_code(tmp_path):
    dnl, _ = datasheet.worst_dnl_run(*dnl_run(tmp_path, wide_code=100, extra=0.5))
    assert dnl[100 - 1] == pytest.approx(0.5)
    assert dnl[99 - 1] == pytest.approx(0.0)


def test_dnl_of_a_narrow_code_is_negative(tmp_path):
    dnl, _ = datasheet.worst_dnl_run(*dnl_run(tmp_path, wide_code=100, extra=-0.25))
    assert dnl[100 - 1] == pytest.approx(-0.25)


def test_dnl_of_missing_codes_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_dnl_run(*dnl_run(tmp_path, codes=range(1, 200)))


@pytest.mark.parametrize("order", [0, 1])
def test_dnl_plot_takes_the_worst_run(tmp_path, order):
    run = tmp_path / "run"
    write_transitions(run / "spec" / "dnl" / "tt_27C_1v80_sample_1", wide_code=50, extra=0.1)
    write_transitions(run / "spec" / "dnl" / "ss_n40C_1v62_sample_2", wide_code=80, extra=0.3)
    rows = [
        {"row": "dnl", "where": "tt_27C_1v80 sample 1", "value": 0.1},
        {"row": "dnl", "where": "ss_n40C_1v62 sample 2", "value": 0.3},
    ]
    if order:
        rows.reverse()
    caption = datasheet.plot_dnl(run, rows, tmp_path / "dnl.png")
    assert "ss_n40C_1v62_sample_2" in caption
    assert (tmp_path / "dnl.png").stat().st_size > 0


# TRIM BANK

def test_bank_of_a_conversion_log():
    log = ("model offset 3.2500 mV at 27 C, 1.8 V\nmodel offset 3.5 mV at -40 C, 1.62 V\n"
           "model trim bank: -1.0, -2.0, -4.0, -8.0, -16.0 mV\n")
    weights, offset = datasheet.bank_of(log)
    assert weights == [-1.0, -2.0, -4.0, -8.0, -16.0]
    assert offset == pytest.approx(3.25)


def test_bank_of_a_log_without_weights_is_none():
    assert datasheet.bank_of("model offset 3.25 mV at 27 C, 1.8 V\n") is None


def test_garbled_bank_weights_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bank_of("model trim bank: -1.0, x, -4.0 mV\nmodel offset 3.25 mV at 27 C, 1.8 V\n")


# SOURCES

def test_netlist_source_names_the_extracted_cell(tmp_path):
    run = tmp_path / "tt_27C_1v80"
    run.mkdir()
    (run / "cells.spice").write_text("* The cells\n* piert_cdac_array, extracted by Magic\n.subckt x\n* piert_amux\n")
    assert datasheet.netlist_source([run]) == "schematic, piert_cdac_array extracted"


def test_netlist_source_with_both_drawn_blocks(tmp_path):
    run = tmp_path / "ss_n40C_1v62"
    run.mkdir()
    (run / "cells.spice").write_text("* piert_comparator, extracted by Magic\n.subckt y\n"
                                     "* piert_cdac_array, extracted by Magic\n.subckt x\n* piert_amux\n")
    assert datasheet.netlist_source([run]) == "extracted layout of piert_comparator, piert_cdac_array, schematic of the rest"


def test_netlist_source_without_extraction(tmp_path):
    run = tmp_path / "tt_27C_1v80"
    run.mkdir()
    (run / "cells.spice").write_text("* The cells\n* piert_comparator\n")
    assert datasheet.netlist_source([run]) == "schematic"
    assert datasheet.netlist_source([]) == "not run"


def test_model_rows_are_marked_model():
    row = {"name": "dnl", "figure": "dnl.dnl_max_lsb"}
    assert datasheet.source_of("piert", row, None) == "model"


# TRIMMED OFFSET OVER THE BOX

TRIM_LOG = """offset at 27 C, 1.8 V: untrimmed +0.7184 LSB, trimmed at code 19 +0.0740 LSB
offset at -40 C, 1.62 V: untrimmed +0.6817 LSB, trimmed at code 19 -0.0373 LSB
offset_trimmed_lsb = 0.0740
"""


def test_box_offsets_keep_their_sign():
    assert datasheet.box_offsets(TRIM_LOG) == [(27.0, 1.8, 0.074), (-40.0, 1.62, -0.0373)]


def test_garbled_box_offset_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.box_offsets("offset at 27 C, 1.8x V: untrimmed +0.7 LSB, trimmed at code 19 +0.07 LSB\n")


def test_offset_plot_reads_seeded_runs_only(tmp_path):
    run = tmp_path / "run"
    for name in ("tt_27C_1v80", "tt_27C_1v80_sample_1"):
        (run / "spec" / "trim" / name).mkdir(parents=True)
        (run / "spec" / "trim" / name / "command.log").write_text(TRIM_LOG)
    caption = datasheet.plot_offset(run, tmp_path / "offset.png")
    assert caption and (tmp_path / "offset.png").stat().st_size > 0
    assert datasheet.plot_offset(tmp_path / "empty", tmp_path / "none.png") is None


# STATUS AND WHERE OF EACH ROW

CONFIG = {
    "corner": [{"name": "tt_27C_1v80"}, {"name": "ss_n40C_1v62"}],
    "bench": [
        {"name": "trim", "command": "python3 -m benches.trim"},
        {"name": "settling", "deck": "benches/settling.sp"},
        {"name": "logic", "command": "python3 -m benches.logic", "no_corners": "logic only"},
        {"name": "flow", "command": "python3 -m benches.flow", "no_corners": "its own Liberty corners"},
    ],
    "spec": [
        {"name": "offset_untrimmed", "figure": "trim.offset_untrimmed_lsb", "stretch": True, "samples": 20},
        {"name": "sampling_settling", "figure": "settling.error_lsb", "max": 0.25},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0},
        {"name": "flow_violations", "figure": "flow.route_violations", "max": 0},
        {"name": "flow_setup_slack", "figure": "flow.setup_slack_ns", "min": 0},
        {"name": "flow_hold_slack", "figure": "flow.hold_slack_ns", "min": 0},
    ],
}
FLOW_CONFIG = """export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""


def rows_of(tmp_path, monkeypatch, flow_config=FLOW_CONFIG):
    (tmp_path / "config.mk").write_text(flow_config)
    monkeypatch.setattr(datasheet, "FLOW_CONFIG", tmp_path / "config.mk")
    run = tmp_path / "run"
    (run / "spec" / "settling" / "ss_n40C_1v62").mkdir(parents=True)
    (run / "spec" / "settling" / "ss_n40C_1v62" / "cells.spice").write_text("* piert_cdac_array, extracted by Magic\n")
    report = {
        "figures": {"spec.offset_untrimmed": 0.3169, "spec.sampling_settling": 0.0002, "spec.logic_bench": 0,
                    "spec.flow_violations": 0, "spec.flow_setup_slack": 215.7, "spec.flow_hold_slack": 0.256},
        "checks": {"spec": {
            "items": [
                {"name": "sampling_settling", "status": "pass", "text": "0.0002 LSB (at most 0.25) at ss_n40C_1v62"},
                {"name": "logic_bench", "status": "pass", "text": "0 checks (at most 0) at tt_27C_1v80"},
                {"name": "flow_violations", "status": "pass", "text": "0 violations (at most 0) at tt_27C_1v80"},
                {"name": "flow_setup_slack", "status": "pass", "text": "215.7 ns (at least 0) at tt_27C_1v80"},
                {"name": "flow_hold_slack", "status": "pass", "text": "0.256 ns (at least 0) at tt_27C_1v80"},
            ],
            "notes": ["stretch row offset_untrimmed, measured on the schematic: 0.3169 LSB (no limit) at"
                      " tt_27C_1v80 sample 1; 60 values from 0.0264 to 1.733"],
        }},
    }
    table = datasheet.row_table("piert", CONFIG, run, report, [])
    return {line[0].split(" (")[0]: line for line in table}


def test_stretch_verdicts_leave_the_netlist_to_source():
    report = {"checks": {"spec": {"items": [], "notes": [
        "stretch row dnl_stretch, met on the schematic: 0.0469 LSB (at most 0.3) at tt_27C_1v80 sample 12",
        "stretch row offset_untrimmed, measured on the schematic: 0.3169 LSB (no limit) at tt_27C_1v80 sample 1",
        "stretch row power_stretch, missed on the schematic: 3.3 uW (at most 3) at ff_85C_1v98",
        "stretch row other_stretch, met: 1 (at most 2) at tt_27C_1v80",
    ]}}}
    found = datasheet.verdicts(report)
    assert found["dnl_stretch"][0] == "stretch, met"
    assert found["offset_untrimmed"][0] == "stretch, measured"
    assert found["power_stretch"][0] == "stretch, missed"
    assert found["other_stretch"][0] == "stretch, met"
    assert "schematic" not in " ".join(status for status, _ in found.values())


def test_model_row_says_model_in_source_and_only_the_verdict_in_status(tmp_path, monkeypatch):
    row = rows_of(tmp_path, monkeypatch)["offset_untrimmed"]
    assert row[5] == "tt_27C_1v80 sample 1"
    assert row[7] == "model"
    assert row[9] == "stretch, measured"


def test_flow_timing_sits_at_its_liberty_corners_and_logic_at_none(tmp_path, monkeypatch):
    rows = rows_of(tmp_path, monkeypatch)
    liberty = "sky130_fd_sc_hd ss_n40C_1v60 and ff_n40C_1v95 Liberty"
    assert rows["flow_setup_slack"][5] == liberty
    assert rows["flow_hold_slack"][5] == liberty
    assert rows["flow_violations"][5] == "no corner"
    assert rows["logic_bench"][5] == "no corner"
    # a bench with corners keeps signoff's
    assert rows["sampling_settling"][5] == "ss_n40C_1v62"
    assert rows["sampling_settling"][7] == "schematic, piert_cdac_array extracted"


def test_liberty_corners_follow_the_flow_configuration(tmp_path, monkeypatch):
    swapped = FLOW_CONFIG.replace("ss_n40C_1v60", "ss_100C_1v60").replace("ff_n40C_1v95", "ff_n40C_1v76")
    rows = rows_of(tmp_path, monkeypatch, swapped)
    assert rows["flow_setup_slack"][5] == "sky130_fd_sc_hd ss_100C_1v60 and ff_n40C_1v76 Liberty"


@pytest.mark.parametrize("text", [
    "export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib\n",
    "export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib\nexport FAST_LIB_FILES = fast\n",
    "",
])
def test_flow_configuration_without_both_liberty_files_fails(tmp_path, text):
    (tmp_path / "config.mk").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.liberty_corners(tmp_path / "config.mk")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.liberty_corners(tmp_path / "missing.mk")


def test_project_flow_configuration_is_read():
    assert datasheet.liberty_corners() == "sky130_fd_sc_hd ss_n40C_1v60 and ff_n40C_1v95 Liberty"


# GAIN TRIALS

GAIN_LOG = """gain trial code 32: mean position 16.125, bit 5 kept
gain trial code 48: mean position 1.500, bit 4 cleared
gain trial code 40: mean position 8.875, bit 3 cleared
gain search ended at code 32; neighbours code 31 at 17.125, code 32 at 16.125, code 33 at 15.125
"""


def test_gain_positions_read_trials_and_neighbours():
    assert datasheet.gain_positions(GAIN_LOG) == [(31, 17.125), (32, 16.125), (33, 15.125), (40, 8.875), (48, 1.5)]


def test_gain_positions_fall_with_code():
    found = dict(datasheet.gain_positions(GAIN_LOG))
    assert found[31] > found[32] > found[33] > found[40] > found[48]


def test_garbled_gain_neighbour_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gain_positions("gain search ended at code 32; neighbours code 31 at 1x7.1, code 32 at 16.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.gain_positions("gain search ended at code 32; neighbours code 31 17.1\n")


def test_gain_plot_needs_seeded_runs(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "trim" / "tt_27C_1v80").mkdir(parents=True)
    (run / "spec" / "trim" / "tt_27C_1v80" / "command.log").write_text(GAIN_LOG)
    assert datasheet.plot_gain(run, tmp_path / "gain.png") is None
    (run / "spec" / "trim" / "tt_27C_1v80_sample_1").mkdir(parents=True)
    (run / "spec" / "trim" / "tt_27C_1v80_sample_1" / "command.log").write_text(GAIN_LOG)
    assert datasheet.plot_gain(run, tmp_path / "gain.png")
    assert (tmp_path / "gain.png").stat().st_size > 1000


def test_trimmed_full_scale_is_marked_model():
    row = {"name": "gain_trimmed", "figure": "trim.full_scale_trimmed_lsb"}
    assert datasheet.source_of("piert", row, None) == "model"
