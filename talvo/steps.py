# =============================================================================
# steps.py : load and line step figures at four clock phases
# =============================================================================

import sys

import numpy as np

from talvo.report import main
from talvo.transient import (crossings, deviation, edge_starts, low_pulses, overshoot, peak, settling_time,
                             trough, undershoot, value_at)
from talvo.waveform import MeasurementError, read_table

LOGIC_LEVEL = 0.6      # V, half of the 1.2 V domain
RESPONSE_SPAN = 2.5e-6  # s, from an edge to the end of its window
FINAL_SPAN = 0.5e-6     # s, averaged for the settled value
SETTLE_BAND = 0.01      # share of the settled output

# The edge is found 2% into its swing, a few nanoseconds late, so the output
# before it is read a little earlier.
BASELINE_LEAD = 20e-9   # s

# load steps: four 0.5 to 5 mA steps, then one from 0.5 mA to 5 mA and to no load
LOAD_STEPS = 5
RELEASES_TO_ZERO = 1
LEVEL_DELAY = 0.3e-6    # s, after a release edge, where its new level is read
LINE_STEPS = 4


def ready_figures(time, ready, pg, ready_rise):
    falls = [moment for moment in crossings(time, ready, LOGIC_LEVEL, -1) if moment > ready_rise]
    pulses = low_pulses(time, pg, LOGIC_LEVEL, ready_rise, time[-1])
    return {"ready_falls": float(len(falls)), "pg_low_us": max(pulses, default=0.0) * 1e6}


def load_figures(time, vout, stimulus, table, ready_rise):
    # the light load the steps start from, as READY rises
    light = value_at(time, stimulus, ready_rise)
    rising = edge_starts(time, stimulus, +1, after=ready_rise, low=light)
    falling = edge_starts(time, stimulus, -1, after=ready_rise, low=light)
    if len(rising) != LOAD_STEPS or len(falling) != LOAD_STEPS:
        raise MeasurementError(
            f"expected {LOAD_STEPS} steps each way after READY rose, found {len(rising)} up and {len(falling)} down"
        )
    to_zero = [edge for edge in falling if value_at(time, stimulus, edge + LEVEL_DELAY) < light / 2]
    to_light = [edge for edge in falling if edge not in to_zero]
    if len(to_zero) != RELEASES_TO_ZERO:
        raise MeasurementError(f"expected {RELEASES_TO_ZERO} release to no load, found {len(to_zero)}")

    drops = [undershoot(time, vout, edge, edge + RESPONSE_SPAN, BASELINE_LEAD) for edge in rising]
    settles = [settling_time(time, vout, edge, edge + RESPONSE_SPAN, SETTLE_BAND, FINAL_SPAN) for edge in rising]
    rises = [overshoot(time, vout, edge, edge + RESPONSE_SPAN, BASELINE_LEAD) for edge in to_light]
    figures = {
        "undershoot_mv": max(drops) * 1e3,
        "settle_us": max(settles) * 1e6,
        "release_overshoot_mv": max(rises) * 1e3,
        "release_peak_v": max(peak(time, vout, edge, edge + RESPONSE_SPAN) for edge in to_light),
        "release_to_zero_peak_v": max(peak(time, vout, edge, edge + RESPONSE_SPAN) for edge in to_zero),
        "release_lowest_v": min(trough(time, vout, edge, edge + RESPONSE_SPAN) for edge in falling),
    }
    figures.update(ready_figures(time, table["v(ready)"], table["v(pg)"], ready_rise))
    return figures


def measure_steps(folder, kind):
    table = read_table(folder / "steps.txt", ["v(vout)", "v(stim)", "v(ready)", "v(pg)"])
    time, vout, stimulus = table["scale"], table["v(vout)"], table["v(stim)"]

    # steps count from the wake-up on, which leaves out the supply's power-up
    ready_rises = crossings(time, table["v(ready)"], LOGIC_LEVEL, +1)
    if not ready_rises:
        raise MeasurementError("READY never rose")
    ready_rise = ready_rises[0]
    if kind == "load":
        return load_figures(time, vout, stimulus, table, ready_rise)

    rising = edge_starts(time, stimulus, +1, after=ready_rise)
    falling = edge_starts(time, stimulus, -1, after=ready_rise)
    if len(rising) != LINE_STEPS or len(falling) != LINE_STEPS:
        raise MeasurementError(
            f"expected four steps each way after READY rose, found {len(rising)} up and {len(falling)} down"
        )
    moves = [deviation(time, vout, edge, edge + RESPONSE_SPAN, BASELINE_LEAD) for edge in sorted(rising + falling)]
    figures = {"deviation_mv": max(moves) * 1e3}
    figures.update(ready_figures(time, table["v(ready)"], table["v(pg)"], ready_rise))
    return figures


def command_line():
    kinds = [argument for argument in sys.argv[1:] if argument in ("load", "line")]
    if len(kinds) != 1:
        print("usage: python3 -m talvo.steps load|line [--dir FOLDER]", file=sys.stderr)
        sys.exit(2)
    main(lambda folder: measure_steps(folder, kinds[0]))


if __name__ == "__main__":
    command_line()
