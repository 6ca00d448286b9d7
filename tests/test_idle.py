# =============================================================================
# test_idle.py : idle load step, stimulus edges and the unloaded wake
# =============================================================================

import numpy as np
import pytest

from talvo.steps import measure_steps
from talvo.transient import level_edges
from load_timeline import HOLD, IDLE_EDGE, PRELOAD_EDGE, RAMP, TIME, UP_EDGES, bump
from talvo.waveform import MeasurementError


def logic(rises, falls):
    level = np.zeros(TIME.size)
    for rise, fall in zip(rises, falls):
        level[(TIME >= rise) & (TIME < fall)] = 1.2
    return level


def stimulus(idle_edge=IDLE_EDGE, idle_level=5.0):
    points_t = [0.0, idle_edge, idle_edge + RAMP, idle_edge + HOLD, idle_edge + HOLD + RAMP,
                PRELOAD_EDGE, PRELOAD_EDGE + RAMP]
    points_v = [0.0, 0.0, idle_level, idle_level, 0.0, 0.0, 0.5]
    for edge in UP_EDGES:
        points_t += [edge, edge + RAMP, edge + HOLD, edge + HOLD + RAMP]
        points_v += [0.5, 5.0, 5.0, 0.5]
    return np.interp(TIME, points_t + [TIME[-1]], points_v + [0.5])


def write(folder, writer, idle_depth=0.11, pg_gaps=(), ready_gaps=(), ready_rise=13e-6, pg_rise=5e-6,
          idle_edge=IDLE_EDGE, wake_dip=0.0, drift=0.0, idle_level=5.0):
    vout = np.full(TIME.size, 1.2)
    vout -= bump(idle_edge, idle_depth)
    vout += bump(idle_edge + HOLD, 0.06, 0.1e-6)
    for edge in UP_EDGES:
        vout -= bump(edge, 0.08)
        vout += bump(edge + HOLD, 0.05, 0.1e-6)
    # the wake-up dip reaches -wake_dip at 1.5 us, where the unloaded output starts from 0 V
    vout = np.where(TIME < 5e-6, 1.2 * np.clip((TIME - 1.5e-6) / 3.5e-6, 0, 1), vout)
    vout -= bump(1e-6, wake_dip, 0.5e-6)
    # a slow approach to the no-load level, drift volts still to go at the idle step
    vout -= drift * np.exp(-(TIME - idle_edge) / 2e-6) * (TIME > 5e-6) * (TIME < idle_edge)
    pg = logic([pg_rise] + [gap[1] for gap in pg_gaps], [gap[0] for gap in pg_gaps] + [1])
    ready = logic([ready_rise] + [gap[1] for gap in ready_gaps], [gap[0] for gap in ready_gaps] + [1])
    writer(folder / "steps.txt", "time", TIME,
           {"v(vout)": vout, "v(stim)": stimulus(idle_edge, idle_level), "v(ready)": ready, "v(pg)": pg})


# -----------------------------------------------------------------------------
# Stimulus edges
# -----------------------------------------------------------------------------

def test_level_edges_start_two_percent_into_their_own_swing():
    edges = level_edges(TIME, stimulus())
    assert len(edges) == 11
    starts = [start for start, _, _ in edges]
    assert starts[0] == pytest.approx(IDLE_EDGE + 0.02 * RAMP, abs=1e-10)
    assert starts[2] == pytest.approx(PRELOAD_EDGE + 0.02 * RAMP, abs=1e-10)
    assert starts[3] == pytest.approx(UP_EDGES[0] + 0.02 * RAMP, abs=1e-10)
    assert [(old, new) for _, old, new in edges[:5]] == [(0, 5), (5, 0), (0, 0.5), (0.5, 5), (5, 0.5)]


def test_level_edges_join_a_ramp_that_pauses():
    time = np.linspace(0, 2e-6, 2001)
    ramp = np.interp(time, [0, 1e-6, 1.04e-6, 1.045e-6, 1.1e-6, 2e-6], [0, 0, 2, 2, 5, 5])
    edges = level_edges(time, ramp)
    assert len(edges) == 1
    assert edges[0][1:] == (0, 5)
    assert edges[0][0] == pytest.approx(1e-6 + 0.1 / 2 * 40e-9, abs=1e-12)


def test_level_edges_fail_on_a_flat_or_returning_stimulus():
    with pytest.raises(MeasurementError, match="never moves"):
        level_edges(TIME, np.full(TIME.size, 0.5))
    spike = np.interp(TIME, [0, 10e-6, 10.05e-6, 10.1e-6, TIME[-1]], [0.5, 0.5, 5, 0.5, 0.5])
    with pytest.raises(MeasurementError, match="returns"):
        level_edges(TIME, spike)


# -----------------------------------------------------------------------------
# Idle step figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("depth", [0.06, 0.124])
def test_idle_undershoot_is_apart_from_the_light_steps(tmp_path, table_writer, depth):
    write(tmp_path, table_writer, idle_depth=depth)
    figures = measure_steps(tmp_path, "load")
    assert figures["idle_undershoot_mv"] == pytest.approx(depth * 1e3, rel=1e-3)
    assert figures["undershoot_mv"] == pytest.approx(80.0, rel=1e-3)
    assert figures["release_to_zero_peak_v"] == pytest.approx(1.26, abs=1e-4)
    assert figures["idle_ready_falls"] == 0
    assert figures["idle_pg_low_us"] == 0


@pytest.mark.parametrize("gaps", [
    [(16.1e-6, 16.4e-6), (17e-6, 17.7e-6)],
    [(16.1e-6, 16.8e-6), (17.2e-6, 17.5e-6)],
])
def test_idle_pg_pulse_is_the_longest_in_its_window(tmp_path, table_writer, gaps):
    # the 1.1 us pulse after the first light step is the other figure's
    write(tmp_path, table_writer, pg_gaps=gaps + [(23.6e-6, 24.7e-6)])
    figures = measure_steps(tmp_path, "load")
    assert figures["idle_pg_low_us"] == pytest.approx(0.7, abs=0.002)
    assert figures["pg_low_us"] == pytest.approx(1.1, abs=0.002)


def test_idle_ready_falls_are_counted_in_its_window_only(tmp_path, table_writer):
    write(tmp_path, table_writer, ready_gaps=[(16.5e-6, 17e-6), (17.5e-6, 18e-6), (30e-6, 31e-6)])
    figures = measure_steps(tmp_path, "load")
    assert figures["idle_ready_falls"] == 2
    assert figures["ready_falls"] == 1


@pytest.mark.parametrize("dip", [0.0, 0.3])
def test_wake_lowest_is_the_lowest_output_before_the_idle_step(tmp_path, table_writer, dip):
    write(tmp_path, table_writer, wake_dip=dip)
    assert measure_steps(tmp_path, "load")["wake_lowest_v"] == pytest.approx(-dip, abs=1e-4)


def test_idle_step_before_ready_fails(tmp_path, table_writer):
    write(tmp_path, table_writer, ready_rise=16.5e-6)
    with pytest.raises(MeasurementError, match="before READY rose"):
        measure_steps(tmp_path, "load")


def test_idle_step_with_pg_low_fails(tmp_path, table_writer):
    write(tmp_path, table_writer, pg_gaps=[(15.5e-6, 16.5e-6)])
    with pytest.raises(MeasurementError, match="pg and READY"):
        measure_steps(tmp_path, "load")


def test_unsettled_no_load_output_fails(tmp_path, table_writer):
    write(tmp_path, table_writer, drift=1e-3)
    measure_steps(tmp_path, "load")
    write(tmp_path, table_writer, drift=5e-3)
    with pytest.raises(MeasurementError, match="not settled"):
        measure_steps(tmp_path, "load")


@pytest.mark.parametrize("level, message", [(0.5, "unexpected load edge from 0.5 to 0"), (0.0, "found 0 idle")])
def test_missing_idle_step_fails(tmp_path, table_writer, level, message):
    write(tmp_path, table_writer, idle_level=level)
    with pytest.raises(MeasurementError, match=message):
        measure_steps(tmp_path, "load")


def test_garbled_idle_waveform_fails(tmp_path, table_writer):
    write(tmp_path, table_writer)
    path = tmp_path / "steps.txt"
    lines = path.read_text().splitlines()
    lines[32001] = lines[32001].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields"):
        measure_steps(tmp_path, "load")
