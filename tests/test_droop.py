import numpy as np
import pytest

from piert import droop
from piert.waveform import WaveformError, read_table

HALF = 1 / 2.4e6
LSB = 1.2 / 256
# share of the 16 half-cycle window between the two reads (400 ns after convert rises, 10 ns before it falls)
FRACTION = (16 * HALF - 410e-9) / (16 * HALF)


def table(levels, drifts, gain=0.965, vdd=1.8, common=0.0):
    """Events of 22 half cycles: sample h0-h3, convert h5-h20; the top plate drifts linearly
    against the held plate, and both drift by common LSB as well."""
    time = np.arange(0, 22 * HALF * len(levels), 1e-9)
    vin = np.zeros_like(time)
    sample = np.zeros_like(time)
    convert = np.zeros_like(time)
    top = np.full_like(time, 0.9)
    held = np.full_like(time, 0.9)
    for index, (level, drift) in enumerate(zip(levels, drifts)):
        start = index * 22 * HALF
        vin[time >= start] = level
        sample[(time >= start) & (time < start + 4 * HALF)] = vdd
        window = (time >= start + 5 * HALF) & (time < start + 21 * HALF)
        convert[window] = vdd
        # the floating top plate follows the bottom plates' injection before convert
        top[(time >= start + 4 * HALF) & (time < start + 5 * HALF)] = 0.87
        elapsed = (time[window] - time[window][0]) / (16 * HALF)
        top[window] = 0.9 + (0.6 - level) * gain + (drift + common) * LSB * gain * elapsed
        held[window] = 0.9 + common * LSB * gain * elapsed
    return {"time": time, "v(vin_source)": vin, "v(sample)": sample, "v(convert)": convert,
            "v(xdut.top)": top, "v(xdut.ref)": held}


def test_known_droop_with_sign():
    values = droop.droops(table([0.0, 1.2], [-0.4, 0.2]))
    assert values == pytest.approx([-0.4 * FRACTION, 0.2 * FRACTION], rel=0.02)


def test_common_drift_of_both_plates_cancels():
    values = droop.droops(table([0.0, 1.2], [0.0, 0.3], common=2.0))
    assert values == pytest.approx([0.0, 0.3 * FRACTION], abs=0.01)


def test_held_plate_drift_reads_with_opposite_sign():
    values = droop.droops(table([0.0], [-0.5], common=0.5))
    assert values[0] == pytest.approx(-0.5 * FRACTION, rel=0.02)


def test_table_without_held_plate_fails(tmp_path):
    path = tmp_path / "top_junction.txt"
    path.write_text(" ".join(droop.COLUMNS[:-1]) + "\n" + "0 0 1.8 0 0.9\n1e-9 0 1.8 0 0.9\n")
    with pytest.raises(WaveformError):
        read_table(path, droop.COLUMNS)


def test_worst_in_both_orders():
    assert droop.worst([-0.4, 0.2]) == pytest.approx(0.4)
    assert droop.worst([0.2, -0.4]) == pytest.approx(0.4)
    assert droop.worst(droop.droops(table([1.2, 0.0], [0.2, -0.4]))) == pytest.approx(0.4 * FRACTION, rel=0.02)


def test_gain_independent_of_capacitor_ratio():
    values = droop.droops(table([0.0], [1.0], gain=0.8))
    assert values[0] == pytest.approx(FRACTION, rel=0.02)


def test_missing_convert_fails():
    broken = table([0.0], [0.1])
    broken["v(convert)"][:] = 0
    with pytest.raises(WaveformError):
        droop.droops(broken)


def test_input_at_trial_level_fails():
    with pytest.raises(WaveformError):
        droop.droops(table([0.6], [0.1]))


def test_no_values_fail():
    with pytest.raises(WaveformError):
        droop.worst([])


# THE BENCH'S THREE GAIN CODES

def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def run_main(tmp_path, monkeypatch, drifts):
    """main on one table a gain code, each with its own drift at 0 V and none at 1.2 V."""
    for code, drift in drifts.items():
        write(tmp_path / droop.table_name(code), table([0.0, 1.2], [drift, 0.0]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    droop.main()


@pytest.mark.parametrize("drifts, code", [({1: -0.4, 32: 0.1, 63: 0.2}, 1), ({1: 0.1, 32: 0.2, 63: -0.4}, 63)])
def test_main_prints_the_worst_gain_code(tmp_path, monkeypatch, capsys, drifts, code):
    run_main(tmp_path, monkeypatch, drifts)
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-2] == f"worst at gain code {code}"
    assert float(lines[-1].split("=")[1]) == pytest.approx(0.4 * FRACTION, rel=0.02)


def test_main_fails_without_a_gain_code(tmp_path, monkeypatch):
    with pytest.raises(WaveformError):
        run_main(tmp_path, monkeypatch, {1: 0.1, 63: 0.2})
