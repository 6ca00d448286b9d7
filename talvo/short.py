# =============================================================================
# short.py : output short, current limit and restart figures
# =============================================================================

import numpy as np

from talvo.report import main
from talvo.steps import LOGIC_LEVEL
from talvo.transient import crossings, edge_starts, value_at, window
from talvo.waveform import MeasurementError, read_table

CELL_LEVEL = 0.4      # V, below which the sequencer's cells do not switch
SHORTED_LEVEL = 0.2   # V, highest output that counts as held by the short
SETTLED_SPAN = 1e-6   # s, averaged for the current in the short
SETTLED_LEAD = 50e-9  # s, between that span and the release edge
SETTLED_SPREAD = 0.02  # share of the mean current allowed over the span


def short_edges(time, drive):
    applied = edge_starts(time, drive, +1)
    removed = edge_starts(time, drive, -1)
    if len(applied) != 1 or len(removed) != 1:
        raise MeasurementError(f"expected one short, found {len(applied)} applied and {len(removed)} removed")
    if removed[0] <= applied[0] + SETTLED_SPAN + SETTLED_LEAD:
        raise MeasurementError("the short must be applied before it is removed, and held for over a microsecond")
    return applied[0], removed[0]


def current_in_short(time, current, vout, removed):
    """Mean output current over the last microsecond of the short, which must be settled."""
    start, stop = removed - SETTLED_LEAD - SETTLED_SPAN, removed - SETTLED_LEAD
    _, held = window(time, current, start, stop)
    _, output = window(time, vout, start, stop)
    if np.max(output) > SHORTED_LEVEL:
        raise MeasurementError(f"the output reached {np.max(output):.3f} V near the end of the short")
    mean = float(np.mean(held))
    if mean <= 0:
        raise MeasurementError("no output current flowed in the short")
    if np.max(held) - np.min(held) > SETTLED_SPREAD * mean:
        raise MeasurementError("the output current had not settled by the end of the short")
    return mean


def ready_high(ready, vout):
    """READY reads high above half of VOUT while the cells switch."""
    return (ready > 0.5 * vout) & (vout > CELL_LEVEL)


def restart_clocks(time, vout, clock, pg, ready, applied, removed):
    """Clock edges from pg's rise after the short until READY rises.

    READY must stay low from the output's collapse until pg rises again,
    since a sequencer that wakes without a reset can raise it at once.
    """
    collapses = [moment for moment in crossings(time, vout, CELL_LEVEL, -1) if moment > applied]
    if not collapses:
        raise MeasurementError("the output never fell below the cells' level in the short")
    pg_rises = [moment for moment in crossings(time, pg, LOGIC_LEVEL, +1) if moment > removed]
    if not pg_rises:
        raise MeasurementError("pg never rose after the short was removed")
    pg_rise = pg_rises[0]

    low_span = (time > collapses[0]) & (time < pg_rise)
    early_high = ready_high(ready, vout) & low_span
    if np.any(early_high):
        early = time[np.nonzero(early_high)[0][0]]
        raise MeasurementError(f"READY was high at {early * 1e6:.3f} us while the output was low, before pg rose")

    ready_rises = [moment for moment in crossings(time, ready, LOGIC_LEVEL, +1) if moment > pg_rise]
    if not ready_rises:
        raise MeasurementError("READY never rose after the short")
    edges = [moment for moment in crossings(time, clock, LOGIC_LEVEL, +1) if pg_rise < moment <= ready_rises[0]]
    return float(len(edges))


def measure_short(folder):
    table = read_table(folder / "short.txt",
                       ["v(vout)", "v(sdrive)", "v(clk)", "v(pg)", "v(ready)", "i(vprobe)"])
    time, vout = table["scale"], table["v(vout)"]
    applied, removed = short_edges(time, table["v(sdrive)"])
    if value_at(time, table["v(pg)"], applied) < LOGIC_LEVEL:
        raise MeasurementError("pg was not high when the short was applied, so the output never came up")
    _, before = window(time, vout, time[0], applied)
    _, after = window(time, vout, removed, time[-1])
    return {
        "wake_lowest_v": float(np.min(before)),
        "short_current_ma": current_in_short(time, table["i(vprobe)"], vout, removed) * 1e3,
        "short_release_peak_v": float(np.max(after)),
        "short_restart_clocks": restart_clocks(time, vout, table["v(clk)"], table["v(pg)"], table["v(ready)"],
                                               applied, removed),
    }


if __name__ == "__main__":
    main(measure_short)
