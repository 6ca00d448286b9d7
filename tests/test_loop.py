# =============================================================================
# test_loop.py : loop gain and margins on known loops
# =============================================================================

import numpy as np
import pytest

from talvo.loop import loop_gain, margins
from talvo.waveform import MeasurementError

FREQUENCY = np.logspace(1, 9, 8 * 40 + 1)


def two_pole(frequency, gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(function):
    """Phase margin at the last unity crossing, found on a very fine grid."""
    fine = np.logspace(1, 9, 400001)
    values = function(fine)
    magnitude = np.abs(values)
    last = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0][-1]
    phase = np.degrees(np.unwrap(np.angle(values)))
    return 180 + phase[last], fine[last]


def test_two_pole_margin():
    function = lambda f: two_pole(f, 1000, 1e3, 1e6)
    expected, crossover = exact_margin(function)
    margin, found, _ = margins(FREQUENCY, function(FREQUENCY))
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossover, rel=0.01)
    assert 40 < margin < 70


def test_three_crossings_reads_the_last():
    # a lightly damped pole pair lifts the gain back above 0 dB
    def function(f):
        s = 2j * np.pi * f
        wn = 2 * np.pi * 20e6
        return two_pole(f, 300, 1e4, 1e9) * wn**2 / (s**2 + 2 * 0.04 * wn * s + wn**2)

    magnitude = np.abs(function(FREQUENCY))
    crossings = np.count_nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))
    assert crossings == 3
    expected, crossover = exact_margin(function)
    margin, found, gain_margin = margins(FREQUENCY, function(FREQUENCY))
    assert crossover > 15e6
    assert found == pytest.approx(crossover, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)
    assert margin < 45


def test_gain_margin_of_three_poles():
    # a third pole at 4 MHz makes the phase cross -180 degrees
    function = lambda f: two_pole(f, 1000, 1e3, 3e6) / (1 + 1j * f / 4e6)
    _, _, gain_margin = margins(FREQUENCY, function(FREQUENCY))
    fine = np.logspace(5, 8, 300001)
    values = function(fine)
    phase = np.degrees(np.unwrap(np.angle(values)))
    index = np.nonzero(phase < -180)[0][0]
    assert gain_margin == pytest.approx(-20 * np.log10(abs(values[index])), abs=0.1)


def test_margin_sign_of_an_unstable_loop():
    function = lambda f: two_pole(f, 1e5, 1e3, 3e3) / (1 + 1j * f / 5e3)
    margin, _, _ = margins(FREQUENCY, function(FREQUENCY))
    assert margin < 0


def test_middlebrook_injections_give_the_loop_gain():
    s = 2j * np.pi * FREQUENCY
    amplifier = 500 / (1 + s / (2 * np.pi * 1e4))
    output_impedance = 20e3 / (1 + s * 20e3 * 1e-13)
    input_impedance = 1 / (s * 2e-12) + 1e3
    expected = amplifier * input_impedance / (input_impedance + output_impedance)

    v_forward = 1 / (1 + amplifier + output_impedance / input_impedance)
    v_return = v_forward - 1
    node = 1 / (1 / input_impedance + (1 + amplifier) / output_impedance)
    i_source = -node / input_impedance

    found = loop_gain(v_return, v_forward, i_source)
    assert np.allclose(found, expected, rtol=1e-9)


@pytest.mark.parametrize(
    "gain",
    [
        np.full(FREQUENCY.size, 0.5 + 0j),
        np.full(FREQUENCY.size, 5.0 + 0j),
        np.where((FREQUENCY > 1e4) & (FREQUENCY < 1e6), 0.1, 10.0) + 0j,
    ],
    ids=["below-0db", "never-falls", "above-0db-at-top"],
)
def test_loops_without_a_crossing_fail(gain):
    with pytest.raises(MeasurementError):
        margins(FREQUENCY, gain)
