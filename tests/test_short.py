# =============================================================================
# test_short.py : output short figures from synthetic deck output
# =============================================================================

import numpy as np
import pytest

from talvo.short import measure_short
from talvo.waveform import MeasurementError

TIME = np.linspace(0, 37e-6, 37001)
APPLY = 15e-6
REMOVE = 25e-6
EDGE = 10e-9
PG_RISE = 25.6e-6


def logic(time, rises, falls):
    level = np.zeros(time.size)
    for rise, fall in zip(rises, falls):
        level[(time >= rise) & (time < fall)] = 1.2
    return level


def clock(time):
    phase = np.mod(time, 1e-6)
    return np.interp(phase, [0, EDGE, 0.5e-6, 0.5e-6 + EDGE, 1e-6], [0, 1.2, 1.2, 0, 0])


def bump(time, start, height, peak=0.2e-6):
    x = np.clip((time - start) / peak, 0, None)
    return height * x * np.exp(1 - x)


def write_short(folder, writer, limit=12.5e-3, ready_rise=34.01e-6, bumps=((26e-6, 0.03),), drive=None,
                early_ready=None, droop=0.0, wake_dip=0.0):
    time = TIME
    shorted = (time > APPLY + EDGE) & (time < REMOVE)
    vout = np.where(shorted, 0.03, 1.2) - bump(time, 0.5e-6, wake_dip)
    restart = (time >= REMOVE) & (time < PG_RISE)
    vout = np.where(restart, 1.2 * (time - REMOVE) / (PG_RISE - REMOVE), vout)
    for start, height in bumps:
        vout = vout + bump(time, start, height)

    current = np.where(shorted, limit, 5e-3)
    current = current + bump(time, APPLY, 30e-3, peak=20e-9)
    current = current * (1 + droop * shorted * (time - APPLY) / (REMOVE - APPLY))

    if drive is None:
        drive = np.interp(time, [0, APPLY, APPLY + EDGE, REMOVE, REMOVE + EDGE, time[-1]], [0, 0, 3, 3, 0, 0])
    pg = logic(time, [2.3e-6, PG_RISE], [APPLY + 5e-9, 1])
    ready = logic(time, [11.01e-6, ready_rise], [APPLY + 5e-9, 1])
    if early_ready is not None:
        ready = np.maximum(ready, logic(time, [early_ready], [1]))
    ready = np.minimum(ready, vout)
    writer(folder / "short.txt", "time", time,
           {"v(vout)": vout, "v(sdrive)": drive, "v(clk)": clock(time), "v(pg)": pg, "v(ready)": ready,
            "i(vprobe)": current})


def test_short_figures(tmp_path, table_writer):
    write_short(tmp_path, table_writer)
    figures = measure_short(tmp_path)
    assert figures["short_current_ma"] == pytest.approx(12.5, rel=1e-6)
    assert figures["short_release_peak_v"] == pytest.approx(1.23, abs=1e-4)
    # clock edges at 26 to 34 us
    assert figures["short_restart_clocks"] == 9


@pytest.mark.parametrize("dip, lowest", [(0.0, 1.2), (1.25, -0.05), (1.8, -0.6)])
def test_wake_lowest_leaves_out_the_short(tmp_path, table_writer, dip, lowest):
    write_short(tmp_path, table_writer, wake_dip=dip)
    assert measure_short(tmp_path)["wake_lowest_v"] == pytest.approx(lowest, abs=1e-4)


def test_short_current_scales(tmp_path, table_writer):
    write_short(tmp_path, table_writer, limit=6.25e-3)
    assert measure_short(tmp_path)["short_current_ma"] == pytest.approx(6.25, rel=1e-6)


def test_restart_counts_one_edge_less_for_an_earlier_ready(tmp_path, table_writer):
    write_short(tmp_path, table_writer, ready_rise=33.01e-6)
    assert measure_short(tmp_path)["short_restart_clocks"] == 8


@pytest.mark.parametrize("bumps", [((26e-6, 0.06), (30e-6, 0.02)), ((26e-6, 0.02), (30e-6, 0.06))])
def test_release_peak_is_the_highest_after_release(tmp_path, table_writer, bumps):
    write_short(tmp_path, table_writer, bumps=bumps)
    assert measure_short(tmp_path)["short_release_peak_v"] == pytest.approx(1.26, abs=1e-4)


def hold_pg_low(path, before):
    """Rewrites pg as 0 before (or after) the short is removed."""
    lines = path.read_text().splitlines()
    pg_column = lines[0].split().index("v(pg)")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if (float(row[0]) < REMOVE) == before:
            row[pg_column] = "0.0"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")


def test_release_peak_leaves_out_the_wake(tmp_path, table_writer):
    write_short(tmp_path, table_writer, bumps=((5e-6, 0.08), (26e-6, 0.03)))
    assert measure_short(tmp_path)["short_release_peak_v"] == pytest.approx(1.23, abs=1e-4)


def test_ready_before_pg_fails(tmp_path, table_writer):
    write_short(tmp_path, table_writer, early_ready=25.3e-6)
    with pytest.raises(MeasurementError, match="READY was high"):
        measure_short(tmp_path)


def test_output_that_never_came_up_fails(tmp_path, table_writer):
    write_short(tmp_path, table_writer)
    hold_pg_low(tmp_path / "short.txt", before=True)
    with pytest.raises(MeasurementError, match="never came up"):
        measure_short(tmp_path)


def test_swapped_short_edges_fail(tmp_path, table_writer):
    drive = np.interp(TIME, [0, APPLY, APPLY + EDGE, REMOVE, REMOVE + EDGE, TIME[-1]], [3, 3, 0, 0, 3, 3])
    write_short(tmp_path, table_writer, drive=drive)
    with pytest.raises(MeasurementError, match="applied before"):
        measure_short(tmp_path)


def test_unsettled_current_fails(tmp_path, table_writer):
    write_short(tmp_path, table_writer, droop=0.5)
    with pytest.raises(MeasurementError, match="settled"):
        measure_short(tmp_path)


def test_missing_pg_restart_fails(tmp_path, table_writer):
    write_short(tmp_path, table_writer)
    hold_pg_low(tmp_path / "short.txt", before=False)
    with pytest.raises(MeasurementError, match="pg never rose"):
        measure_short(tmp_path)


def test_missing_and_garbled_waveforms_fail(tmp_path, table_writer):
    with pytest.raises(MeasurementError, match="no such"):
        measure_short(tmp_path)
    write_short(tmp_path, table_writer)
    path = tmp_path / "short.txt"
    path.write_text(path.read_text().replace("i(vprobe)", "i(vprobx)"))
    with pytest.raises(MeasurementError):
        measure_short(tmp_path)
    write_short(tmp_path, table_writer)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure_short(tmp_path)
