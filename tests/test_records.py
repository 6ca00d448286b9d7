# =============================================================================
# test_records.py : keyed-rail generator and record readers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from talvo import records
from talvo.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases" / "records"


def symbols_of(points):
    """Bits read back at the middle of every symbol of a rail."""
    times, values = zip(*points)
    count = int(round((times[-1] - records.LEAD_S) / records.SYMBOL_S))
    middles = records.LEAD_S + (np.arange(count) + 0.5) * records.SYMBOL_S
    high, low = records.rail_levels()
    return [int(value > (high + low) / 2) for value in np.interp(middles, times, values)]


def write_record(path, time, vout):
    lines = ["time_s,vin_v,vout_v"] + [f"{t:.9e},2.000000,{v:.6f}" for t, v in zip(time, vout)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Keyed rail
# ------------------------------------------------------------------------------

def test_rail_has_exactly_200_symbols():
    bits = records.prbs9(records.SYMBOLS)
    points = records.rail_pwl(bits)
    assert len(bits) == 200
    assert symbols_of(points) == bits
    assert points[-1][0] == pytest.approx(records.LEAD_S + 200 * records.SYMBOL_S)


def test_fixed_seed_repeats():
    assert records.prbs9(200) == records.prbs9(200)
    assert records.prbs9(200, seed=1) != records.prbs9(200)
    assert 0 < sum(records.prbs9(200)) < 200


def test_dip_depth_is_ten_percent():
    levels = [value for _, value in records.rail_pwl(records.prbs9(200))]
    assert max(levels) == pytest.approx(2.0)
    assert (max(levels) - min(levels)) / max(levels) == pytest.approx(0.10)


def test_edges_take_one_microsecond():
    points = records.rail_pwl([1, 0, 0, 1])
    ramps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    assert ramps == pytest.approx([1e-6, 1e-6])


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_record_figures(tmp_path):
    time = np.linspace(0, records.LEAD_S + records.SYMBOLS * records.SYMBOL_S, 2001)
    vout = np.where(time < records.LEAD_S, 1.25, 1.201 + 0.002 * np.sin(2 * np.pi * time / 1e-4))
    write_record(tmp_path / "record.csv", time, vout)
    figures = records.record_figures(tmp_path / "record.csv")
    assert figures["ripple_v"] == pytest.approx(0.004, abs=2e-6)
    assert figures["lowest_v"] == pytest.approx(1.199, abs=1e-6)
    assert figures["highest_v"] == pytest.approx(1.203, abs=1e-6)
    assert figures["deviation_v"] == pytest.approx(0.003, abs=1e-6)


@pytest.mark.parametrize("name", ["missing.csv", "garbled.csv", "no_vout.csv", "time_reversed.csv"])
def test_bad_record_fails(name):
    with pytest.raises(MeasurementError):
        records.record_figures(CASES / name)


def test_short_record_fails(tmp_path):
    time = np.linspace(0, 1e-3, 500)
    write_record(tmp_path / "record.csv", time, np.full(time.size, 1.2))
    with pytest.raises(MeasurementError, match="before its last symbol"):
        records.record_figures(tmp_path / "record.csv")


def test_decimation_keeps_extremes():
    values = np.sin(np.linspace(0, 40, 100001))
    values[54321] = 3.0
    keep = records.decimate(values, limit=2000)
    assert keep.size <= 2000
    assert 54321 in keep and keep[0] == 0 and keep[-1] == values.size - 1


def test_unmeasured_fit_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not measured"):
        records.check_fit("row model_agreement, not measured: model bench failed\n", 1, tmp_path)


def test_missed_fit_needs_parameters(tmp_path):
    log = "row model_agreement, missed: 42 % (at most 15) at typical\n"
    with pytest.raises(MeasurementError, match="params.json"):
        records.check_fit(log, 1, tmp_path)
    (tmp_path / "params.json").write_text('{"kp": 0.02, "vth": 0.54}\n')
    records.check_fit(log, 1, tmp_path)
