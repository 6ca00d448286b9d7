# =============================================================================
# steps.py : load and line step figures at four clock phases
# =============================================================================

import sys

import numpy as np

from talvo.report import main
from talvo.transient import (crossings, deviation, edge_starts, level_edges, low_pulses, overshoot, peak,
                             settling_time, trough, undershoot, value_at, window)
from talvo.waveform import MeasurementError, read_table

LOGIC_LEVEL = 0.6      # V, half of the 1.2 V domain
RESPONSE_SPAN = 2.5e-6  # s, from an edge to the end of its window
FINAL_SPAN = 0.5e-6     # s, averaged for the settled value
SETTLE_BAND = 0.01      # share of the settled output

# The edge is found 2% into its swing, a few nanoseconds late, so the output
# before it is read a little earlier.
BASELINE_LEAD = 20e-9   # s

# load steps: one from no load to 5 mA after READY, released to no load, then
# four 0.5 to 5 mA steps at four clock phases
LOAD_STEPS = 4
NO_LOAD_SHARE = 0.02    # of the full load, below which a level counts as none
IDLE_SPAN = 1e-6        # s, before the idle step, over which the output must be flat
IDLE_DRIFT = 2e-3       # V, largest spread of the output over that span
LINE_STEPS = 4


def ready_figures(time, ready, pg, start, stop):
    falls = [moment for moment in crossings(time, ready, LOGIC_LEVEL, -1) if start < moment <= stop]
    pulses = low_pulses(time, pg, LOGIC_LEVEL, start, stop)
    return {"ready_falls": float(len(falls)), "pg_low_us": max(pulses, default=0.0) * 1e6}


def sort_load_edges(time, stimulus):
    """Load edges by kind: idle, rising, to_light, to_zero, preload."""
    full = float(np.max(stimulus))
    if full <= 0:
        raise MeasurementError("the load never rises above zero")
    kinds = {"idle": [], "rising": [], "to_light": [], "to_zero": [], "preload": []}
    for start, old, new in level_edges(time, stimulus):
        levels = ["none" if level < NO_LOAD_SHARE * full else "full" if level > 0.5 * full else "light"
                  for level in (old, new)]
        kind = {("none", "full"): "idle", ("light", "full"): "rising", ("full", "light"): "to_light",
                ("full", "none"): "to_zero", ("none", "light"): "preload"}.get(tuple(levels))
        if kind is None:
            raise MeasurementError(f"unexpected load edge from {old:.4g} to {new:.4g} at {start * 1e6:.3f} us")
        kinds[kind].append(start)
    return kinds


def idle_figures(time, vout, ready, pg, idle, ready_rise):
    if idle <= ready_rise:
        raise MeasurementError(
            f"the idle step at {idle * 1e6:.3f} us came before READY rose at {ready_rise * 1e6:.3f} us"
        )
    if value_at(time, pg, idle) < LOGIC_LEVEL or value_at(time, ready, idle) < LOGIC_LEVEL:
        raise MeasurementError("pg and READY must both be high as the idle step starts")
    _, before = window(time, vout, idle - BASELINE_LEAD - IDLE_SPAN, idle - BASELINE_LEAD)
    if np.max(before) - np.min(before) > IDLE_DRIFT:
        raise MeasurementError(f"the output moved {(np.max(before) - np.min(before)) * 1e3:.2f} mV in the "
                               f"{IDLE_SPAN * 1e6:g} us before the idle step, so the no-load level is not settled")
    _, unloaded = window(time, vout, time[0], idle)
    figures = ready_figures(time, ready, pg, idle, idle + RESPONSE_SPAN)
    return {
        "idle_undershoot_mv": undershoot(time, vout, idle, idle + RESPONSE_SPAN, BASELINE_LEAD) * 1e3,
        "idle_ready_falls": figures["ready_falls"],
        "idle_pg_low_us": figures["pg_low_us"],
        "wake_lowest_v": float(np.min(unloaded)),
    }


def load_figures(time, vout, stimulus, table, ready_rise):
    kinds = sort_load_edges(time, stimulus)
    counts = {"idle": 1, "to_zero": 1, "rising": LOAD_STEPS, "to_light": LOAD_STEPS}
    for kind, count in counts.items():
        if len(kinds[kind]) != count:
            found = ", ".join(f"{len(kinds[name])} {name}" for name in counts)
            raise MeasurementError(f"expected one idle step, one release to no load and {LOAD_STEPS} steps each "
                                   f"way at 0.5 mA, found {found}")
    idle = kinds["idle"][0]
    rising, to_light, to_zero = kinds["rising"], kinds["to_light"], kinds["to_zero"]
    if min(rising + to_light + to_zero) < idle:
        raise MeasurementError("every other load edge must follow the idle step")

    drops = [undershoot(time, vout, edge, edge + RESPONSE_SPAN, BASELINE_LEAD) for edge in rising]
    settles = [settling_time(time, vout, edge, edge + RESPONSE_SPAN, SETTLE_BAND, FINAL_SPAN) for edge in rising]
    rises = [overshoot(time, vout, edge, edge + RESPONSE_SPAN, BASELINE_LEAD) for edge in to_light]
    figures = {
        "undershoot_mv": max(drops) * 1e3,
        "settle_us": max(settles) * 1e6,
        "release_overshoot_mv": max(rises) * 1e3,
        "release_peak_v": max(peak(time, vout, edge, edge + RESPONSE_SPAN) for edge in to_light),
        "release_to_zero_peak_v": max(peak(time, vout, edge, edge + RESPONSE_SPAN) for edge in to_zero),
        "release_lowest_v": min(trough(time, vout, edge, edge + RESPONSE_SPAN) for edge in to_light + to_zero),
    }
    ready, pg = table["v(ready)"], table["v(pg)"]
    # the idle step's window has figures of its own
    figures.update(ready_figures(time, ready, pg, idle + RESPONSE_SPAN, time[-1]))
    figures.update(idle_figures(time, vout, ready, pg, idle, ready_rise))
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
    figures.update(ready_figures(time, table["v(ready)"], table["v(pg)"], ready_rise, time[-1]))
    return figures


def command_line():
    kinds = [argument for argument in sys.argv[1:] if argument in ("load", "line")]
    if len(kinds) != 1:
        print("usage: python3 -m talvo.steps load|line [--dir FOLDER]", file=sys.stderr)
        sys.exit(2)
    main(lambda folder: measure_steps(folder, kinds[0]))


if __name__ == "__main__":
    command_line()
