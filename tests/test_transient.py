# =============================================================================
# test_transient.py : step and settling measurements on known shapes
# =============================================================================

import numpy as np
import pytest

from talvo.transient import crossings, deviation, edge_starts, low_pulses, settling_time, undershoot
from talvo.waveform import MeasurementError

STEP = 10e-6
PEAK_TIME = 0.2e-6


def dip(time, depth, final_shift=0.0):
    """1.2 V output with a dip of known depth at STEP and a new final value."""
    x = np.clip((time - STEP) / PEAK_TIME, 0, None)
    return 1.2 - depth * x * np.exp(1 - x) - final_shift * (1 - np.exp(-x))


def test_undershoot_is_the_depth():
    time = np.linspace(0, 20e-6, 20001)
    assert undershoot(time, dip(time, 0.05), STEP, STEP + 3e-6) == pytest.approx(0.05, rel=1e-4)
    assert undershoot(time, dip(time, 0.1), STEP, STEP + 3e-6) == pytest.approx(0.1, rel=1e-4)


def test_overshoot_reads_as_negative_undershoot():
    time = np.linspace(0, 20e-6, 20001)
    signal = 2.4 - dip(time, 0.05)
    assert undershoot(time, signal, STEP, STEP + 3e-6) == pytest.approx(0.0, abs=1e-9)
    assert deviation(time, signal, STEP, STEP + 3e-6) == pytest.approx(0.05, rel=1e-4)


def test_settling_time_matches_the_analytic_answer():
    time = np.linspace(0, 20e-6, 40001)
    signal = dip(time, 0.05, final_shift=0.004)
    final = 1.2 - 0.004
    # brute force on a much finer grid, away from the code under test
    fine = np.linspace(STEP, STEP + 5e-6, 2000001)
    error = np.abs(dip(fine, 0.05, final_shift=0.004) - final)
    expected = fine[np.nonzero(error > 0.01 * final)[0][-1]] - STEP
    found = settling_time(time, signal, STEP, STEP + 9e-6, 0.01, 1e-6)
    assert found == pytest.approx(expected, abs=2e-9)
    assert 0.5e-6 < found < 1.5e-6


def test_settling_band_is_relative_to_the_final_value():
    time = np.linspace(0, 20e-6, 40001)
    signal = dip(time, 0.05)
    wide = settling_time(time, signal, STEP, STEP + 9e-6, 0.02, 1e-6)
    narrow = settling_time(time, signal, STEP, STEP + 9e-6, 0.01, 1e-6)
    assert narrow > wide > 0


def test_unsettled_signal_fails():
    time = np.linspace(0, 20e-6, 20001)
    ringing = 1.2 + 0.1 * np.sin(2 * np.pi * 1e6 * time) * (time > STEP)
    with pytest.raises(MeasurementError):
        settling_time(time, ringing, STEP, 19.9e-6, 0.01, 0.3e-6)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError):
        undershoot(time, dip(time, 0.05), STEP, 30e-6)


def test_edge_starts_find_ramp_starts_in_order():
    time = np.linspace(0, 10e-6, 100001)
    stimulus = np.interp(time, [0, 2e-6, 2.1e-6, 5e-6, 5.1e-6, 10e-6], [0.5, 0.5, 5, 5, 0.5, 0.5])
    assert edge_starts(time, stimulus, +1) == pytest.approx([2.002e-6], abs=1e-9)
    assert edge_starts(time, stimulus, -1) == pytest.approx([5.002e-6], abs=1e-9)


def test_crossings_and_low_pulses():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where((time > 3e-6) & (time < 3.4e-6), 0.0, 1.2)
    signal = np.where((time > 6e-6) & (time < 7.1e-6), 0.0, signal)
    assert len(crossings(time, signal, 0.6, -1)) == 2
    widths = low_pulses(time, signal, 0.6, 1e-6, 9e-6)
    assert widths == pytest.approx([0.4e-6, 1.1e-6], abs=2e-9)
    assert low_pulses(time, np.full(time.size, 1.2), 0.6, 1e-6, 9e-6) == []
