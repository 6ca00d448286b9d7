# =============================================================================
# test_release.py : release peaks and lowest output after each release
# =============================================================================

import numpy as np
import pytest

from talvo.steps import measure_steps
from talvo.transient import trough
from load_timeline import HOLD, IDLE_EDGE, PRELOAD_EDGE, RAMP, TIME, UP_EDGES, bump
from talvo.waveform import MeasurementError


def stimulus(zero_level=0.0):
    points_t = [0.0, IDLE_EDGE, IDLE_EDGE + RAMP, IDLE_EDGE + HOLD, IDLE_EDGE + HOLD + RAMP,
                PRELOAD_EDGE, PRELOAD_EDGE + RAMP]
    points_v = [0.0, 0.0, 5.0, 5.0, zero_level, zero_level, 0.5]
    for edge in UP_EDGES:
        points_t += [edge, edge + RAMP, edge + HOLD, edge + HOLD + RAMP]
        points_v += [0.5, 5.0, 5.0, 0.5]
    return np.interp(TIME, points_t + [TIME[-1]], points_v + [0.5])


def write(folder, writer, light_peaks, zero_peak, light_dips=(0, 0, 0, 0), zero_dip=0.0, zero_level=0.0):
    """Output with known peaks after each release and known dips 1.5 us after them."""
    vout = np.full(TIME.size, 1.2)
    vout -= bump(IDLE_EDGE, 0.09)
    vout += bump(IDLE_EDGE + HOLD, zero_peak, 0.1e-6)
    vout -= bump(IDLE_EDGE + HOLD + 1.5e-6, zero_dip)
    for edge, height, dip in zip(UP_EDGES, light_peaks, light_dips):
        vout -= bump(edge, 0.05)
        vout += bump(edge + HOLD, height, 0.1e-6)
        vout -= bump(edge + HOLD + 1.5e-6, dip)
    logic = np.where(TIME > 14e-6, 1.2, 0.0)
    writer(folder / "steps.txt", "time", TIME,
           {"v(vout)": vout, "v(stim)": stimulus(zero_level), "v(ready)": logic, "v(pg)": logic})


@pytest.mark.parametrize("light, zero", [((0.03, 0.05, 0.04, 0.02), 0.07), ((0.03, 0.08, 0.04, 0.02), 0.06)])
def test_release_peaks_are_kept_apart(tmp_path, table_writer, light, zero):
    write(tmp_path, table_writer, light, zero)
    figures = measure_steps(tmp_path, "load")
    assert figures["release_peak_v"] == pytest.approx(1.2 + max(light), abs=1e-4)
    assert figures["release_to_zero_peak_v"] == pytest.approx(1.2 + zero, abs=1e-4)


@pytest.mark.parametrize("light_dips, zero_dip, lowest", [
    ((0.01, 0.06, 0.02, 0.0), 0.03, 1.14),
    ((0.01, 0.02, 0.03, 0.0), 0.07, 1.13),
])
def test_lowest_output_after_any_release(tmp_path, table_writer, light_dips, zero_dip, lowest):
    write(tmp_path, table_writer, (0.03,) * 4, 0.05, light_dips, zero_dip)
    figures = measure_steps(tmp_path, "load")
    # the idle step's 90 mV dip lies outside every release window
    assert figures["release_lowest_v"] == pytest.approx(lowest, abs=1e-4)
    assert figures["undershoot_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["idle_undershoot_mv"] == pytest.approx(90.0, rel=1e-3)


def test_lowest_output_without_dips_is_the_settled_output(tmp_path, table_writer):
    write(tmp_path, table_writer, (0.03,) * 4, 0.05)
    assert measure_steps(tmp_path, "load")["release_lowest_v"] == pytest.approx(1.2, abs=1e-4)


def test_missing_release_to_no_load_fails(tmp_path, table_writer):
    write(tmp_path, table_writer, (0.03,) * 4, 0.05, zero_level=0.5)
    with pytest.raises(MeasurementError, match="release to no load"):
        measure_steps(tmp_path, "load")


def test_garbled_waveform_fails(tmp_path, table_writer):
    write(tmp_path, table_writer, (0.03,) * 4, 0.05)
    path = tmp_path / "steps.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        measure_steps(tmp_path, "load")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure_steps(tmp_path, "load")


def test_trough_is_the_lowest_point_of_its_window():
    signal = 1.2 - bump(10e-6, 0.04) - bump(30e-6, 0.08)
    assert trough(TIME, signal, 9e-6, 12e-6) == pytest.approx(1.16, abs=1e-5)
    assert trough(TIME, signal, 29e-6, 32e-6) == pytest.approx(1.12, abs=1e-5)
    with pytest.raises(MeasurementError):
        trough(TIME, signal, 43e-6, 47e-6)
