import math

import numpy as np
import pytest

from measure import tone

FREQUENCY = 1e9
PERIOD = 1e-9
MARKER = 8e-9
STEP = 5e-12


def carrier(time, delay=0.0, gain=1.0, dip_start=3e-9, phase=0.3):
    shifted = time - delay
    inside = ((shifted - dip_start) % MARKER) < PERIOD
    amplitude = np.where(inside, 0.5, 1.0) * 0.063
    return gain * amplitude * np.cos(2 * math.pi * FREQUENCY * shifted + phase)


def staircase(time, values, rate=4e9):
    held = np.floor(time * rate) / rate
    return np.interp(held, time, values)


@pytest.fixture
def time():
    return np.arange(0, 60e-9, STEP)


@pytest.mark.parametrize("delay", [0.6e-9, 3.2625e-9, 6.9e-9])
def test_delay_and_gain_of_a_pure_delay(time, delay):
    vin = carrier(time)
    vout = carrier(time, delay=delay, gain=2.0)
    measured, gain_db = tone.code_delay(time, vin, vout, FREQUENCY, (30e-9, 40.2e-9), 3.5e-9, MARKER)
    assert measured == pytest.approx(delay, abs=0.3e-12)
    assert gain_db == pytest.approx(20 * math.log10(2.0), abs=0.01)


def test_hold_adds_half_a_sample(time):
    vin = carrier(time)
    vout = staircase(time, carrier(time, delay=2.5e-9))
    measured, _ = tone.code_delay(time, vin, vout, FREQUENCY, (30e-9, 40e-9), 3.5e-9, MARKER)
    assert measured == pytest.approx(2.5e-9 + 125e-12, abs=1e-12)


def test_inverted_output_fails(time):
    vin = carrier(time)
    vout = -carrier(time, delay=2.2e-9)
    with pytest.raises(tone.MeasureError):
        tone.code_delay(time, vin, vout, FREQUENCY, (30e-9, 40e-9), 3.5e-9, MARKER)


def test_phase_delay_sign():
    late = tone.phase_delay(1.0 + 0j, np.exp(-1j * math.pi / 2), FREQUENCY)
    early = tone.phase_delay(1.0 + 0j, np.exp(1j * math.pi / 2), FREQUENCY)
    assert late == pytest.approx(250e-12)
    assert early == pytest.approx(750e-12)


def test_whole_delay_counts_periods():
    assert tone.whole_delay(0.25e-9, 3.2e-9, FREQUENCY) == pytest.approx(3.25e-9)
    with pytest.raises(tone.MeasureError):
        tone.whole_delay(0.25e-9, 3.75e-9, FREQUENCY)


def test_window_outside_data_fails(time):
    vin = carrier(time)
    with pytest.raises(tone.MeasureError):
        tone.code_delay(time, vin, vin, FREQUENCY, (55e-9, 70e-9), 3.5e-9, MARKER)


def test_missing_marker_fails(time):
    flat = 0.063 * np.cos(2 * math.pi * FREQUENCY * time)
    with pytest.raises(tone.MeasureError):
        tone.code_delay(time, flat, flat, FREQUENCY, (30e-9, 40e-9), 3.5e-9, MARKER)


def test_line_error_takes_the_best_intercept():
    codes = [0, 4, 8]
    exact = [0.5e-9 + 250e-12 * code for code in codes]
    assert tone.line_error(codes, exact, 250e-12) == pytest.approx(0, abs=1e-18)
    bent = [exact[0] + 3e-12, exact[1] - 5e-12, exact[2]]
    assert tone.line_error(codes, bent, 250e-12) == pytest.approx(4e-12)
    assert tone.line_error(codes[::-1], bent[::-1], 250e-12) == pytest.approx(4e-12)


def test_line_error_catches_a_wrong_slope():
    codes = [0, 1, 2, 3]
    doubled = [0.5e-9 + 2 * 250e-12 * code for code in codes]
    assert tone.line_error(codes, doubled, 250e-12) == pytest.approx(375e-12)


def test_line_error_needs_two_codes():
    with pytest.raises(tone.MeasureError):
        tone.line_error([1], [1e-9], 250e-12)


def test_peak_to_peak_in_both_orders():
    assert tone.peak_to_peak([0.1, -0.3, 0.05]) == pytest.approx(0.4)
    assert tone.peak_to_peak([0.05, -0.3, 0.1]) == pytest.approx(0.4)
    with pytest.raises(tone.MeasureError):
        tone.peak_to_peak([0.2])


def test_window_may_end_at_the_last_sample(time):
    vin = carrier(time)
    vout = carrier(time, delay=1.3e-9)
    stop = time[-1]
    measured, _ = tone.code_delay(time, vin, vout, FREQUENCY, (stop - 10.5e-9, stop), 3.5e-9, MARKER)
    assert measured == pytest.approx(1.3e-9, abs=0.3e-12)


def test_two_images_of_one_marker_are_allowed(time):
    vin = carrier(time)
    vout = carrier(time, delay=2.75e-9)
    measured, _ = tone.code_delay(time, vin, vout, FREQUENCY, (28e-9, 44e-9), 3.5e-9, MARKER)
    assert measured == pytest.approx(2.75e-9, abs=0.3e-12)


def test_dips_not_one_marker_period_apart_fail(time):
    vout = carrier(time) * np.where(((time - 33e-9) % MARKER) < 1e-9, 0.5, 1.0)
    with pytest.raises(tone.MeasureError):
        tone.find_dip(time, vout, FREQUENCY, 28e-9, 44e-9, marker_period=MARKER)
