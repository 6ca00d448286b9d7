# =============================================================================
# wake.py : wake-up, input-ramp and brownout figures
# =============================================================================

import sys

import numpy as np

from talvo.report import main
from talvo.transient import crossings, edge_starts, settling_time, value_at, window
from talvo.waveform import MeasurementError, read_table

SETTLE_BAND = 0.02  # share of the settled output
FINAL_SPAN = 1e-6   # s, averaged for the settled value
GOOD_CLOCKS = 8
CLOCK_PERIOD = 1e-6


def measure_wake(folder):
    table = read_table(folder / "wake.txt", ["v(vout)", "v(en)", "v(ready)", "i(vsupply)"])
    time, vout = table["scale"], table["v(vout)"]
    edges = edge_starts(time, table["v(en)"], +1)
    if len(edges) != 1:
        raise MeasurementError(f"expected one enable edge, found {len(edges)}")
    enable = edges[0]

    ready_rises = [moment for moment in crossings(time, table["v(ready)"], 0.6, +1) if moment > enable]
    if not ready_rises:
        raise MeasurementError("READY never rose after the enable edge")
    _, after = window(time, vout, enable, time[-1])

    # the source's current is negative while it delivers
    _, drawn = window(time, -table["i(vsupply)"], enable, time[-1])
    if np.max(drawn) <= 0:
        raise MeasurementError("no current was drawn from the supply after the enable edge")
    return {
        "settle_us": settling_time(time, vout, enable, time[-1], SETTLE_BAND, FINAL_SPAN) * 1e6,
        "ready_us": (ready_rises[0] - enable) * 1e6,
        "vout_peak_v": float(np.max(after)),
        "iin_peak_ma": float(np.max(drawn)) * 1e3,
    }


def measure_ramp(folder):
    """READY raised before pg has been high for eight clocks counts as early.

    READY reads high where it is above half of VOUT and VOUT is above 0.4 V,
    below which the sequencer's cells do not switch.
    """
    table = read_table(folder / "ramp.txt", ["v(vout)", "v(pg)", "v(ready)", "v(vin)", "v(xldo.bgood)"])
    time, vout, ready, pg = table["scale"], table["v(vout)"], table["v(ready)"], table["v(pg)"]
    pg_rises = crossings(time, pg, 0.6, +1)
    if not pg_rises:
        raise MeasurementError("pg never rose during the ramp")
    earliest = pg_rises[0] + (GOOD_CLOCKS - 1) * CLOCK_PERIOD
    high = (ready > 0.5 * vout) & (vout > 0.4)
    early = bool(np.any(high & (time < earliest)))
    return {"ready_early": float(early), "vout_peak_v": float(np.max(vout)),
            "bgood_vin_v": bgood_input(time, table["v(vin)"], table["v(xldo.bgood)"])}


def bgood_input(time, vin, bgood):
    """Input at which bgood rises for the last time, read against half of the input.

    bgood must then stay high to the end of the ramp, so a late fall reads as
    a failure rather than as an early rise.
    """
    margin = bgood - 0.5 * vin
    if margin[-1] <= 0:
        raise MeasurementError(f"bgood was low at the end of the ramp, with {vin[-1]:.3f} V of input")
    rises = crossings(time, margin, 0.0, +1)
    if not rises:
        raise MeasurementError("bgood never rose on the ramp")
    return value_at(time, vin, rises[-1])


def measure_brownout(folder):
    """READY across a sustained input sag and an enable fall.

    READY reads high where it is above half of VOUT, since its buffer runs
    from VOUT, which sags too.
    """
    table = read_table(folder / "brownout.txt", ["v(vout)", "v(stim)", "v(en)", "v(ready)"])
    time, vout = table["scale"], table["v(vout)"]
    margin = table["v(ready)"] - 0.5 * vout

    # The sag and the enable fall are read from READY's first rise on, which
    # leaves out the supply's power-up, where EN and the input both start at
    # zero. EN follows the sagging input, so its fall is read against half the
    # input.
    ready_rises = crossings(time, margin, 0.25 * np.max(vout), +1)
    if not ready_rises:
        raise MeasurementError("READY never rose")
    sag_starts = edge_starts(time, table["v(stim)"], -1, after=ready_rises[0])
    sag_ends = edge_starts(time, table["v(stim)"], +1, after=ready_rises[0])
    enable_falls = [moment for moment in crossings(time, table["v(en)"] - 0.5 * table["v(stim)"], 0.0, -1)
                    if moment > ready_rises[0]]
    if len(sag_starts) != 1 or len(sag_ends) != 1 or len(enable_falls) != 1:
        raise MeasurementError("expected one sag and one enable fall after READY rose")
    sag_start, sag_end, enable_fall = sag_starts[0], sag_ends[0], enable_falls[0]
    if not sag_start < sag_end < enable_fall:
        raise MeasurementError("the sag must end before enable falls")

    if value_at(time, margin, sag_start) <= 0:
        raise MeasurementError("READY was not high before the sag")
    clears = [moment for moment in crossings(time, margin, 0.0, -1) if moment > enable_fall]
    if not clears:
        raise MeasurementError("READY did not clear after enable fell")
    return {
        "ready_in_sag": float(value_at(time, margin, sag_end) > 0),
        "ready_recovered": float(value_at(time, margin, enable_fall) > 0),
        "en_clear_us": (clears[0] - enable_fall) * 1e6,
    }


MEASURES = {"wake": measure_wake, "ramp": measure_ramp, "brownout": measure_brownout}


def command_line():
    kinds = [argument for argument in sys.argv[1:] if argument in MEASURES]
    if len(kinds) != 1:
        print("usage: python3 -m talvo.wake wake|ramp|brownout [--dir FOLDER]", file=sys.stderr)
        sys.exit(2)
    main(MEASURES[kinds[0]])


if __name__ == "__main__":
    command_line()
