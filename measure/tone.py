"""Phase delay and gain of a carrier through a sampled delay line.

The fractional part of the delay comes from the carrier's phase, taken against
absolute time, so any whole carrier period of input and output can be compared.
The whole periods come from an amplitude dip (the envelope marker) that the
input carries once every marker period: the dip's image in the output lies one
delay later, which fixes the period count without knowing the code.
"""

import math

import numpy as np

POINTS_PER_PERIOD = 256


class MeasureError(ValueError):
    """A window is outside the data or a marker cannot be found."""


def phasor(time, values, frequency, start, periods=1):
    """Complex amplitude of `frequency` over whole periods from `start`.

    The phase is referred to time zero: a*cos(2*pi*f*t + phi) gives a*exp(j*phi).
    """
    period = 1.0 / frequency
    stop = start + periods * period
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the data")
    count = POINTS_PER_PERIOD * periods
    grid = start + (np.arange(count) + 0.5) * (period / POINTS_PER_PERIOD)
    sampled = np.interp(grid, time, values)
    basis = np.exp(-2j * math.pi * frequency * grid)
    return 2.0 * np.mean(sampled * basis)


def amplitude_track(time, values, frequency, start, stop, step):
    """Carrier amplitude over a sliding one-period window, with window centres."""
    period = 1.0 / frequency
    count = int(np.floor((stop - start - period) / step + 1e-9)) + 1
    starts = start + step * np.arange(max(count, 0))
    if starts.size == 0:
        raise MeasureError("the span is shorter than one carrier period")
    amplitudes = np.array([abs(phasor(time, values, frequency, s)) for s in starts])
    return starts + period / 2, amplitudes


def find_dip(time, values, frequency, start, stop, step=20e-12, depth=0.5, marker_period=None):
    """Centre of the last amplitude dip in [start, stop].

    The dip is the span where the sliding amplitude falls below the midpoint
    between its minimum and maximum. Its centre is the middle of that span.
    A dip cut by either end of the span is not counted. Several dips are
    allowed only as images of one marker, one marker period apart.
    A span with no dip deeper than `depth` of the expected marker fails.
    """
    centres, amplitudes = amplitude_track(time, values, frequency, start, stop, step)
    top = np.max(amplitudes)
    bottom = np.min(amplitudes)
    if top <= 0 or (top - bottom) / top < depth * 0.1:
        raise MeasureError("no envelope marker found in the span")
    below = np.flatnonzero(amplitudes < (top + bottom) / 2)
    # Short gaps come from a held staircase riding over the dip's edges.
    gap = max(1, int(round(0.25 / (frequency * step))))
    runs = np.split(below, np.flatnonzero(np.diff(below) > gap) + 1)
    runs = [run for run in runs if run[0] > 0 and run[-1] < amplitudes.size - 1]
    if not runs:
        raise MeasureError("no whole envelope marker in the span")
    dips = [0.5 * (centres[run[0]] + centres[run[-1]]) for run in runs]
    if len(dips) > 1:
        spacing = np.diff(dips)
        if marker_period is None or np.any(np.abs(spacing - marker_period) > 0.25 * marker_period):
            raise MeasureError(f"{len(dips)} envelope markers found in one span, not one marker period apart")
    return dips[-1]


def phase_delay(input_phasor, output_phasor, frequency):
    """Delay modulo one period from the phase lag of output behind input."""
    lag = np.angle(input_phasor) - np.angle(output_phasor)
    period = 1.0 / frequency
    return (lag / (2 * math.pi) * period) % period


def whole_delay(fraction, marker_delay, frequency):
    """Phase delay plus the whole periods that the marker's delay asks for."""
    period = 1.0 / frequency
    periods = round((marker_delay - fraction) / period)
    if abs(marker_delay - fraction - periods * period) > 0.35 * period:
        raise MeasureError(
            f"marker delay {marker_delay * 1e9:.3f} ns and phase delay "
            f"{fraction * 1e9:.3f} ns disagree by about half a period")
    return fraction + periods * period


def code_delay(time, vin, vout, frequency, window, input_dip, marker_period,
               clean_periods=2):
    """Delay and gain of one code from output data in `window`.

    The window must be two carrier periods longer than the marker period, so
    that it holds one whole marker image wherever the delay puts it.

    `input_dip` is the centre time of one input marker; markers repeat every
    `marker_period`. The output window must hold one whole marker image and
    `clean_periods` whole carrier periods clear of every image by half a period.
    """
    start, stop = window
    period = 1.0 / frequency
    output_dip = find_dip(time, vout, frequency, start, stop, marker_period=marker_period)
    marker_delay = (output_dip - input_dip) % marker_period

    # Clean periods are taken from the end of the window, furthest from the
    # code change that opens it.
    clear = 1.5 * period
    phasors = []
    cursor = stop - period
    while cursor >= start - 1e-15 and len(phasors) < clean_periods:
        middle = cursor + period / 2
        offset = (middle - output_dip + marker_period / 2) % marker_period - marker_period / 2
        if abs(offset) >= clear:
            phasors.append(phasor(time, vout, frequency, cursor))
            cursor -= period
        else:
            cursor -= period / 4
    if len(phasors) < clean_periods:
        raise MeasureError("too few carrier periods clear of the marker in the window")
    output = np.mean(phasors)

    reference = _clean_input_phasor(time, vin, frequency, input_dip, marker_period)
    fraction = phase_delay(reference, output, frequency)
    delay = whole_delay(fraction, marker_delay, frequency)
    gain_db = 20 * math.log10(abs(output) / abs(reference))
    return delay, gain_db


def _clean_input_phasor(time, vin, frequency, input_dip, marker_period):
    period = 1.0 / frequency
    start = input_dip + 2 * period
    while start + period > time[-1]:
        start -= marker_period
    if start < time[0]:
        raise MeasureError("no clean input period in the data")
    return phasor(time, vin, frequency, start)


def line_error(coarse_codes, delays, step):
    """Largest distance of the delays from the best line of the given slope.

    A line of fixed slope through the middle of the residuals' range is the
    one that minimises the largest distance, which is half that range.
    """
    if len(coarse_codes) != len(delays) or len(delays) < 2:
        raise MeasureError("a line needs two or more codes with one delay each")
    residuals = np.asarray(delays, dtype=float) - step * np.asarray(coarse_codes, dtype=float)
    return 0.5 * (np.max(residuals) - np.min(residuals))


def peak_to_peak(values):
    if len(values) < 2:
        raise MeasureError("a spread needs two or more values")
    return float(np.max(values) - np.min(values))
