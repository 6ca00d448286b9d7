# =============================================================================
# transient.py : step, settling and edge measurements
# =============================================================================

import numpy as np

from talvo.waveform import MeasurementError


def value_at(time, signal, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"time {instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def window(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s holds fewer than two points")
    return time[inside], signal[inside]


def crossings(time, signal, level, direction):
    """Times where signal crosses level, rising (+1) or falling (-1)."""
    above = signal > level
    if direction > 0:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in indices:
        lower, upper = signal[index], signal[index + 1]
        share = (level - lower) / (upper - lower)
        times.append(float(time[index] + share * (time[index + 1] - time[index])))
    return times


def edge_starts(time, stimulus, direction, after=None, low=None):
    """Start times of the stimulus edges in one direction.

    An edge starts where the stimulus leaves its old level by 2% of its full
    swing, which places a 100 ns ramp within a few nanoseconds of its start.
    With after, only that part of the run counts, for its levels too, so a
    supply's power-up ramp is left out. low sets the lower level where the
    stimulus also visits a deeper one, such as a release to no load after
    steps from a light load.
    """
    if after is not None:
        time, stimulus = window(time, stimulus, after, time[-1])
    high = float(np.max(stimulus))
    low = float(np.min(stimulus)) if low is None else float(low)
    swing = high - low
    if swing <= 0:
        raise MeasurementError("the stimulus never moves")
    level = low + 0.02 * swing if direction > 0 else high - 0.02 * swing
    return crossings(time, stimulus, level, direction)


def level_edges(time, stimulus, gap=10e-9):
    """Edges of a stimulus that moves between flat levels, as (start, old level, new level).

    Each edge starts where it has left its old level by 2% of its own swing.
    Moving stretches less than gap apart are one edge, since the solver can
    take steps so short inside a ramp that the stimulus seems to pause.
    """
    moving = np.nonzero(np.diff(stimulus) != 0)[0]
    if moving.size == 0:
        raise MeasurementError("the stimulus never moves")
    breaks = np.nonzero(time[moving[1:]] - time[moving[:-1] + 1] >= gap)[0]
    firsts = np.concatenate(([moving[0]], moving[breaks + 1]))
    lasts = np.concatenate((moving[breaks], [moving[-1]])) + 1
    edges = []
    for first, last in zip(firsts, lasts):
        old, new = float(stimulus[first]), float(stimulus[last])
        if new == old:
            raise MeasurementError(f"the stimulus leaves {old:.4g} at {time[first]:.4g} s and returns to it")
        level = old + 0.02 * (new - old)
        start = crossings(time[first:last + 1], stimulus[first:last + 1], level, 1 if new > old else -1)
        edges.append((start[0], old, new))
    return edges


def undershoot(time, signal, start, stop, lead=0.0):
    """Drop of the signal below its value lead seconds before start, within start to stop."""
    baseline = value_at(time, signal, start - lead)
    _, inside = window(time, signal, start, stop)
    return baseline - float(np.min(inside))


def overshoot(time, signal, start, stop, lead=0.0):
    """Rise of the signal above its value lead seconds before start, within start to stop."""
    baseline = value_at(time, signal, start - lead)
    _, inside = window(time, signal, start, stop)
    return float(np.max(inside)) - baseline


def peak(time, signal, start, stop):
    _, inside = window(time, signal, start, stop)
    return float(np.max(inside))


def trough(time, signal, start, stop):
    _, inside = window(time, signal, start, stop)
    return float(np.min(inside))


def deviation(time, signal, start, stop, lead=0.0):
    """Largest excursion either way from the value lead seconds before start."""
    baseline = value_at(time, signal, start - lead)
    _, inside = window(time, signal, start, stop)
    return float(np.max(np.abs(inside - baseline)))


def settling_time(time, signal, start, stop, tolerance, final_span):
    """Time after start until the signal stays within tolerance of its final value.

    The final value is the mean over the last final_span seconds before stop,
    and the band is tolerance times that value.
    """
    tail_time, tail = window(time, signal, stop - final_span, stop)
    final = float(np.mean(tail))
    band = abs(tolerance * final)
    inside_time, inside = window(time, signal, start, stop)
    outside = np.nonzero(np.abs(inside - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == inside.size - 1:
        raise MeasurementError("the signal is still outside its band at the end of the window")
    # interpolate the re-entry into the band
    error_before = abs(inside[last] - final) - band
    error_after = abs(inside[last + 1] - final) - band
    share = error_before / (error_before - error_after)
    settled = inside_time[last] + share * (inside_time[last + 1] - inside_time[last])
    return float(settled - start)


def low_pulses(time, signal, level, start, stop):
    """Widths of the intervals within start to stop where the signal is below level."""
    inside_time, inside = window(time, signal, start, stop)
    widths = []
    falls = crossings(inside_time, inside, level, -1)
    rises = crossings(inside_time, inside, level, +1)
    begin = inside_time[0] if inside[0] < level else None
    events = sorted([(moment, -1) for moment in falls] + [(moment, +1) for moment in rises])
    for moment, kind in events:
        if kind < 0:
            begin = moment
        elif begin is not None:
            widths.append(moment - begin)
            begin = None
    if begin is not None:
        widths.append(inside_time[-1] - begin)
    return widths
