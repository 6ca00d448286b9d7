# =============================================================================
# test_benches.py : bench figures from synthetic deck output
# =============================================================================

import numpy as np
import pytest

from talvo.stability import measure as measure_stability
from talvo.steps import measure_steps
from talvo.wake import measure_brownout, measure_ramp, measure_wake
from talvo.waveform import MeasurementError

TIME = np.linspace(0, 45e-6, 90001)
UP_EDGES = [20e-6, 26.25e-6, 32.5e-6, 38.75e-6]
RAMP = 100e-9

# the load deck steps from no load to 5 mA at 16 us, releases to no load,
# preloads 0.5 mA and then steps at four clock phases
IDLE_EDGE = 16e-6
PRELOAD_EDGE = 21.15e-6
LOAD_EDGES = [23.5e-6, 28.75e-6, 34e-6, 39.25e-6]
LOAD_HOLD = 2.6e-6


def bump(time, start, depth, peak=0.2e-6):
    x = np.clip((time - start) / peak, 0, None)
    return depth * x * np.exp(1 - x)


def step_stimulus(time, low, high, power_up=False):
    points_t, points_v = ([0.0, 0.2e-6], [0.0, low]) if power_up else ([0.0], [low])
    for edge in UP_EDGES:
        points_t += [edge, edge + RAMP, edge + 3e-6, edge + 3e-6 + RAMP]
        points_v += [low, high, high, low]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def load_stimulus(time, idle_edge=IDLE_EDGE):
    points_t = [0.0, idle_edge, idle_edge + RAMP, idle_edge + LOAD_HOLD, idle_edge + LOAD_HOLD + RAMP,
                PRELOAD_EDGE, PRELOAD_EDGE + RAMP]
    points_v = [0.0, 0.0, 5.0, 5.0, 0.0, 0.0, 0.5]
    for edge in LOAD_EDGES:
        points_t += [edge, edge + RAMP, edge + LOAD_HOLD, edge + LOAD_HOLD + RAMP]
        points_v += [0.5, 5.0, 5.0, 0.5]
    return np.interp(time, points_t + [time[-1]], points_v + [0.5])


def logic(time, rises, falls):
    level = np.zeros(time.size)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = 1.2
    return level


def write_steps(folder, writer, depths, pg_gaps=(), ready_gaps=(), idle_depth=0.02, ready_rise=14e-6,
                idle_edge=IDLE_EDGE, wake_dip=0.0):
    vout = np.full(TIME.size, 1.2)
    vout -= bump(TIME, idle_edge, idle_depth)
    vout += bump(TIME, idle_edge + LOAD_HOLD, 0.05)
    for edge, depth in zip(LOAD_EDGES, depths):
        vout -= bump(TIME, edge, depth)
        vout += bump(TIME, edge + LOAD_HOLD, depth / 2)
    vout -= bump(TIME, 1e-6, wake_dip, peak=0.5e-6)
    pg = logic(TIME, [5e-6] + [gap[1] for gap in pg_gaps], [gap[0] for gap in pg_gaps] + [1])
    ready = logic(TIME, [ready_rise] + [gap[1] for gap in ready_gaps], [gap[0] for gap in ready_gaps] + [1])
    writer(folder / "steps.txt", "time", TIME,
           {"v(vout)": vout, "v(stim)": load_stimulus(TIME, idle_edge), "v(ready)": ready, "v(pg)": pg})


@pytest.mark.parametrize("depths", [(0.04, 0.07, 0.055, 0.03), (0.03, 0.055, 0.04, 0.07)])
def test_load_step_picks_the_deepest_phase(tmp_path, table_writer, depths):
    write_steps(tmp_path, table_writer, depths)
    figures = measure_steps(tmp_path, "load")
    assert figures["undershoot_mv"] == pytest.approx(70.0, rel=1e-3)
    assert figures["release_overshoot_mv"] == pytest.approx(35.0, rel=1e-3)
    assert figures["release_peak_v"] == pytest.approx(1.235, abs=1e-4)
    assert figures["ready_falls"] == 0
    assert figures["pg_low_us"] == 0


def test_load_settling_is_that_of_the_slowest_phase(tmp_path, table_writer):
    write_steps(tmp_path, table_writer, (0.02, 0.02, 0.08, 0.02))
    slow = measure_steps(tmp_path, "load")["settle_us"]
    write_steps(tmp_path, table_writer, (0.02, 0.02, 0.02, 0.02))
    fast = measure_steps(tmp_path, "load")["settle_us"]
    assert slow > fast > 0
    # x exp(1 - x) = 0.012 / 0.08 on the falling side, in units of the 0.2 us peak time
    x = np.linspace(1, 20, 2000001)
    expected = 0.2 * x[np.nonzero(x * np.exp(1 - x) > 0.012 / 0.08)[0][-1]]
    assert slow == pytest.approx(expected, abs=0.01)


def test_ready_falls_and_pg_pulses_are_counted(tmp_path, table_writer):
    write_steps(tmp_path, table_writer, (0.02,) * 4, pg_gaps=[(16.3e-6, 16.9e-6), (23.6e-6, 24e-6), (34e-6, 35.2e-6)],
                ready_gaps=[(35.5e-6, 41e-6)])
    figures = measure_steps(tmp_path, "load")
    assert figures["ready_falls"] == 1
    assert figures["pg_low_us"] == pytest.approx(1.2, abs=0.002)
    # the idle step's window is counted apart
    assert figures["idle_ready_falls"] == 0
    assert figures["idle_pg_low_us"] == pytest.approx(0.6, abs=0.002)


@pytest.mark.parametrize("power_up", [False, True])
def test_line_step_reads_both_directions(tmp_path, table_writer, power_up):
    vout = np.full(TIME.size, 1.2)
    vout += bump(TIME, UP_EDGES[1], 0.03)
    vout -= bump(TIME, UP_EDGES[2] + 3e-6, 0.045)
    table_writer(
        tmp_path / "steps.txt",
        "time",
        TIME,
        {"v(vout)": vout, "v(stim)": step_stimulus(TIME, 1.8, 2.4, power_up), "v(ready)": logic(TIME, [14e-6], [1]),
         "v(pg)": logic(TIME, [5e-6], [1])},
    )
    assert measure_steps(tmp_path, "line")["deviation_mv"] == pytest.approx(45.0, rel=1e-3)


def test_steps_fail_when_ready_never_rose(tmp_path, table_writer):
    write_steps(tmp_path, table_writer, (0.02,) * 4, ready_gaps=[(14.5e-6, 44e-6)])
    (tmp_path / "steps.txt").write_text((tmp_path / "steps.txt").read_text().replace("v(ready)", "v(readx)"))
    with pytest.raises(MeasurementError):
        measure_steps(tmp_path, "load")


def test_steps_fail_on_a_missing_step(tmp_path, table_writer):
    table_writer(tmp_path / "steps.txt", "time", TIME,
                 {"v(vout)": np.full(TIME.size, 1.2), "v(stim)": np.interp(TIME, [0, 21e-6, 21.1e-6, 45e-6], [0, 0, 5, 5]),
                  "v(ready)": logic(TIME, [14e-6], [1]), "v(pg)": logic(TIME, [5e-6], [1])})
    with pytest.raises(MeasurementError, match="0 rising"):
        measure_steps(tmp_path, "load")


def write_wake(folder, writer, overshoot, ready_at, supply=None):
    time = np.linspace(0, 20e-6, 40001)
    enable = np.interp(time, [0, 1e-6, 1.01e-6, 20e-6], [0, 0, 2.4, 2.4])
    x = np.clip((time - 1e-6) / 3e-6, 0, None)
    vout = 1.2 * (1 - np.exp(-3 * x)) + overshoot * x * np.exp(1 - x) * (x > 0)
    if supply is None:
        # 4 mA charging the storage on the power-up ramp, 1.5 mA on the wake ramp
        supply = -bump(time, 0.1e-6, 4e-3, peak=0.05e-6) - bump(time, 2e-6, 1.5e-3, peak=0.5e-6) - 0.3e-3 * (x > 0)
    writer(folder / "wake.txt", "time", time,
           {"v(vout)": vout, "v(en)": enable, "v(ready)": logic(time, [ready_at], [1]), "i(vsupply)": supply})
    return time, vout


def test_wake_figures(tmp_path, table_writer):
    time, vout = write_wake(tmp_path, table_writer, 0.05, 13e-6)
    figures = measure_wake(tmp_path)
    assert figures["ready_us"] == pytest.approx(12.0, abs=0.001)
    assert figures["vout_peak_v"] == pytest.approx(np.max(vout), abs=1e-6)
    final = np.mean(vout[time > 19e-6])
    outside = np.nonzero(np.abs(vout - final) > 0.02 * final)[0][-1]
    assert figures["settle_us"] == pytest.approx((time[outside] - 1e-6) * 1e6, abs=0.002)
    # the storage's power-up charge comes before the enable edge and is left out
    assert figures["iin_peak_ma"] == pytest.approx(1.8, abs=1e-3)


def test_wake_input_current_keeps_the_higher_peak(tmp_path, table_writer):
    time = np.linspace(0, 20e-6, 40001)
    for first, second in ((2e-3, 5e-3), (5e-3, 2e-3)):
        write_wake(tmp_path, table_writer, 0.05, 13e-6,
                   supply=-bump(time, 2e-6, first, peak=0.3e-6) - bump(time, 6e-6, second, peak=0.3e-6))
        assert measure_wake(tmp_path)["iin_peak_ma"] == pytest.approx(5.0, abs=1e-3)


def test_wake_input_current_of_the_wrong_sign_fails(tmp_path, table_writer):
    time = np.linspace(0, 20e-6, 40001)
    write_wake(tmp_path, table_writer, 0.05, 13e-6, supply=bump(time, 2e-6, 1.5e-3, peak=0.5e-6))
    with pytest.raises(MeasurementError, match="no current"):
        measure_wake(tmp_path)


def test_wake_without_supply_current_fails(tmp_path, table_writer):
    write_wake(tmp_path, table_writer, 0.05, 13e-6)
    path = tmp_path / "wake.txt"
    path.write_text(path.read_text().replace("i(vsupply)", "i(vsupplx)"))
    with pytest.raises(MeasurementError, match="i\\(vsupply\\)"):
        measure_wake(tmp_path)


def test_wake_without_ready_fails(tmp_path, table_writer):
    write_wake(tmp_path, table_writer, 0.0, 30e-6)
    with pytest.raises(MeasurementError, match="READY"):
        measure_wake(tmp_path)


def write_ramp(folder, writer, ready_at=12e-6, bgood_rises=(3e-6,), bgood_falls=()):
    time = np.linspace(0, 30e-6, 30001)
    vin = np.clip(time / 20e-6, 0, 1) * 2.4
    vout = np.clip((time - 2e-6) / 3e-6, 0, 1) * 1.2
    pg = logic(time, [4e-6], [1])
    bgood = logic(time, bgood_rises, list(bgood_falls) + [1]) / 1.2 * vin
    writer(folder / "ramp.txt", "time", time,
           {"v(vout)": vout, "v(pg)": pg, "v(ready)": logic(time, [ready_at], [1]) * vout / 1.2, "v(vin)": vin,
            "v(xldo.bgood)": bgood})


@pytest.mark.parametrize("ready_at, early", [(12e-6, 0.0), (5e-6, 1.0)])
def test_ramp_flags_an_early_ready(tmp_path, table_writer, ready_at, early):
    write_ramp(tmp_path, table_writer, ready_at)
    figures = measure_ramp(tmp_path)
    assert figures["ready_early"] == early
    assert figures["vout_peak_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("rise, expected", [(11e-6, 1.32), (14.5e-6, 1.74)])
def test_ramp_reads_the_input_at_the_bgood_rise(tmp_path, table_writer, rise, expected):
    write_ramp(tmp_path, table_writer, bgood_rises=(rise,))
    assert measure_ramp(tmp_path)["bgood_vin_v"] == pytest.approx(expected, abs=2e-3)


def test_ramp_reads_the_last_bgood_rise(tmp_path, table_writer):
    # high for a while at 0.6 V of input, low again, then up for good at 1.56 V
    write_ramp(tmp_path, table_writer, bgood_rises=(5e-6, 13e-6), bgood_falls=(6e-6,))
    assert measure_ramp(tmp_path)["bgood_vin_v"] == pytest.approx(1.56, abs=2e-3)


@pytest.mark.parametrize("rises, falls, message", [((), (), "low at the end"), ((5e-6,), (25e-6,), "low at the end")])
def test_ramp_without_a_lasting_bgood_fails(tmp_path, table_writer, rises, falls, message):
    write_ramp(tmp_path, table_writer, bgood_rises=rises, bgood_falls=falls)
    with pytest.raises(MeasurementError, match=message):
        measure_ramp(tmp_path)


def test_ramp_without_bgood_fails(tmp_path, table_writer):
    write_ramp(tmp_path, table_writer)
    path = tmp_path / "ramp.txt"
    path.write_text(path.read_text().replace("v(xldo.bgood)", "v(bgood)"))
    with pytest.raises(MeasurementError, match="xldo.bgood"):
        measure_ramp(tmp_path)


def test_stability_reads_both_loads(tmp_path, table_writer):
    frequency = np.logspace(1, 9, 321)
    s = 2j * np.pi * frequency
    for load, pole in (("0ma", 2e6), ("5ma", 8e6)):
        amplifier = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * pole)))
        v_forward = 1 / (1 + amplifier)
        table_writer(tmp_path / f"loop_{load}_v.txt", "frequency", frequency,
                     {"v(x)": v_forward - 1, "v(y)": v_forward})
        node = 1 / (1e-12 + (1 + amplifier) / 1.0)
        table_writer(tmp_path / f"loop_{load}_i.txt", "frequency", frequency, {"i(vt)": -node / 1e12})
    figures = measure_stability(tmp_path)
    fine = np.logspace(5, 8, 300001)
    for load, pole in (("0ma", 2e6), ("5ma", 8e6)):
        gain = 1000 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / pole))
        crossing = np.nonzero(np.abs(gain) < 1)[0][0]
        expected = 180 + np.degrees(np.angle(gain[crossing]))
        assert figures[f"pm_{load}_deg"] == pytest.approx(expected, abs=0.5)
    assert figures["pm_0ma_deg"] < figures["pm_5ma_deg"] - 10


def test_stability_fails_without_the_current_run(tmp_path, table_writer):
    frequency = np.logspace(1, 9, 33)
    table_writer(tmp_path / "loop_0ma_v.txt", "frequency", frequency,
                 {"v(x)": np.full(33, -0.5 + 0j), "v(y)": np.full(33, 0.5 + 0j)})
    with pytest.raises(MeasurementError):
        measure_stability(tmp_path)


def write_brownout(folder, writer, ready_rises, ready_falls, enable_start=0.0):
    time = np.linspace(0, 36e-6, 36001)
    stimulus = np.interp(time, [0, 0.2e-6, 14e-6, 14.1e-6, 20e-6, 20.1e-6, 36e-6], [0, 2.4, 2.4, 1.15, 1.15, 2.4, 2.4])
    enable = stimulus * np.interp(time, [0, 1e-6, 1.01e-6, 34e-6, 34.01e-6, 36e-6], [0, 0, 1, 1, 0, 0])
    enable[0] = enable_start
    vout = np.where((time > 14.5e-6) & (time < 20.5e-6), 1.0, 1.2)
    ready = logic(time, ready_rises, ready_falls) * vout / 1.2
    writer(folder / "brownout.txt", "time", time,
           {"v(vout)": vout, "v(stim)": stimulus, "v(en)": enable, "v(ready)": ready})


def test_brownout_figures(tmp_path, table_writer):
    write_brownout(tmp_path, table_writer, [11e-6, 30e-6], [16.2e-6, 34.05e-6])
    figures = measure_brownout(tmp_path)
    assert figures == pytest.approx({"ready_in_sag": 0.0, "ready_recovered": 1.0, "en_clear_us": 0.045}, abs=2e-3)


def test_brownout_ignores_enable_before_ready(tmp_path, table_writer):
    # EN a few microvolts above half the input at time zero, as a solver leaves it
    write_brownout(tmp_path, table_writer, [11e-6, 30e-6], [16.2e-6, 34.05e-6], enable_start=1e-6)
    figures = measure_brownout(tmp_path)
    assert figures["en_clear_us"] == pytest.approx(0.045, abs=2e-3)


def test_brownout_flags_ready_held_through_the_sag(tmp_path, table_writer):
    write_brownout(tmp_path, table_writer, [11e-6], [34.3e-6])
    figures = measure_brownout(tmp_path)
    assert figures["ready_in_sag"] == 1.0
    assert figures["en_clear_us"] == pytest.approx(0.295, abs=2e-3)


def test_brownout_fails_when_ready_never_clears(tmp_path, table_writer):
    write_brownout(tmp_path, table_writer, [11e-6], [40e-6])
    with pytest.raises(MeasurementError, match="did not clear"):
        measure_brownout(tmp_path)
