import numpy as np
import pytest

from piert import power
from piert.waveform import WaveformError


def test_constant_draw():
    time = np.linspace(0, 10e-6, 11)
    current = np.full_like(time, -2e-6)  # 2 uA out of the positive node
    assert power.mean_power(time, 1.8, current, 0, 10e-6) == pytest.approx(3.6e-6)


def test_pulse_inside_window_is_averaged():
    time = np.array([0, 1e-6, 1e-6 + 1e-12, 2e-6, 2e-6 + 1e-12, 10e-6])
    current = np.array([0, 0, -10e-6, -10e-6, 0, 0])
    assert power.mean_power(time, 1.0, current, 0, 10e-6) == pytest.approx(1e-6, rel=1e-3)
    assert power.mean_power(time, 1.0, current, 5e-6, 10e-6) == pytest.approx(0.0)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises(WaveformError):
        power.mean_power(time, 1.0, np.zeros(3), 0, 2e-6)


def test_sinking_source_adds_its_power():
    time = np.linspace(0, 1e-6, 3)
    table = {"time": time, "i(vdda)": np.full(3, -1e-6), "i(vcm)": np.full(3, 0.5e-6)}
    total = power.analog_power(table, {"i(vdda)": 1.8, "i(vcm)": 0.9}, 0, 1e-6)
    assert total == pytest.approx(1.8e-6 + 0.45e-6)
    table_swapped = {"time": time, "i(vdda)": np.full(3, 0.5e-6), "i(vcm)": np.full(3, -1e-6)}
    assert power.analog_power(table_swapped, {"i(vdda)": 1.8, "i(vcm)": 0.9}, 0, 1e-6) == pytest.approx(0.9e-6 + 0.9e-6)


def test_missing_source_fails():
    time = np.linspace(0, 1e-6, 3)
    with pytest.raises(WaveformError):
        power.analog_power({"time": time}, {"i(vref)": 1.2}, 0, 1e-6)
