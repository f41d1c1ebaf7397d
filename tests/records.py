"""Logic waveforms with known edges, shared by the bench and edge tests."""

import numpy as np


def pulse(time, start, width, vdd=1.8, edge=30e-12):
    """A pulse whose edges ramp over `edge` from `start` and from `start + width`."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return vdd * (rise - fall)


def clock_and_line(time, offsets, hold, first, period=500e-12):
    """A clock and a line output whose edges sit `offsets[i]` after the clock in hold i."""
    clock = sum(pulse(time, k * period, period / 2) for k in range(int(time[-1] / period) + 1))
    line = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        start = first + index * hold
        for k in range(int(hold / period)):
            line += pulse(time, start + k * period + offset, 100e-12)
    return clock, line
