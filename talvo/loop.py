# =============================================================================
# loop.py : loop gain and stability margins
# =============================================================================

import numpy as np

from talvo.waveform import MeasurementError


def loop_gain(v_return, v_forward, i_injected_return):
    """Loop gain from Middlebrook's voltage and current injections.

    Voltage run: v_return and v_forward are the nodes either side of the series
    source (driver side and load side). Current run: i_injected_return is the
    current the 1 A injection sends back through the series source into the
    load side, as ngspice reports it for 'vt load driver'.
    """
    voltage_gain = -v_return / v_forward
    forward = -i_injected_return
    current_gain = 1.0 / forward - 1.0
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def _phase_deg(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # start the unwrapped phase within half a turn of zero
    return phase - 360.0 * np.round(phase[0] / 360.0)


def _log_interpolate(frequency, values, index, target):
    """Frequency where values crosses target between index and index + 1."""
    lower, upper = values[index], values[index + 1]
    share = (target - lower) / (upper - lower)
    log_frequency = np.log10(frequency[index]) + share * (
        np.log10(frequency[index + 1]) - np.log10(frequency[index])
    )
    return 10.0**log_frequency, share


def margins(frequency, gain):
    """Phase margin at the last 0 dB crossing, and the gain margin above it.

    Returns (phase_margin_deg, crossover_hz, gain_margin_db). The gain margin is
    None when the phase never reaches -180 degrees above the crossover.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise MeasurementError("loop gain needs matching frequency and gain vectors")
    if np.any(gain == 0):
        raise MeasurementError("loop gain has a zero point")

    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = _phase_deg(gain)

    if magnitude_db[0] <= 0:
        raise MeasurementError("loop gain is below 0 dB at the lowest frequency")
    downward = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if downward.size == 0:
        raise MeasurementError("loop gain never falls through 0 dB")
    if magnitude_db[-1] > 0:
        raise MeasurementError("loop gain is above 0 dB at the highest frequency")

    last = downward[-1]
    crossover, share = _log_interpolate(frequency, magnitude_db, last, 0.0)
    phase_at_crossover = phase[last] + share * (phase[last + 1] - phase[last])
    phase_margin = 180.0 + phase_at_crossover

    gain_margin = None
    above = np.arange(last, frequency.size - 1)
    for index in above:
        for turn in (-180.0, -540.0):
            if (phase[index] - turn) * (phase[index + 1] - turn) <= 0 and phase[index] != phase[index + 1]:
                _, fraction = _log_interpolate(frequency, phase, index, turn)
                level = magnitude_db[index] + fraction * (magnitude_db[index + 1] - magnitude_db[index])
                gain_margin = -level
                break
        if gain_margin is not None:
            break
    return phase_margin, crossover, gain_margin
